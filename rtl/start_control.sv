`timescale 1ns/1ps

module start_control (
  input  logic ref_b,
  input  logic rst_n,
  input  logic en,
  input  logic pd,
  output logic ref_rst_n,
  output logic dco_on,
  output logic ckr_release
);

  localparam int START_CYCLES = 8;

  logic [3:0] count;

  reset_sync u_reset (.clk(ref_b), .arst_n(rst_n), .rst_n(ref_rst_n));

  // the ring is held off through reset, because one powered up enabled can settle in its
  // common-mode state
  always_ff @(posedge ref_b or negedge ref_rst_n)
    if (!ref_rst_n) dco_on <= 1'b0;
    else            dco_on <= en & ~pd;

  // the ckr domain leaves reset 8 reference cycles after the dco starts, past its runt cycles
  always_ff @(posedge ref_b or negedge ref_rst_n)
    if (!ref_rst_n)
      count <= '0;
    else if (!dco_on)
      count <= '0;
    else if (count != 4'(START_CYCLES))
      count <= count + 4'd1;

  assign ckr_release = dco_on & (count == 4'(START_CYCLES));

endmodule
