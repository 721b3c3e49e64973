`timescale 1ns/1ps

module vpa_upper_count (
  input  logic       rst_n,
  input  logic       count_rst_n,
  input  logic       ckr,
  input  logic       ckv8,
  input  logic [2:0] vpa_q,
  output logic [7:0] count
);

  logic [4:0] rising_copy;
  logic [4:0] falling_copy;
  logic [4:0] wraps;

  // the copies leave reset with the fast counter, so each copy keeps its place against it
  always_ff @(posedge ckv8 or negedge count_rst_n)
    if (!count_rst_n) rising_copy <= '0;
    else        rising_copy <= rising_copy + 5'd1;

  always_ff @(negedge ckv8 or negedge count_rst_n)
    if (!count_rst_n) falling_copy <= '0;
    else        falling_copy <= falling_copy + 5'd1;

  // the rising copy is one ahead of the wrap count while the fast count is 4 to 7
  always_comb
    case (vpa_q)
      3'd2, 3'd3, 3'd4, 3'd5: wraps = falling_copy;
      3'd6, 3'd7:             wraps = rising_copy - 5'd1;
      default:                wraps = rising_copy;
    endcase

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) count <= '0;
    else        count <= {wraps, vpa_q};

endmodule
