`timescale 1ns/1ps

// Restoring division, two quotient bits a cycle. The caller splits the numerator: remainder_start
// holds its bits above the quotient, which must be below the divisor, and bits_start the next
// 2·rounds bits left-aligned. The quotient is ready in the low 2·rounds bits of quotient when done
// pulses, rounds cycles after start.
module divider_unit (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] divisor,
  input  logic [15:0] remainder_start,
  input  logic [17:0] bits_start,
  input  logic [3:0]  rounds,
  output logic [17:0] quotient,
  output logic        done
);

  logic [15:0] held;
  logic [15:0] remainder;
  logic [3:0]  left;
  logic        busy;
  logic [16:0] first, second;
  logic [15:0] partial;
  logic        first_bit, second_bit;

  always_comb begin
    first      = {remainder, quotient[17]};
    first_bit  = first >= {1'b0, held};
    partial    = 16'(first_bit ? first - {1'b0, held} : first);
    second     = {partial, quotient[16]};
    second_bit = second >= {1'b0, held};
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      held      <= 16'd1;
      remainder <= '0;
      quotient  <= '0;
      left      <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else if (start) begin
      done      <= 1'b0;
      held      <= divisor;
      remainder <= remainder_start;
      quotient  <= bits_start;
      left      <= rounds;
      busy      <= rounds != 4'd0;
    end else if (busy) begin
      remainder <= 16'(second_bit ? second - {1'b0, held} : second);
      quotient  <= {quotient[15:0], first_bit, second_bit};
      left      <= left - 4'd1;
      busy      <= left != 4'd1;
      done      <= left == 4'd1;
    end else
      done <= 1'b0;

endmodule
