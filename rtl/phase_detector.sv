`timescale 1ns/1ps

module phase_detector (
  input  logic               rst_n,
  input  logic               ckr,
  input  logic [12:0]        increment,
  input  logic               realign,
  input  logic [7:0]         count,
  input  logic [4:0]         edge_tap,
  input  logic               edge_valid,
  input  logic [13:0]        reciprocal,
  output logic signed [16:0] phase_error_fast,
  output logic signed [15:0] phase_error,
  output logic               realigning
);

  logic [15:0] reference_phase;
  logic        realign_now;
  logic [20:0] product;
  logic [15:0] fraction;
  logic [7:0]  measured;
  logic        behind;
  logic signed [15:0] phase_error_next;
  logic signed [8:0] whole, whole_up, whole_down;
  logic signed [16:0] unwrapped;
  logic signed [15:0] limited;
  logic [15:0] reference_next;

  // a realignment lands half a step past the measured phase, so the loop settles on a tap boundary
  assign realign_now = realign & edge_valid;
  assign realigning  = realign_now;
  // the edge lies edge_tap + 1 steps before the freeze, in half steps here
  assign product     = {edge_tap, realign_now} * reciprocal + 21'(reciprocal) * 21'd2;
  assign fraction    = 16'((product + 21'd256) >> 9);

  // Phase error in dco periods, unwrapped to within half a period of the last one. The whole
  // periods of the count drop out of the fraction, which alone decides whether the unwrapped error
  // moves into the next or the last period, so no adder spans the word.
  assign measured   = reference_phase[7:0] - fraction[7:0];
  assign behind     = 8'(measured - phase_error[7:0]) >= 8'd128;
  assign whole      = {phase_error[15], phase_error[15:8]};
  assign whole_up   = whole + 9'sd1;
  assign whole_down = whole - 9'sd1;

  always_comb
    if (!behind && measured < phase_error[7:0])
      unwrapped = {whole_up, measured};
    else if (behind && measured > phase_error[7:0])
      unwrapped = {whole_down, measured};
    else
      unwrapped = {whole, measured};

  // the filter takes the unclamped error, which differs only beyond 128 periods
  assign phase_error_fast = edge_valid ? unwrapped : 17'(phase_error);

  // clamp rather than wrap, so a long frequency error never flips the sign
  always_comb
    if (unwrapped > 17'sd32767)
      limited = 16'sh7fff;
    else if (unwrapped < -17'sd32768)
      limited = 16'sh8000;
    else
      limited = 16'(unwrapped);

  always_comb begin
    reference_next   = reference_phase + 16'(increment);
    phase_error_next = edge_valid ? limited : phase_error;
    if (realign_now) begin
      reference_next   = {count, 8'h00} + fraction + 16'(increment);
      phase_error_next = 16'sd0;
    end
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      reference_phase <= '0;
      phase_error     <= '0;
    end else begin
      reference_phase <= reference_next;
      phase_error     <= phase_error_next;
    end

endmodule
