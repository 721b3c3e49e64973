`timescale 1ns/1ps

module lock_detector (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               tracking,
  input  logic               blank,
  input  logic signed [15:0] phase_error,
  input  logic [13:0]        tv256,
  output logic               locked,
  output logic               lol_event
);

  localparam int LOCK_CYCLES = 16;
  localparam int LOSS_CYCLES = 4;

  // |phe| in tdc steps, Q.16
  logic [15:0] magnitude;
  logic [29:0] steps;
  logic        within_one, beyond_four;
  logic [4:0]  good;
  logic [2:0]  bad;

  assign magnitude = phase_error[15] ? 16'(-phase_error) : 16'(phase_error);
  assign steps     = 30'(magnitude) * 30'(tv256);
  assign within_one    = steps < 30'h10000;
  assign beyond_four   = steps > 30'h40000;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      good      <= '0;
      bad       <= '0;
      locked    <= 1'b0;
      lol_event <= 1'b0;
    end else begin
      lol_event <= 1'b0;
      if (!tracking) begin
        good   <= '0;
        bad    <= '0;
        locked <= 1'b0;
      end else begin
        good <= !within_one ? '0 : (good == 5'(LOCK_CYCLES)) ? good : good + 5'd1;
        if (within_one && good == 5'(LOCK_CYCLES - 1))
          locked <= 1'b1;

        // loss of lock is armed only once locked, and blanked after an fcw write
        if (locked && !blank && beyond_four) begin
          bad <= bad + 3'd1;
          if (bad == 3'(LOSS_CYCLES - 1)) begin
            lol_event <= 1'b1;
            locked    <= 1'b0;
            good      <= '0;
            bad       <= '0;
          end
        end else
          bad <= '0;
      end
    end

endmodule
