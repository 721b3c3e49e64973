`timescale 1ns/1ps

// Register fields cross from ref_b to ckr as one word behind a request and acknowledge pair. The
// word is held still from the request until its acknowledge returns.
module field_handshake #(
  parameter int WIDTH = 8,
  parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
  input  logic             ref_b,
  input  logic             ref_rst_n,
  input  logic             ckr_release,
  input  logic [WIDTH-1:0] fields,
  input  logic             changed,

  input  logic             ckr,
  input  logic             ckr_rst_n,
  output logic [WIDTH-1:0] ckr_fields,
  output logic             ckr_valid
);

  logic [WIDTH-1:0] held;
  logic             request, pending, acknowledge_seen;
  logic             request_seen, acknowledge;

  // a ckr domain coming out of reset is sent the fields again
  always_ff @(posedge ref_b or negedge ref_rst_n)
    if (!ref_rst_n) begin
      held    <= RESET_VALUE;
      request <= 1'b0;
      pending <= 1'b1;
    end else if (!ckr_release) begin
      request <= 1'b0;
      pending <= 1'b1;
    end else if (pending && request == acknowledge_seen) begin
      held    <= fields;
      request <= ~request;
      pending <= changed;
    end else if (changed)
      pending <= 1'b1;

  sync_bit u_acknowledge (.clk(ref_b), .rst_n(ref_rst_n), .d(acknowledge), .q(acknowledge_seen));
  sync_bit u_request (.clk(ckr), .rst_n(ckr_rst_n), .d(request), .q(request_seen));

  always_ff @(posedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n) begin
      acknowledge <= 1'b0;
      ckr_fields  <= RESET_VALUE;
      ckr_valid   <= 1'b0;
    end else if (request_seen != acknowledge) begin
      acknowledge <= request_seen;
      ckr_fields  <= held;
      ckr_valid   <= 1'b1;
    end

endmodule
