`timescale 1ns/1ps

module register_block (
  input  logic        ref_b,
  input  logic        rst_n,
  input  logic [2:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,

  // control fields
  output logic        en,
  output logic        pd,
  output logic        gate,
  output logic [1:0]  post_sel,
  output logic        trim_auto,
  output logic        gain_auto,
  output logic        restart_toggle,
  output logic [11:0] fcw,
  output logic [15:0] rega,
  output logic [15:0] regt,
  output logic [3:0]  rho_shift,
  output logic        smoothing_off,
  output logic [3:0]  trim,
  output logic        changed,
  output logic        retuning,

  // status, already in this domain
  input  logic        lock,
  input  logic        lol_event,
  input  logic        cal_fail,
  input  logic        ref_lost,
  input  logic [2:0]  state,
  input  logic [15:0] codes,
  input  logic [9:0]  far_bound,
  input  logic        calibrated,
  input  logic [15:0] rega_used,
  input  logic [15:0] regt_used,
  input  logic [3:0]  trim_used
);

  localparam logic [2:0] CTRL = 3'd0, FCW = 3'd1, REGA = 3'd2, REGT = 3'd3,
                         FILT = 3'd4, TRIM = 3'd5, STATUS = 3'd6, CODES = 3'd7;

  localparam logic [11:0] FCW_MIN = 12'h900;
  localparam logic [11:0] FCW_MAX = 12'hc00;
  // regT from a quarter of the least schematic K_TRK to four times the largest, Q12.4
  localparam logic [15:0] REGT_MIN = 16'd833;
  localparam logic [15:0] REGT_MAX = 16'd62686;
  // regA from 2 to 24 codes a period, Q8.8: regA K_acq stays under 1, where the type-I loop with its
  // two cycles of delay is stable, at the largest ACQ gain of every corner (0.0405 periods a cycle a
  // code); a small gain is stable but slow where the ACQ gain is small
  localparam logic [15:0] REGA_MIN = 16'd512;
  localparam logic [15:0] REGA_MAX = 16'd6144;

  logic lol, cal_fail_seen, ref_lost_seen, fcw_err;
  logic accept;
  logic calibrated_last;

  always_ff @(posedge ref_b or negedge rst_n)
    if (!rst_n) calibrated_last <= 1'b0;
    else        calibrated_last <= calibrated;

  // A write with a bit set outside its register's fields, or a field outside its range, is refused
  // whole. The gains belong to calibration while gain_auto is set.
  logic [1:0] post_field;
  logic [3:0] alpha_field, rho_field;
  logic       fcw_inside, filt_upper_clear, trim_upper_clear, ctrl_upper_clear, status_fields_only;

  assign post_field       = reg_wdata[4:3];
  assign alpha_field      = reg_wdata[3:0];
  assign rho_field        = reg_wdata[7:4];
  assign fcw_inside       = reg_wdata >= 16'(FCW_MIN) && reg_wdata <= 16'(FCW_MAX);
  assign filt_upper_clear = reg_wdata[15:10] == 6'd0;
  assign trim_upper_clear = reg_wdata[15:4] == 12'd0;
  assign ctrl_upper_clear = reg_wdata[15:8] == 8'd0;
  assign status_fields_only = reg_wdata[15:5] == 11'd0 && !reg_wdata[0];

  always_comb
    case (reg_addr)
      CTRL:    accept = post_field != 2'd3 && ctrl_upper_clear;
      FCW:     accept = fcw_inside;
      REGA:    accept = !gain_auto && reg_wdata >= REGA_MIN && reg_wdata <= REGA_MAX;
      REGT:    accept = !gain_auto && reg_wdata >= REGT_MIN && reg_wdata <= REGT_MAX;
      // the settings that meet every loop row in the model at every corner over +-25 % gain
      FILT:    accept = alpha_field == 4'd3 && rho_field >= 4'd10 && rho_field <= 4'd14 && reg_wdata[9]
                        && filt_upper_clear;
      TRIM:    accept = trim_upper_clear;
      STATUS:  accept = status_fields_only;
      CODES:   accept = 1'b0;
      default: accept = 1'b0;
    endcase

  always_ff @(posedge ref_b or negedge rst_n)
    if (!rst_n) begin
      en             <= 1'b1;
      pd             <= 1'b0;
      gate           <= 1'b1;
      post_sel       <= 2'd0;
      trim_auto      <= 1'b1;
      gain_auto      <= 1'b1;
      restart_toggle <= 1'b0;
      fcw            <= FCW_MAX;
      rega           <= 16'd2048;
      regt           <= 16'd4800;
      rho_shift      <= 4'd10;
      smoothing_off  <= 1'b0;
      trim           <= {2'd2, 2'd2};
      changed        <= 1'b0;
    end else begin
      changed <= 1'b0;

      // values that calibration measured replace the written ones while it owns them
      if (calibrated != calibrated_last) begin
        if (gain_auto) begin
          rega <= rega_used;
          regt <= regt_used;
        end
        if (trim_auto)
          trim <= trim_used;
        changed <= gain_auto | trim_auto;
      end

      if (reg_we && accept)
        case (reg_addr)
          CTRL: begin
            {gain_auto, trim_auto, post_sel, gate, pd, en} <= reg_wdata[6:0];
            restart_toggle <= restart_toggle ^ reg_wdata[7];
            changed        <= 1'b1;
          end
          FCW:  begin fcw  <= reg_wdata[11:0]; changed <= 1'b1; end
          REGA: begin rega <= reg_wdata;       changed <= 1'b1; end
          REGT: begin regt <= reg_wdata;       changed <= 1'b1; end
          FILT: begin {smoothing_off, rho_shift} <= reg_wdata[8:4]; changed <= 1'b1; end
          TRIM: begin trim <= reg_wdata[3:0];  changed <= 1'b1; end
          default: ;
        endcase
    end

  // An fcw write beyond half the trk range clears lock from this edge on, since the ckr domain
  // takes the new word only a few cycles later. Held 8 cycles, past the crossing.
  logic [11:0] distance;
  logic [3:0]  retune;

  assign distance = (reg_wdata[11:0] > fcw) ? reg_wdata[11:0] - fcw : fcw - reg_wdata[11:0];

  always_ff @(posedge ref_b or negedge rst_n)
    if (!rst_n)
      retune <= '0;
    else if (reg_we && accept && reg_addr == FCW && distance > 12'(far_bound))
      retune <= 4'd8;
    else if (retune != 0)
      retune <= retune - 4'd1;

  assign retuning = retune != 0;

  // sticky status, write 1 to clear; a new event wins over the clear
  logic clear_write;
  assign clear_write = reg_we && accept && reg_addr == STATUS;

  always_ff @(posedge ref_b or negedge rst_n)
    if (!rst_n) begin
      lol           <= 1'b0;
      cal_fail_seen <= 1'b0;
      ref_lost_seen <= 1'b0;
      fcw_err       <= 1'b0;
    end else begin
      lol           <= lol_event | (lol & ~(clear_write & reg_wdata[1]));
      cal_fail_seen <= cal_fail  | (cal_fail_seen & ~(clear_write & reg_wdata[2]));
      ref_lost_seen <= ref_lost  | (ref_lost_seen & ~(clear_write & reg_wdata[3]));
      fcw_err       <= (reg_we & ~accept) | (fcw_err & ~(clear_write & reg_wdata[4]));
    end

  always_comb
    case (reg_addr)
      CTRL:    reg_rdata = {9'd0, gain_auto, trim_auto, post_sel, gate, pd, en};
      FCW:     reg_rdata = {4'd0, fcw};
      REGA:    reg_rdata = rega;
      REGT:    reg_rdata = regt;
      FILT:    reg_rdata = {6'd0, 1'b1, smoothing_off, rho_shift, 4'd3};
      TRIM:    reg_rdata = {12'd0, trim};
      STATUS:  reg_rdata = {5'd0, state, 3'd0, fcw_err, ref_lost_seen, cal_fail_seen, lol, lock};
      default: reg_rdata = codes;
    endcase

endmodule
