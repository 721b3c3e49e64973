`timescale 1ns/1ps

module period_average (
  input  logic        rst_n,
  input  logic        ckr,
  input  logic [4:0]  half_period,
  input  logic        half_high,
  input  logic        half_valid,
  output logic [9:0]  average,
  output logic [16:0] reciprocal,
  output logic        reciprocal_valid
);

  // the last 8 high times and the last 8 low times; t_v is their means added, in 1/16 step
  logic [4:0] high_history [8];
  logic [4:0] low_history [8];
  logic [3:0] high_fill, low_fill;
  logic [7:0] high_sum, low_sum;
  logic       valid;
  logic [9:0] divisor;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 8; i++) begin
        high_history[i] <= '0;
        low_history[i]  <= '0;
      end
      high_fill <= '0;
      low_fill  <= '0;
      high_sum  <= '0;
      low_sum   <= '0;
    end else if (half_valid && half_high) begin
      high_history[0] <= half_period;
      for (int i = 1; i < 8; i++)
        high_history[i] <= high_history[i - 1];
      high_sum  <= high_sum + 8'(half_period) - ((high_fill == 4'd8) ? 8'(high_history[7]) : 8'd0);
      high_fill <= (high_fill == 4'd8) ? high_fill : high_fill + 4'd1;
    end else if (half_valid) begin
      low_history[0] <= half_period;
      for (int i = 1; i < 8; i++)
        low_history[i] <= low_history[i - 1];
      low_sum  <= low_sum + 8'(half_period) - ((low_fill == 4'd8) ? 8'(low_history[7]) : 8'd0);
      low_fill <= (low_fill == 4'd8) ? low_fill : low_fill + 4'd1;
    end

  assign valid   = high_fill == 4'd8 && low_fill == 4'd8;
  assign average = {9'(high_sum) + 9'(low_sum), 1'b0};

  // reciprocal is 2^20 / average, a register behind it to keep the divider off the loop path
  assign divisor = (average < 10'd16) ? 10'd16 : average;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      reciprocal       <= '0;
      reciprocal_valid <= 1'b0;
    end else begin
      reciprocal       <= 17'((21'h100000 + 21'(divisor >> 1)) / 21'(divisor));
      reciprocal_valid <= valid;
    end

endmodule
