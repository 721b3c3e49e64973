`timescale 1ns/1ps

module adpll_core (
  input  logic        rst_n,
  input  logic        ckr,
  input  logic        ckv8,
  input  logic [2:0]  vpa_q,
  input  logic [29:0] tdc_q,
  input  logic [11:0] fcw,
  input  logic [15:0] regt,
  output logic [4:0]  pvt,
  output logic [4:0]  acq,
  output logic [5:0]  trk,
  output logic        div_rst
);

  logic [7:0]         count;
  logic [4:0]         decoded_position;
  logic               decoded_edge;
  logic [4:0]         decoded_period;
  logic               decoded_period_valid;
  logic [4:0]         edge_position;
  logic               edge_valid;
  logic [4:0]         period;
  logic               period_valid;
  logic [16:0]        reciprocal;
  logic               reciprocal_valid;
  logic signed [15:0] phase_error;
  logic               clear;

  assign div_rst = ~rst_n;

  // bank codes, held until a sequencer moves them
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      pvt <= 5'd16;
      acq <= 5'd16;
    end else begin
      pvt <= pvt;
      acq <= acq;
    end

  vpa_upper_count u_vpa (
    .rst_n, .ckr, .ckv8, .vpa_q, .count
  );

  tdc_decode u_decode (
    .tdc_q,
    .edge_position (decoded_position),
    .edge_valid    (decoded_edge),
    .period        (decoded_period),
    .period_valid  (decoded_period_valid)
  );

  // ckr n takes window n, and ckr n + 1 registers its phase error, filter states and trk
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      edge_position <= '0;
      edge_valid    <= 1'b0;
      period        <= '0;
      period_valid  <= 1'b0;
    end else begin
      edge_position <= decoded_position;
      edge_valid    <= decoded_edge;
      period        <= decoded_period;
      period_valid  <= decoded_period_valid;
    end

  period_average u_period (
    .rst_n, .ckr, .period, .period_valid,
    .reciprocal, .reciprocal_valid
  );

  phase_detector u_detector (
    .rst_n, .ckr, .fcw, .count, .edge_position, .edge_valid, .reciprocal, .reciprocal_valid,
    .phase_error_next (phase_error), .clear
  );

  tracking_filter u_filter (
    .rst_n, .ckr, .clear, .phase_error, .regt, .trk
  );

endmodule
