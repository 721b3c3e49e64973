`timescale 1ns/1ps

module lock_detector (
  input  logic               ckr,
  input  logic               rst_n,
  input  logic               tracking,
  input  logic               fcw_step,
  input  logic signed [15:0] phase_error,
  input  logic [15:0]        one_step,
  input  logic [15:0]        three_steps,
  input  logic [15:0]        four_steps,
  output logic               locked,
  output logic               lol_event
);

  localparam int LOCK_CYCLES  = 16;
  localparam int LOSS_CYCLES  = 4;
  localparam int BLANK_LEAST  = 32;
  localparam int BLANK_LONGEST = 256;

  // one_step is the largest |phe| under one tdc step, three_steps and four_steps likewise
  logic [15:0] magnitude;
  logic        within_one, within_three, beyond_four;
  logic [4:0]  good;
  logic [2:0]  bad;
  logic        blanking;
  logic [7:0]  blank_cycles;

  assign magnitude   = phase_error[15] ? 16'(-phase_error) : 16'(phase_error);
  assign within_one  = magnitude <= one_step;
  assign within_three = magnitude <= three_steps;
  assign beyond_four = magnitude > four_steps;

  // After an fcw step the proportional path holds phe near the step over alpha for tens of cycles,
  // and the excursion peaks near cycle 27 at 0.75 of the gain. Loss of lock waits 32 cycles and then
  // for |phe| to come back under 3 steps, a step below the loss limit, because the reading wobbles
  // by most of a step on its way down and one reading under 4 steps ended the blank too early.
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      blanking     <= 1'b0;
      blank_cycles <= '0;
    end else if (fcw_step) begin
      blanking     <= 1'b1;
      blank_cycles <= '0;
    end else if (blanking) begin
      blank_cycles <= blank_cycles + 8'd1;
      if ((blank_cycles >= 8'(BLANK_LEAST - 1) && within_three) || blank_cycles == 8'(BLANK_LONGEST - 1))
        blanking <= 1'b0;
    end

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

        // loss of lock is armed only once locked
        if (locked && !blanking && !fcw_step && beyond_four) begin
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
