`timescale 1ns/1ps

module tdc_decode (
  input  logic [29:0] tdc_q,
  output logic [4:0]  edge_position,
  output logic        edge_valid,
  output logic [4:0]  period,
  output logic        period_valid
);

  logic [29:0] level;
  logic [28:0] rising;
  logic [28:0] falling;
  logic [28:0] rising_rest;
  logic [28:0] falling_rest;
  logic [4:0]  rising_first, rising_second;
  logic [4:0]  falling_first, falling_second;

  function automatic logic [4:0] lowest_set(input logic [28:0] bits);
    lowest_set = '0;
    for (int k = 28; k >= 0; k--)
      if (bits[k]) lowest_set = 5'(k);
  endfunction

  // even taps are inverted an odd number of times
  always_comb
    for (int k = 0; k < 30; k++)
      level[k] = tdc_q[k] ^ (k % 2 == 0);

  // newest sample at k = 0, so a rising edge reads high then low going up the line
  always_comb
    for (int k = 0; k < 29; k++) begin
      rising[k]  = level[k] & ~level[k + 1];
      falling[k] = ~level[k] & level[k + 1];
    end

  assign rising_rest  = rising & (rising - 29'd1);
  assign falling_rest = falling & (falling - 29'd1);

  assign rising_first   = lowest_set(rising);
  assign rising_second  = lowest_set(rising_rest);
  assign falling_first  = lowest_set(falling);
  assign falling_second = lowest_set(falling_rest);

  // the edge lies between taps k and k + 1 and is reported as k + 1 steps before the freeze
  assign edge_position = rising_first + 5'd1;
  assign edge_valid    = |rising;

  always_comb
    if (|rising_rest) begin
      period       = rising_second - rising_first;
      period_valid = 1'b1;
    end else if (|falling_rest) begin
      period       = falling_second - falling_first;
      period_valid = 1'b1;
    end else begin
      period       = '0;
      period_valid = 1'b0;
    end

endmodule
