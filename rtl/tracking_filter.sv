`timescale 1ns/1ps

// The four stages y += lambda (x - y) are computed as sums of the registered states and x, with
// lambda = 3/4 or 1, the two that FILT accepts. The regT product reads the registered last stage,
// a pipeline cut that adds one reference cycle to the loop and splits the path into two halves.
module tracking_filter (
  input  logic               rst_n,
  input  logic               ckr,
  input  logic               run,
  input  logic               clear,
  input  logic               load,
  input  logic signed [31:0] load_integral,
  input  logic signed [12:0] shift,
  input  logic [3:0]         rho_shift,
  input  logic               smoothing,
  input  logic signed [16:0] phase_error,
  input  logic [15:0]        regt,
  output logic [5:0]         trk
);

  // states Q9.20 in dco periods, regt Q12.4, integral Q8.24 in trk codes, shift Q6.6 in trk codes
  localparam int STATE_WIDTH = 29;
  localparam int WIDE        = 38;
  localparam int TAKEN       = 15;
  localparam int TERM_WIDTH  = 39;
  localparam int FRACTION    = 24;
  localparam int DIGITS      = 9;

  typedef logic signed [STATE_WIDTH-1:0] state_t;
  typedef logic signed [WIDE-1:0]        wide_t;
  typedef logic signed [TERM_WIDTH-1:0]  term_t;

  state_t y1, y2, y3, y4;
  state_t y1_next, y2_next, y3_next, y4_next;
  logic signed [31:0] integral;
  logic signed [31:0] integral_next;
  logic [5:0]         trk_next;
  logic [FRACTION-1:0] residue, residue_next;

  // the sigma-delta restarts from half a code after reset, load and either clamp
  localparam logic [FRACTION-1:0] RESIDUE_HALF = FRACTION'(1) << (FRACTION - 1);

  // carry-save adders: three operands to a sum and a carry vector, exact modulo the width
  function automatic wide_t [1:0] compress(input wide_t a, input wide_t b, input wide_t c);
    compress[0] = a ^ b ^ c;
    compress[1] = ((a & b) | (a & c) | (b & c)) <<< 1;
  endfunction

  function automatic term_t [1:0] compress_term(input term_t a, input term_t b, input term_t c);
    compress_term[0] = a ^ b ^ c;
    compress_term[1] = ((a & b) | (a & c) | (b & c)) <<< 1;
  endfunction

  // stage sums at the states' scale, each truncated once
  wide_t x, y1w, y2w, y3w, y4w;
  wide_t [1:0] first_pair, second_pair, third_pair, w_pair;
  wide_t [1:0] y3_pair, y3_more, y3_last, fourth_pair, y4_pair, y4_more, y4_next_pair, y4_last;
  state_t y1_sum, w_sum, y3_sum, y4_sum;

  assign x   = wide_t'(phase_error) <<< 12;
  assign y1w = wide_t'(y1);
  assign y2w = wide_t'(y2);
  assign y3w = wide_t'(y3);
  assign y4w = wide_t'(y4);

  // y1' = (y1 + 3x) / 4
  assign first_pair = compress(y1w, x, x <<< 1);
  assign y1_sum     = state_t'((first_pair[0] + first_pair[1]) >>> 2);

  // 16 w = 16 y2' = 4 y2 + 3 y1 + 9 x, the registers compressed before x arrives
  assign second_pair = compress(y2w <<< 2, y1w, y1w <<< 1);
  assign third_pair  = compress(second_pair[0], second_pair[1], x);
  assign w_pair      = compress(third_pair[0], third_pair[1], x <<< 3);
  assign w_sum       = state_t'((w_pair[0] + w_pair[1]) >>> 4);

  // 64 y3' = 16 y3 + 3 (16 w) and 256 y4' = 64 y4 + 48 y3 + 9 (16 w), on w in carry-save form
  assign y3_pair = compress(y3w <<< 4, w_pair[0], w_pair[0] <<< 1);
  assign y3_more = compress(y3_pair[0], y3_pair[1], w_pair[1]);
  assign y3_last = compress(y3_more[0], y3_more[1], w_pair[1] <<< 1);
  assign y3_sum  = state_t'((y3_last[0] + y3_last[1]) >>> 6);

  assign fourth_pair  = compress(y4w <<< 6, y3w <<< 4, y3w <<< 5);
  assign y4_pair      = compress(fourth_pair[0], fourth_pair[1], w_pair[0]);
  assign y4_more      = compress(y4_pair[0], y4_pair[1], w_pair[0] <<< 3);
  assign y4_next_pair = compress(y4_more[0], y4_more[1], w_pair[1]);
  assign y4_last      = compress(y4_next_pair[0], y4_next_pair[1], w_pair[1] <<< 3);
  assign y4_sum       = state_t'((y4_last[0] + y4_last[1]) >>> 8);

  always_comb
    if (clear) begin
      y1_next = '0;
      y2_next = '0;
      y3_next = '0;
      y4_next = '0;
    end else if (!smoothing) begin
      y1_next = state_t'(x);
      y2_next = state_t'(x);
      y3_next = state_t'(x);
      y4_next = state_t'(x);
    end else begin
      y1_next = y1_sum;
      y2_next = w_sum;
      y3_next = y3_sum;
      y4_next = y4_sum;
    end

  // The product takes the last stage at 2^-10 of a period, limited to 16 periods: a larger error
  // already drives the proportional path past the code range at every accepted regT, and 2^-10
  // keeps the integral step above the integral's lsb at the smallest regT and rho.
  logic signed [TAKEN-1:0] taken;
  always_comb
    if (y4 > (state_t'(16) <<< 20) - 1)
      taken = {1'b0, {(TAKEN - 1){1'b1}}};
    else if (y4 < -(state_t'(16) <<< 20))
      taken = {1'b1, {(TAKEN - 1){1'b0}}};
    else
      taken = TAKEN'(y4 >>> 10);

  // radix-4 booth partial products of taken * regt in Q.14 trk codes; a negative one is the
  // inverted operand with its +1 gathered in one correction word
  term_t partial [DIGITS];
  term_t correction;
  always_comb begin
    logic [17:0] multiplier;
    multiplier = {2'b00, regt};
    correction = '0;
    for (int i = 0; i < DIGITS; i++) begin
      logic [2:0] digit;
      term_t      operand;
      digit   = (i == 0) ? {multiplier[1:0], 1'b0} : multiplier[2 * i + 1 -: 3];
      operand = term_t'(taken);
      case (digit)
        3'b001, 3'b010: partial[i] = operand <<< (2 * i);
        3'b011:         partial[i] = operand <<< (2 * i + 1);
        3'b100: begin
          partial[i] = (~operand) <<< (2 * i + 1);
          correction[2 * i + 1] = 1'b1;
        end
        3'b101, 3'b110: begin
          partial[i] = (~operand) <<< (2 * i);
          correction[2 * i] = 1'b1;
        end
        default:        partial[i] = '0;
      endcase
    end
  end

  term_t [1:0] level_a0, level_a1, level_a2, level_b0, level_b1, level_c0, level_c1, level_d0;
  term_t product_sum, product_carry;
  assign level_a0 = compress_term(partial[0], partial[1], partial[2]);
  assign level_a1 = compress_term(partial[3], partial[4], partial[5]);
  assign level_a2 = compress_term(partial[6], partial[7], partial[8]);
  assign level_b0 = compress_term(level_a0[0], level_a0[1], level_a1[0]);
  assign level_b1 = compress_term(level_a1[1], level_a2[0], level_a2[1]);
  assign level_c0 = compress_term(level_b0[0], level_b0[1], level_b1[0]);
  assign level_c1 = compress_term(level_c0[0], level_c0[1], level_b1[1]);
  assign level_d0 = compress_term(level_c1[0], level_c1[1], correction);
  assign product_sum   = level_d0[0];
  assign product_carry = level_d0[1];

  // Integral step rho regT y4, taken at the scale 2^(rho_shift - 8) so that the carry-save product
  // is only shifted left; the integral stays within the code range to avoid wind-up, and a
  // re-centring shift moves it with acq.
  logic [2:0]  rho_scale;
  term_t       integral_scaled, shift_scaled, integral_sum;
  term_t [1:0] integral_pair;

  assign rho_scale       = 3'(rho_shift - 4'd8);
  assign shift_scaled    = term_t'(shift) <<< (FRACTION - 6);
  assign integral_scaled = (term_t'(integral) - shift_scaled) <<< rho_scale;
  assign integral_pair   = compress_term(integral_scaled, product_sum <<< 2, product_carry <<< 2);
  assign integral_sum    = (integral_pair[0] + integral_pair[1]) >>> rho_scale;

  always_comb
    if (integral_sum < 0)
      integral_next = '0;
    else if (integral_sum > (term_t'(63) <<< FRACTION))
      integral_next = 32'sd63 <<< FRACTION;
    else
      integral_next = 32'(integral_sum);

  // The code adds the proportional path, alpha = 3/32, to the integral before this cycle's step,
  // which is under a hundredth of it. The fraction below a code is carried to the next cycle, a
  // first-order sigma-delta at reference rate, so that the code averages to the loop's value; a code
  // rounded once and held let the loop limit-cycle over several TRK steps.
  term_t [1:0] total_a, total_b, total_c;
  term_t total;
  assign total_a = compress_term(term_t'(integral) - shift_scaled + term_t'({1'b0, residue}),
                                 product_sum <<< 5, product_sum <<< 6);
  assign total_b = compress_term(total_a[0], total_a[1], product_carry <<< 5);
  assign total_c = compress_term(total_b[0], total_b[1], product_carry <<< 6);
  assign total   = total_c[0] + total_c[1];

  always_comb
    if (total < 0) begin
      trk_next     = 6'd0;
      residue_next = RESIDUE_HALF;
    end else if (total >= (term_t'(64) <<< FRACTION)) begin
      trk_next     = 6'd63;
      residue_next = RESIDUE_HALF;
    end else begin
      trk_next     = 6'(total >>> FRACTION);
      residue_next = total[FRACTION-1:0];
    end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      y1       <= '0;
      y2       <= '0;
      y3       <= '0;
      y4       <= '0;
      integral <= 32'sd32 <<< FRACTION;
      trk      <= 6'd32;
      residue  <= RESIDUE_HALF;
    end else if (load) begin
      y1       <= '0;
      y2       <= '0;
      y3       <= '0;
      y4       <= '0;
      integral <= load_integral;
      trk      <= 6'((load_integral + (32'sd1 <<< (FRACTION - 1))) >>> FRACTION);
      residue  <= RESIDUE_HALF;
    end else if (run) begin
      y1       <= y1_next;
      y2       <= y2_next;
      y3       <= y3_next;
      y4       <= y4_next;
      integral <= integral_next;
      trk      <= trk_next;
      residue  <= residue_next;
    end

endmodule
