`timescale 1ns/1ps

module period_average_tb;

  logic        rst_n = 1'b1;
  logic        ckr = 1'b0;
  logic [4:0]  half_period = '0;
  logic        half_high = 1'b0;
  logic        half_valid = 1'b0;
  logic [9:0]  average;
  logic [16:0] reciprocal;
  logic        reciprocal_valid;

  `include "check.svh"
  int highs[$];
  int lows[$];
  int seed = 11;

  period_average dut (.rst_n, .ckr, .half_period, .half_high, .half_valid, .average, .reciprocal,
                      .reciprocal_valid);

  always #10 ckr = ~ckr;

  function automatic int last_highs();
    int sum = 0;
    for (int i = highs.size() - 8; i < highs.size(); i++)
      sum += highs[i];
    return sum;
  endfunction

  function automatic int last_lows();
    int sum = 0;
    for (int i = lows.size() - 8; i < lows.size(); i++)
      sum += lows[i];
    return sum;
  endfunction

  function automatic int inverse(input int value);
    return ((1 << 20) + value / 2) / value;
  endfunction

  task automatic feed(input int value, input logic high, input logic use_it);
    @(negedge ckr);
    half_period = 5'(value);
    half_high   = high;
    half_valid  = use_it;
    if (use_it && high) highs.push_back(value);
    if (use_it && !high) lows.push_back(value);
    @(posedge ckr);
    #1 half_valid = 1'b0;
  endtask

  initial begin
    int   value;
    logic high;
    #1 rst_n = 1'b0;
    #5 rst_n = 1'b1;

    // a duty cycle away from half: highs near 9 steps, lows near 6, so t_v is 15 and not 18 or 12
    for (int n = 0; n < 200; n++) begin
      high  = $urandom(seed) % 2;
      value = high ? 8 + $urandom(seed) % 3 : 5 + $urandom(seed) % 3;
      feed(value, high, $urandom(seed) % 5 != 0);
      if (highs.size() >= 8 && lows.size() >= 8)
        check($sformatf("average after %0d highs and %0d lows: %0d want %0d", highs.size(), lows.size(),
                        average, 2 * (last_highs() + last_lows())),
              dut.valid && average == 10'(2 * (last_highs() + last_lows())));
      else
        check($sformatf("not valid with %0d highs and %0d lows", highs.size(), lows.size()), !dut.valid);
      @(posedge ckr);
      #1 if (dut.valid)
        check($sformatf("reciprocal of %0d", average), reciprocal == 17'(inverse(average)));
    end
    check($sformatf("mean t_v near 15 steps (%0.2f)", average / 16.0), average >= 10'd224 && average <= 10'd256);

    // a long period from the fast corner's untrimmed step at fcw 9: 28 steps fits in 10 bits
    for (int n = 0; n < 16; n++)
      feed(14, n % 2, 1'b1);
    @(posedge ckr);
    #1 check($sformatf("28-step period %0d", average), average == 10'd448 && reciprocal == 17'(inverse(448)));

    $display("period average: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "period average bench failed");
    $finish;
  end

endmodule
