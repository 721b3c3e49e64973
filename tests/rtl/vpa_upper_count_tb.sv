`timescale 1ns/1ps

module vpa_upper_count_tb;

  logic       rst_n = 1'b1;
  logic       ckv = 1'b0;
  logic       ckr = 1'b0;
  logic [2:0] fast = '0;
  logic       ckv8 = 1'b0;
  logic [2:0] vpa_q = '0;
  logic [7:0] count;

  real dco_period = 1.5873;
  real divider_delay = 0.25;
  int  edges = 0;
  `include "check.svh"
  int  seed = 5;
  int  seen[8];

  vpa_upper_count dut (.rst_n, .count_rst_n (rst_n), .ckr, .ckv8, .vpa_q, .count);

  // fast counter model of vpa_div8, held at zero while div_rst is high
  always #(dco_period / 2.0) ckv = ~ckv;

  always @(posedge ckv)
    if (!rst_n) fast <= '0;
    else begin
      fast  <= fast + 3'd1;
      edges <= edges + 1;
    end

  always @(fast[2])
    ckv8 <= #(divider_delay) fast[2];

  // cks on a falling edge of ckv, ckr one dco period later plus clock tree
  task automatic cycles(input int count_of_cycles);
    int taken;
    int last;
    last = edges;
    for (int n = 0; n < count_of_cycles; n++) begin
      repeat (9 + $urandom(seed) % 5) @(negedge ckv);
      vpa_q = fast;
      taken = edges;
      seen[fast]++;
      @(negedge ckv);
      #0.2 ckr = 1'b1;
      #0.5 check($sformatf("count %0d after %0d edges, phase %0d", count, taken, vpa_q),
                 count == 8'(taken) && 8'(count - 8'(last)) == 8'(taken - last));
      last = taken;
      #2 ckr = 1'b0;
    end
  endtask

  initial begin
    // top, fcw 12 and bottom dco frequency, and a slow divider at the top
    for (int corner = 0; corner < 4; corner++) begin
      dco_period    = (corner == 0 || corner == 3) ? 1.5873 : (corner == 1) ? 1.6667 : 2.3419;
      divider_delay = (corner == 3) ? 2.0 : 0.25;
      #1 rst_n = 1'b0;
      edges = 0;
      foreach (seen[phase])
        seen[phase] = 0;
      #(13.7 + 3.1 * corner) rst_n = 1'b1;
      cycles(400);
      foreach (seen[phase])
        check($sformatf("phase %0d taken at %0.4f ns", phase, dco_period), seen[phase] > 10);
      check("count wrapped", edges > 1024);
      $display("vpa at %0.4f ns, divider delay %0.2f ns: %0d passed, %0d failed",
               dco_period, divider_delay, passed, failed);
    end

    $display("vpa: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "vpa bench failed");
    $finish;
  end

endmodule
