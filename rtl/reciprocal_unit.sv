`timescale 1ns/1ps

// floor(2^28 / divisor), two quotient bits a cycle, done 12 cycles after start
module reciprocal_unit (
  input  logic        ckr,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] divisor,
  output logic [23:0] quotient,
  output logic        busy
);

  logic [15:0] remainder;
  logic [15:0] held;
  logic [3:0]  round;
  logic [16:0] first, second;
  logic        first_bit, second_bit;
  logic [15:0] partial;

  // the numerator's top bits (2^28 >> 24 = 16) are the first remainder, and a divisor above 16
  // keeps the quotient within 24 bits
  always_comb begin
    first      = {remainder, 1'b0};
    first_bit  = first >= {1'b0, held};
    partial    = 16'(first_bit ? first - {1'b0, held} : first);
    second     = {partial, 1'b0};
    second_bit = second >= {1'b0, held};
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      remainder <= '0;
      held      <= 16'd1;
      round     <= '0;
      quotient  <= '0;
      busy      <= 1'b0;
    end else if (start) begin
      held      <= (divisor < 16'd17) ? 16'd17 : divisor;
      remainder <= 16'd16;
      round     <= 4'd12;
      quotient  <= '0;
      busy      <= 1'b1;
    end else if (busy) begin
      remainder <= 16'(second_bit ? second - {1'b0, held} : second);
      quotient  <= {quotient[21:0], first_bit, second_bit};
      round     <= round - 4'd1;
      busy      <= round != 4'd1;
    end

endmodule
