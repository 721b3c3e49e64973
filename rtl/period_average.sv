`timescale 1ns/1ps

module period_average (
  input  logic       rst_n,
  input  logic       ckr,
  input  logic [4:0] half_period,
  input  logic       half_high,
  input  logic       half_valid,
  input  logic       restart,
  output logic [9:0] average,
  output logic       average_new,
  output logic       average_valid
);

  // blocks of 8 high times and 8 low times; t_v is their means added, in 1/16 step
  logic [3:0] high_count, low_count;
  logic [7:0] high_sum, low_sum;
  logic       block_full;

  assign block_full = high_count == 4'd8 && low_count == 4'd8;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      high_count    <= '0;
      low_count     <= '0;
      high_sum      <= '0;
      low_sum       <= '0;
      average       <= '0;
      average_new   <= 1'b0;
      average_valid <= 1'b0;
    end else begin
      average_new <= block_full & ~restart;
      if (restart || block_full) begin
        if (!restart) begin
          average       <= {9'(high_sum) + 9'(low_sum), 1'b0};
          average_valid <= 1'b1;
        end
        high_count    <= '0;
        low_count     <= '0;
        high_sum      <= '0;
        low_sum       <= '0;
      end else if (half_valid && half_high && high_count != 4'd8) begin
        high_sum   <= high_sum + 8'(half_period);
        high_count <= high_count + 4'd1;
      end else if (half_valid && !half_high && low_count != 4'd8) begin
        low_sum   <= low_sum + 8'(half_period);
        low_count <= low_count + 4'd1;
      end
    end

endmodule
