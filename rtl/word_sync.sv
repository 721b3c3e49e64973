`timescale 1ns/1ps

// A word from another domain is taken only when two successive synchronised samples agree, so a
// sample caught while the source was changing never reaches q.
module word_sync #(
  parameter int WIDTH = 8
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] d,
  output logic [WIDTH-1:0] q
);

  logic [WIDTH-1:0] meta, first, second;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta   <= '0;
      first  <= '0;
      second <= '0;
      q      <= '0;
    end else begin
      meta   <= d;
      first  <= meta;
      second <= first;
      if (first == second)
        q <= second;
    end

endmodule
