`timescale 1ns/1ps

module phase_detector (
  input  logic               rst_n,
  input  logic               ckr,
  input  logic [12:0]        increment,
  input  logic               realign,
  input  logic [7:0]         count,
  input  logic [4:0]         edge_position,
  input  logic               edge_valid,
  input  logic [16:0]        reciprocal,
  output logic signed [15:0] phase_error_next,
  output logic signed [15:0] phase_error,
  output logic               realigning
);

  logic [15:0] reference_phase;
  logic        realign_now;
  logic [22:0] product;
  logic [15:0] fraction;
  // only the fraction of the raw error reaches the unwrap, the integer part is for traces
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] raw;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [7:0]  difference;
  logic [15:0] step;
  logic signed [16:0] unwrapped;
  logic signed [15:0] limited;
  logic [15:0] reference_next;

  // a realignment lands half a step past the measured phase, so the loop settles on a tap boundary
  assign realign_now = realign & edge_valid;
  assign realigning  = realign_now;
  assign product     = {edge_position, realign_now} * reciprocal;
  assign fraction    = 16'((product + 23'd256) >> 9);

  // phase error in dco periods, unwrapped to within half a period of the last one
  assign raw        = reference_phase - {count, 8'h00} - fraction;
  assign difference = raw[7:0] - phase_error[7:0];
  assign step       = {{8{difference[7]}}, difference};
  assign unwrapped  = 17'(phase_error) + 17'(signed'(step));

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
