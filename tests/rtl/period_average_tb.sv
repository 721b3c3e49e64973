`timescale 1ns/1ps

module period_average_tb;

  logic        rst_n = 1'b1;
  logic        ckr = 1'b0;
  logic [4:0]  period = '0;
  logic        period_valid = 1'b0;
  logic [16:0] reciprocal;
  logic        reciprocal_valid;

  `include "check.svh"
  int samples[$];
  int seed = 11;

  period_average dut (.rst_n, .ckr, .period, .period_valid, .reciprocal, .reciprocal_valid);

  always #10 ckr = ~ckr;

  function automatic int last_sum();
    int sum = 0;
    for (int i = samples.size() - 16; i < samples.size(); i++)
      sum += samples[i];
    return sum;
  endfunction

  function automatic int inverse(input int average);
    return ((1 << 20) + average / 2) / average;
  endfunction

  task automatic feed(input int value, input logic use_it);
    @(negedge ckr);
    period       = 5'(value);
    period_valid = use_it;
    if (use_it) samples.push_back(value);
    @(posedge ckr);
    #1 period_valid = 1'b0;
  endtask

  initial begin
    // running average of the last 16 valid samples, invalid ones skipped
    #1 rst_n = 1'b0;
    #25 rst_n = 1'b1;
    for (int n = 0; n < 120; n++) begin
      feed(13 + $urandom(seed) % 10, ($urandom(seed) % 5) != 0);
      if (samples.size() < 16)
        check($sformatf("not valid after %0d samples", samples.size()), !dut.valid);
      else
        check($sformatf("average after %0d samples: %0d want %0d", samples.size(), dut.average, last_sum()),
              dut.valid && dut.average == 9'(last_sum()));
      @(posedge ckr);
      #1 check($sformatf("reciprocal of %0d", dut.average),
               reciprocal_valid == dut.valid && (!dut.valid || reciprocal == 17'(inverse(dut.average))));
    end

    // a preset average holds until 16 samples of its own have arrived
    rst_n = 1'b0;
    samples.delete();
    #25 rst_n = 1'b1;
    dut.average = 9'd239;
    dut.valid   = 1'b1;
    @(posedge ckr);
    #1 check("reciprocal of preset", reciprocal_valid && reciprocal == 17'(inverse(239)));
    for (int n = 0; n < 20; n++) begin
      feed(16 + n % 3, 1'b1);
      if (samples.size() < 16)
        check($sformatf("preset held after %0d samples", samples.size()), dut.valid && dut.average == 9'd239);
      else
        check($sformatf("own average after %0d samples", samples.size()),
              dut.valid && dut.average == 9'(last_sum()));
    end

    $display("period average: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "period average bench failed");
    $finish;
  end

endmodule
