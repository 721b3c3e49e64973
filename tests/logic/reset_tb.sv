`timescale 1ns/1ps

module reset_tb;

  logic        rst_n = 1'b0;
  logic        ref_b = 1'b0;
  logic        ckr = 1'b0;
  logic        ckv8 = 1'b0;
  logic [2:0]  vpa_q = 3'd0;
  logic [29:0] tdc_q = 30'h15555555;
  logic [2:0]  reg_addr = 3'd0;
  logic [15:0] reg_wdata = 16'd0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [4:0]  pvt;
  logic [4:0]  acq;
  logic [5:0]  trk;
  logic        dco_en;
  logic [1:0]  cs;
  logic [1:0]  va;
  logic        gate;
  logic [1:0]  post_sel;
  logic        div_rst;
  logic        lock;

  adpll_ctrl dut (.*);

  // 50 MHz reference, ckr 8 ns after each rising edge, ckv8 at 75 MHz
  always #10 ref_b = ~ref_b;

  always @(posedge ref_b) begin
    #8 ckr = 1'b1;
    vpa_q = vpa_q + 3'd4;
    #5 ckr = 1'b0;
  end

  always #6.667 ckv8 = ~ckv8;

  localparam int OUTPUTS = 11;
  bit unknown [OUTPUTS];

  function automatic string name_of(input int index);
    case (index)
      0:  return "reg_rdata";
      1:  return "pvt";
      2:  return "acq";
      3:  return "trk";
      4:  return "dco_en";
      5:  return "cs";
      6:  return "va";
      7:  return "gate";
      8:  return "post_sel";
      9:  return "div_rst";
      10: return "lock";
      default: return "";
    endcase
  endfunction

  task automatic check();
    bit [OUTPUTS-1:0] now;
    for (int address = 0; address < 8; address++) begin
      reg_addr = 3'(address);
      #0.1;
      if ($isunknown(reg_rdata)) now[0] = 1'b1;
    end
    now[1]  = $isunknown(pvt);
    now[2]  = $isunknown(acq);
    now[3]  = $isunknown(trk);
    now[4]  = $isunknown(dco_en);
    now[5]  = $isunknown(cs);
    now[6]  = $isunknown(va);
    now[7]  = $isunknown(gate);
    now[8]  = $isunknown(post_sel);
    now[9]  = $isunknown(div_rst);
    now[10] = $isunknown(lock);
    for (int i = 0; i < OUTPUTS; i++)
      if (now[i] && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("unknown after reset at %0t ps: %s", $time, name_of(i));
      end
  endtask

  // checked at the end of the reset and over the cycles after its release
  initial begin
    int count;
    repeat (6) @(negedge ref_b);
    check();
    rst_n = 1'b1;
    repeat (12) begin
      @(negedge ref_b);
      check();
    end
    count = 0;
    for (int i = 0; i < OUTPUTS; i++)
      count += unknown[i];
    $display("reset_unknowns = %0d", count);
    $finish;
  end

endmodule
