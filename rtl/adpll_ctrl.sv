`timescale 1ns/1ps

module adpll_ctrl (
  input  logic        rst_n,
  input  logic        ref_b,
  input  logic        ckr,
  input  logic        ckv8,
  input  logic [2:0]  vpa_q,
  input  logic [29:0] tdc_q,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic [4:0]  pvt,
  output logic [4:0]  acq,
  output logic [5:0]  trk,
  output logic        dco_en,
  output logic [1:0]  cs,
  output logic [1:0]  va,
  output logic        gate,
  output logic [1:0]  post_sel,
  output logic        div_rst,
  output logic        lock
);

  localparam int FIELDS = 55;
  localparam logic [FIELDS-1:0] FIELDS_RESET = {12'hc00, 16'd2048, 16'd4800, 4'd10, 1'b0, 4'b1010, 1'b1, 1'b1};

  // ref_b domain
  wire         ref_rst_n;
  wire         dco_on;
  // a ref_b-domain register that also resets the ckr and ckv8 domains, the dividers and the VPA copies
  /* verilator lint_off SYNCASYNCNET */
  wire         ckr_release;
  /* verilator lint_on SYNCASYNCNET */
  logic        en, pd, gate_on, trim_auto, gain_auto, restart_toggle, changed, retuning;
  logic [11:0] fcw;
  logic [15:0] rega, regt;
  logic [3:0]  rho_shift;
  logic        smoothing_off;
  logic [3:0]  trim_written;
  logic        lock_ref, lol_toggle_ref, lol_toggle_last, cal_fail_ref, ref_lost_ref;
  logic [2:0]  state_ref;
  logic [15:0] codes_ref;
  logic [9:0]  far_bound_ref;
  logic        calibrated_ref;
  logic [2:0]  state_shown;

  // ckr domain
  wire         ckr_rst_n, lock_rst_n, gap_n;
  logic [FIELDS-1:0] fields_ckr;
  logic        config_valid;
  logic        restart_seen, restart_last;
  logic [7:0]  count;
  logic [4:0]  decoded_tap;
  logic        decoded_edge;
  logic [4:0]  edge_tap, half_period;
  logic        edge_valid, half_high, half_valid;
  logic [29:0] tdc_word;
  logic [9:0]  average;
  logic        average_new, average_valid, average_restart;
  logic [3:0]  trim;
  logic [2:0]  state;
  logic        cal_fail, tracking, fcw_step, calibrated;
  logic signed [15:0] phase_error;
  logic [15:0] one_step, three_steps, four_steps;
  logic [15:0] rega_used, regt_used;
  logic [9:0]  far_bound;
  logic        locked, lol_event, lol_toggle;
  logic [1:0]  ckr_ticks;

  // ckv8 domain
  wire         ckv8_rst_n;
  logic        ref_lost, lock_ckv8;

  start_control u_start (
    .ref_b, .rst_n, .en, .pd, .ref_rst_n, .dco_on, .ckr_release
  );

  register_block u_registers (
    .ref_b, .rst_n (ref_rst_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .en, .pd, .gate (gate_on), .post_sel, .trim_auto, .gain_auto, .restart_toggle,
    .fcw, .rega, .regt, .rho_shift, .smoothing_off, .trim (trim_written), .changed, .retuning,
    .lock (lock_ref), .lol_event (lol_toggle_ref != lol_toggle_last),
    .cal_fail (cal_fail_ref), .ref_lost (ref_lost_ref), .state (state_shown),
    .codes (codes_ref), .far_bound (far_bound_ref), .calibrated (calibrated_ref),
    .rega_used, .regt_used, .trim_used (trim)
  );

  // the dividers and the upper VPA copies start together, once the ring's start-up cycles are over
  assign dco_en  = dco_on;
  assign div_rst = ~ckr_release;
  assign gate    = gate_on | pd;

  // status into ref_b
  sync_bit u_lock_ref (.clk(ref_b), .rst_n(ref_rst_n), .d(lock), .q(lock_ref));
  sync_bit u_lol_ref (.clk(ref_b), .rst_n(ref_rst_n), .d(lol_toggle), .q(lol_toggle_ref));
  sync_bit u_fail_ref (.clk(ref_b), .rst_n(ref_rst_n), .d(cal_fail), .q(cal_fail_ref));
  sync_bit u_lost_ref (.clk(ref_b), .rst_n(ref_rst_n), .d(ref_lost), .q(ref_lost_ref));
  word_sync #(.WIDTH(3)) u_state_ref (.clk(ref_b), .rst_n(ref_rst_n), .d(state), .q(state_ref));
  word_sync #(.WIDTH(16)) u_codes_ref (.clk(ref_b), .rst_n(ref_rst_n), .d({trk, acq, pvt}), .q(codes_ref));
  sync_bit u_calibrated_ref (.clk(ref_b), .rst_n(ref_rst_n), .d(calibrated), .q(calibrated_ref));

  // The bound changes only when TRK is entered, while lock is low, so a sample caught changing is
  // harmless: it can only clear lock early on an fcw write in that cycle.
  always_ff @(posedge ref_b or negedge ref_rst_n)
    if (!ref_rst_n) far_bound_ref <= '0;
    else            far_bound_ref <= far_bound;

  always_ff @(posedge ref_b or negedge ref_rst_n)
    if (!ref_rst_n) lol_toggle_last <= 1'b0;
    else            lol_toggle_last <= lol_toggle_ref;

  assign state_shown = !dco_on ? 3'd0 : !ckr_release ? 3'd1 : state_ref;

  // ckr domain resets: the dco stopping resets it, and a lost reference clears the lock detector
  reset_sync u_ckr_reset (.clk(ckr), .arst_n(ckr_release), .rst_n(ckr_rst_n));
  reset_sync u_lock_reset (.clk(ckr), .arst_n(ckr_release & ~ref_lost), .rst_n(lock_rst_n));
  reset_sync u_gap (.clk(ckr), .arst_n(~ref_lost), .rst_n(gap_n));

  field_handshake #(.WIDTH(FIELDS), .RESET_VALUE(FIELDS_RESET)) u_fields (
    .ref_b, .ref_rst_n, .ckr_release,
    .fields ({fcw, rega, regt, rho_shift, smoothing_off, trim_written, trim_auto, gain_auto}), .changed,
    .ckr, .ckr_rst_n, .ckr_fields (fields_ckr), .ckr_valid (config_valid)
  );

  sync_bit u_restart (.clk(ckr), .rst_n(ckr_rst_n), .d(restart_toggle), .q(restart_seen));

  always_ff @(posedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n) restart_last <= 1'b0;
    else            restart_last <= restart_seen;

  // window of the last reference edge
  vpa_upper_count u_vpa (
    .rst_n (ckr_rst_n), .count_rst_n (ckr_release), .ckr, .ckv8, .vpa_q, .count
  );

  // The edge tap is decoded straight from the bank, whose word settles a dco period and a half
  // before ckr. The half periods feed only the period average, so they are decoded from a copy
  // of the word taken at ckr.
  /* verilator lint_off PINCONNECTEMPTY */
  tdc_decode u_edge_decode (
    .tdc_q,
    .edge_position (),
    .edge_tap      (decoded_tap),
    .edge_valid    (decoded_edge),
    .half_period   (),
    .half_high     (),
    .half_valid    ()
  );

  always_ff @(posedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n) begin
      edge_tap   <= '0;
      edge_valid <= 1'b0;
      tdc_word   <= '0;
    end else begin
      edge_tap   <= decoded_tap;
      edge_valid <= decoded_edge;
      tdc_word   <= tdc_q;
    end

  tdc_decode u_half_decode (
    .tdc_q         (tdc_word),
    .edge_position (),
    .edge_tap      (),
    .edge_valid    (),
    .half_period,
    .half_high,
    .half_valid
  );
  /* verilator lint_on PINCONNECTEMPTY */

  period_average u_period (
    .rst_n (ckr_rst_n), .ckr, .half_period, .half_high, .half_valid, .restart (average_restart),
    .average, .average_new, .average_valid
  );

  sequencer u_sequencer (
    .ckr, .rst_n (ckr_rst_n),
    .config_valid,
    .fcw          (fields_ckr[54:43]),
    .rega_written (fields_ckr[42:27]),
    .regt_written (fields_ckr[26:11]),
    .rho_shift    (fields_ckr[10:7]),
    .smoothing_off (fields_ckr[6]),
    .trim_written (fields_ckr[5:2]),
    .trim_auto    (fields_ckr[1]),
    .gain_auto    (fields_ckr[0]),
    .restart      (restart_seen != restart_last),
    .ref_gap      (~gap_n),
    .count, .edge_tap, .edge_valid, .average, .average_new, .average_valid, .average_restart,
    .pvt, .acq, .trk, .trim, .state_code (state), .cal_fail, .tracking, .fcw_step,
    .phase_error, .one_step, .three_steps, .four_steps, .rega_used, .regt_used, .far_bound, .calibrated
  );

  assign cs = trim[3:2];
  assign va = trim[1:0];

  lock_detector u_lock (
    .ckr, .rst_n (lock_rst_n), .tracking, .fcw_step, .phase_error, .one_step, .three_steps, .four_steps,
    .locked, .lol_event
  );

  always_ff @(posedge ckr or negedge ckr_rst_n)
    if (!ckr_rst_n) begin
      lol_toggle <= 1'b0;
      ckr_ticks  <= '0;
    end else begin
      lol_toggle <= lol_toggle ^ lol_event;
      // gray count, so that the watchdog can sample both bits
      ckr_ticks  <= {ckr_ticks[0], ~ckr_ticks[1]};
    end

  // ckv8 domain: reference watchdog and the lock output
  reset_sync u_ckv8_reset (.clk(ckv8), .arst_n(ckr_release), .rst_n(ckv8_rst_n));

  watchdog u_watchdog (.ckv8, .rst_n (ckv8_rst_n), .ckr_ticks, .ref_lost);

  sync_bit u_lock_ckv8 (.clk(ckv8), .rst_n(ckv8_rst_n), .d(locked), .q(lock_ckv8));

  // lock rises through the synchroniser and falls at once from any domain
  assign lock = lock_ckv8 & locked & ~ref_lost & dco_on & en & ~pd & ~retuning;

endmodule
