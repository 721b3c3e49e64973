`timescale 1ns/1ps

module tdc_decode (
  input  logic [29:0] tdc_q,
  output logic [4:0]  edge_position,
  output logic [4:0]  edge_tap,
  output logic        edge_valid,
  output logic [4:0]  half_period,
  output logic        half_high,
  output logic        half_valid
);

  logic [29:0] level;
  logic [28:0] rising;
  logic [28:0] falling;
  logic [4:0]  rising_first;
  logic [4:0]  falling_first;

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

  assign rising_first  = lowest_set(rising);
  assign falling_first = lowest_set(falling);

  // the edge lies between taps k and k + 1 and is reported as k + 1 steps before the freeze
  assign edge_position = rising_first + 5'd1;
  assign edge_tap      = rising_first;
  assign edge_valid    = |rising;

  // The two newest edges bound a high time (the newer one falling) or a low time. One edge of each
  // kind fits in the line at every frequency, where two like edges do not at the bottom of the
  // range with a slow trim, and T_V is taken as a mean high time plus a mean low time.
  assign half_valid  = |rising & |falling;
  assign half_high   = falling_first < rising_first;
  assign half_period = half_high ? rising_first - falling_first : falling_first - rising_first;

endmodule
