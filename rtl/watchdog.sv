`timescale 1ns/1ps

// ckr_ticks is a two-bit Gray count of ckr edges, so every ckv8 sample shows a change down to a DCO
// of about 120 MHz, below which four ckr edges can fall in one ckv8 cycle. ref_lost rises after
// TIMEOUT ckv8 cycles without a change and falls at the next one. A reference cycle stays inside the
// timeout up to a DCO of about 2.7 GHz, and ref_lost is set at most 12 ckv8 cycles after the last
// ckr edge, a metastable sample included, which is within 0.3 us above 330 MHz.
module watchdog (
  input  logic       ckv8,
  input  logic       rst_n,
  input  logic [1:0] ckr_ticks,
  output logic       ref_lost
);

  localparam int TIMEOUT = 8;

  logic [1:0] ticks_seen, ticks_last;
  logic       moved, armed;
  logic [3:0] idle;

  sync_bit u_tick_low (.clk(ckv8), .rst_n, .d(ckr_ticks[0]), .q(ticks_seen[0]));
  sync_bit u_tick_high (.clk(ckv8), .rst_n, .d(ckr_ticks[1]), .q(ticks_seen[1]));

  assign moved = ticks_seen != ticks_last;

  // armed by the first change: the ckr domain leaves reset later, and a fast DCO would time out first
  always_ff @(posedge ckv8 or negedge rst_n)
    if (!rst_n) begin
      ticks_last <= '0;
      armed      <= 1'b0;
      idle       <= '0;
      ref_lost   <= 1'b0;
    end else begin
      ticks_last <= ticks_seen;
      if (moved) begin
        armed    <= 1'b1;
        idle     <= '0;
        ref_lost <= 1'b0;
      end else if (armed && idle != 4'(TIMEOUT)) begin
        idle <= idle + 4'd1;
        if (idle == 4'(TIMEOUT - 1))
          ref_lost <= 1'b1;
      end
    end

endmodule
