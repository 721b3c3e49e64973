`timescale 1ns/1ps

// ref_lost rises after 64 ckv8 cycles with no change of the ckr-domain toggle, and falls at its
// next change. The toggle moves every fourth ckr edge, so a ckv8 as slow as 100 MHz / 8 still
// samples every change, and ref_lost stays up for one to four reference cycles after the return,
// long enough for the ref_b domain to catch it.
module watchdog (
  input  logic ckv8,
  input  logic rst_n,
  input  logic ckr_toggle,
  output logic ref_lost
);

  localparam int TIMEOUT = 64;

  logic       toggle_seen, toggle_last;
  logic [6:0] idle;

  sync_bit u_toggle (.clk(ckv8), .rst_n, .d(ckr_toggle), .q(toggle_seen));

  always_ff @(posedge ckv8 or negedge rst_n)
    if (!rst_n) begin
      toggle_last <= 1'b0;
      idle        <= '0;
      ref_lost    <= 1'b0;
    end else begin
      toggle_last <= toggle_seen;
      if (toggle_seen != toggle_last) begin
        idle <= '0;
        ref_lost <= 1'b0;
      end else if (idle != 7'(TIMEOUT)) begin
        idle <= idle + 7'd1;
        if (idle == 7'(TIMEOUT - 1))
          ref_lost <= 1'b1;
      end
    end

endmodule
