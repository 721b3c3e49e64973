`timescale 1ns/1ps

module period_average (
  input  logic        rst_n,
  input  logic        ckr,
  input  logic [4:0]  period,
  input  logic        period_valid,
  output logic [16:0] reciprocal,
  output logic        reciprocal_valid
);

  logic [8:0] average;
  logic       valid;
  logic [4:0] history [16];
  logic [4:0] fill;
  logic [8:0] sum;
  logic [8:0] sum_next;
  logic [4:0] fill_next;
  logic [8:0] divisor;

  // the oldest sample leaves the sum only once the history is full
  assign sum_next  = sum + 9'(period) - ((fill == 5'd16) ? 9'(history[15]) : 9'd0);
  assign fill_next = (fill == 5'd16) ? fill : fill + 5'd1;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      for (int i = 0; i < 16; i++)
        history[i] <= '0;
      fill <= '0;
      sum  <= '0;
    end else if (period_valid) begin
      history[0] <= period;
      for (int i = 1; i < 16; i++)
        history[i] <= history[i - 1];
      fill <= fill_next;
      sum  <= sum_next;
    end

  // average and valid may be preset, and then hold until 16 samples of their own have arrived
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      average <= '0;
      valid   <= 1'b0;
    end else if (period_valid && fill_next == 5'd16) begin
      average <= sum_next;
      valid   <= 1'b1;
    end

  // reciprocal is 2^20 / average, a register behind it to keep the divider off the loop path
  assign divisor = (average < 9'd16) ? 9'd16 : average;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      reciprocal       <= '0;
      reciprocal_valid <= 1'b0;
    end else begin
      reciprocal       <= 17'((21'h100000 + 21'(divisor >> 1)) / 21'(divisor));
      reciprocal_valid <= valid;
    end

endmodule
