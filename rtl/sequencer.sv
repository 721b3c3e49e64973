`timescale 1ns/1ps

module sequencer (
  input  logic               ckr,
  input  logic               rst_n,

  // register fields, already in this domain
  input  logic               config_valid,
  input  logic [11:0]        fcw,
  input  logic               trim_auto,
  input  logic               gain_auto,
  input  logic [3:0]         trim_written,
  input  logic [15:0]        rega_written,
  input  logic [15:0]        regt_written,
  input  logic [9:0]         filt,
  input  logic               restart,
  input  logic               ref_gap,

  // window of the last reference edge
  input  logic [7:0]         count,
  input  logic [4:0]         edge_position,
  input  logic               edge_valid,
  input  logic [4:0]         half_period,
  input  logic               half_high,
  input  logic               half_valid,
  input  logic [9:0]         running_average,
  input  logic [16:0]        running_reciprocal,
  input  logic               running_valid,

  output logic [4:0]         pvt,
  output logic [4:0]         acq,
  output logic [5:0]         trk,
  output logic [3:0]         trim,
  output logic [2:0]         state_code,
  output logic               cal_fail,
  output logic               tracking,
  output logic               fcw_blank,
  output logic signed [15:0] phase_error,
  output logic [13:0]        tv256,
  output logic [15:0]        rega_used,
  output logic [15:0]        regt_used
);

  typedef enum logic [2:0] {
    WAIT = 3'd1, PVT = 3'd2, ACQ = 3'd3, TRIM = 3'd4, GAIN = 3'd5, TRK = 3'd6, FAIL = 3'd7
  } state_t;

  localparam int SETTLE_CYCLES = 8;
  localparam int ACQ_TIMEOUT   = 128;
  localparam int BLANK_CYCLES  = 128;
  localparam int TRIM_DROP     = 4;
  localparam int TRIM_SAMPLES  = 8;
  localparam int TRIM_LIMIT    = 40;
  localparam int GAIN_SAMPLES  = 10;

  // trk codes per acq code until GAIN measures it, Q6.6
  localparam logic [11:0] RATIO_NOMINAL = 12'd455;

  // tau in 100 to 125 ps: 20 ns / (fcw * t_v) in range, with fcw Q4.8 and the 16-sample sum
  localparam logic [22:0] TRIM_PRODUCT_LOW  = 23'd655360;
  localparam logic [22:0] TRIM_PRODUCT_HIGH = 23'd819200;

  // regT = 32 * 165 * 256 / D in Q10.6; the slope of 10 samples weighted 2i - 9 is W / (165 * 256)
  localparam logic [26:0] REGT_NUMERATOR = 27'd86507520;
  localparam logic [15:0] D_LOW          = 16'd1126;
  localparam logic [15:0] D_HIGH         = 16'd18020;
  // regA = 0.3 / K_acq in Q8.8, from the acq step E of the same fit
  localparam logic [21:0] REGA_NUMERATOR = 22'd3244032;

  // line step of each trim code {cs, va} at tt in ps, from the tdc bench's trim deck
  function automatic logic [7:0] step_ps(input logic [3:0] code);
    case (code)
      4'd0:  return 8'd103;
      4'd1:  return 8'd124;
      4'd2:  return 8'd148;
      4'd3:  return 8'd169;
      4'd4:  return 8'd85;
      4'd5:  return 8'd102;
      4'd6:  return 8'd122;
      4'd7:  return 8'd139;
      4'd8:  return 8'd80;
      4'd9:  return 8'd96;
      4'd10: return 8'd114;
      4'd11: return 8'd130;
      4'd12: return 8'd73;
      4'd13: return 8'd88;
      4'd14: return 8'd104;
      default: return 8'd119;
    endcase
  endfunction

  state_t state;

  // measurement inputs
  logic [7:0]  count_prev;
  logic [7:0]  advance;
  logic        realign_request;
  logic        realigning;
  logic        realign_ready;
  logic signed [15:0] phase_error_next;
  logic [12:0] increment;
  logic [16:0] reciprocal;

  // count windows: two cycles skipped after a code change, then n advances summed
  logic        window_start;
  logic [3:0]  window_length;
  logic [4:0]  window_cycle;
  logic [11:0] window_sum;
  logic [11:0] window_sum_now;
  logic        window_done;
  logic signed [19:0] count_error;
  logic        count_close;

  // pvt search
  logic [2:0]  trial;
  logic [11:0] half_band;
  logic [19:0] keep_bound;

  // acquisition
  logic        phase_mode;
  logic [4:0]  acq_base;
  logic [4:0]  acq_reference;
  logic [3:0]  stable;
  logic [2:0]  saturated;
  logic [7:0]  acq_timer;
  logic signed [32:0] acq_product;
  logic signed [16:0] acq_offset;
  logic signed [17:0] acq_want;
  logic [4:0]  acq_next;
  logic        acq_over, acq_under;

  // trim
  logic [4:0]  acq_settled;
  logic        sweep_up;
  logic [1:0]  trim_pass;
  logic [5:0]  trim_cycle;
  logic [3:0]  high_count, low_count;
  logic [7:0]  high_sum, low_sum;
  logic [9:0]  trim_sum;
  logic [22:0] trim_product;
  logic        trim_full;
  logic        trim_in_range;
  logic [3:0]  candidate;
  logic [31:0] candidate_scale;
  logic [3:0]  best;
  logic        best_found;
  logic [38:0] best_error;
  logic [38:0] candidate_value, candidate_error;
  logic [38:0] scale_low, scale_high, scale_target;
  logic        candidate_take;
  logic [13:0] tv_held;
  logic [16:0] reciprocal_held;
  logic        held_valid;
  logic        trimmed;

  // gain
  logic [1:0]  segment;
  logic [4:0]  gain_cycle;
  logic signed [23:0] weighted, weighted_now;
  logic signed [23:0] weight_16, weight_48;
  logic signed [24:0] gain_e;
  logic        acq_step_up;
  logic [23:0] inverse_d;
  logic [11:0] ratio;

  // tracking
  logic        returning;
  logic        gap_seen;
  logic [1:0]  trk_stuck;
  logic        filter_load;
  logic signed [31:0] filter_integral;
  logic signed [12:0] filter_shift;
  logic        filter_run;
  logic        recentre_up, recentre_down;
  logic [5:0]  filter_trk;
  logic [5:0]  trk_fixed;
  logic [7:0]  blank;
  logic [11:0] fcw_prev;
  logic        fcw_changed;
  logic        fcw_far;

  // shared reciprocal unit
  typedef enum logic [1:0] {JOB_NONE, JOB_TV, JOB_D, JOB_E} job_t;
  job_t        job;
  logic        divide_start;
  logic [15:0] divide_by;
  logic [23:0] quotient;
  logic [45:0] rega_measured;
  logic        divide_busy, divide_busy_prev;
  logic        divide_done;

  assign state_code = state;
  assign cal_fail   = state == FAIL;

  // count advance over the last reference cycle
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) count_prev <= '0;
    else        count_prev <= count;

  assign advance = count - count_prev;

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      window_cycle <= '0;
      window_sum   <= '0;
    end else if (window_start) begin
      window_cycle <= '0;
      window_sum   <= '0;
    end else if (window_cycle < 5'd2) begin
      window_cycle <= window_cycle + 5'd1;
    end else if (window_cycle != 5'd31) begin
      window_cycle <= window_cycle + 5'd1;
      window_sum   <= window_sum_now;
    end

  assign window_sum_now = window_sum + 12'(advance);
  assign window_done    = window_cycle == 5'(window_length) + 5'd1;
  assign count_error    = 20'(window_length) * 20'(fcw) - (20'(window_sum_now) <<< 8);
  // within 2 counts of the target
  assign count_close    = count_error >= -20'sd512 && count_error <= 20'sd512;

  // phase error against the reference accumulator
  assign increment = (state == TRIM) ? (sweep_up ? 13'(fcw) + 13'd16 : 13'(fcw) - 13'd16) : 13'(fcw);
  assign reciprocal = (held_valid && state == TRK) ? reciprocal_held : running_reciprocal;
  assign tv256      = (held_valid && state == TRK) ? tv_held : {running_average, 4'd0};

  // a realignment waits for a valid period
  assign realign_ready = (held_valid && state == TRK) || running_valid;

  phase_detector u_detector (
    .rst_n, .ckr, .increment, .realign (realign_request & realign_ready), .count, .edge_position, .edge_valid,
    .reciprocal, .phase_error_next, .phase_error, .realigning
  );

  // acq as a type-I loop on the phase error, or held
  assign acq_product = $signed({1'b0, rega_used}) * phase_error_next;
  assign acq_offset  = 17'((acq_product + 33'sd32768) >>> 16);
  assign acq_want    = 18'(acq_base) + 18'(acq_offset);
  assign acq_over    = acq_want > 18'sd31;
  assign acq_under   = acq_want < 18'sd0;
  assign acq_next    = acq_over ? 5'd31 : acq_under ? 5'd0 : 5'(acq_want);

  // pvt keeps a trial bit while the dco runs below the target plus half a band step (2.3 %)
  assign half_band  = 12'((14'(fcw) * 14'd3) >> 7);
  assign keep_bound = 20'(window_length) * 20'(fcw + half_band);

  // trim check and the nominal-step search for a second try
  // 16 t_v, as 8 high times plus 8 low times, twice
  assign trim_sum      = {9'(high_sum) + 9'(low_sum), 1'b0};
  assign trim_full     = high_count == 4'(TRIM_SAMPLES) && low_count == 4'(TRIM_SAMPLES);
  assign trim_product  = 23'(increment) * 23'(trim_sum);
  assign trim_in_range = trim_product >= TRIM_PRODUCT_LOW && trim_product <= TRIM_PRODUCT_HIGH;
  assign candidate_value = 39'(step_ps(candidate)) * 39'd81920000;
  assign scale_low       = 39'(candidate_scale) * 39'd100;
  assign scale_high      = 39'(candidate_scale) * 39'd125;
  assign scale_target    = 39'(candidate_scale) * 39'd112;
  assign candidate_error = (candidate_value > scale_target) ? candidate_value - scale_target
                                                            : scale_target - candidate_value;
  assign candidate_take  = candidate_value >= scale_low && candidate_value <= scale_high
                           && (!best_found || candidate_error < best_error);

  // gain fit, weights 2i - 9 over ten samples
  assign weighted_now = weighted + 24'(phase_error_next) * (24'(gain_cycle) * 24'sd2 - 24'sd13);

  // fcw changes
  assign fcw_changed = config_valid && fcw != fcw_prev;
  always_comb begin
    logic [11:0] distance;
    distance = (fcw > fcw_prev) ? fcw - fcw_prev : fcw_prev - fcw;
    // more than half the trk range, 31.5 codes, at the gain in use
    fcw_far  = 28'(distance) * 28'(regt_used) > 28'd516096;
  end

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      fcw_prev <= 12'hc00;
      blank    <= '0;
    end else begin
      if (config_valid)
        fcw_prev <= fcw;
      if (fcw_changed)
        blank <= 8'(BLANK_CYCLES);
      else if (blank != 0)
        blank <= blank - 8'd1;
    end

  assign fcw_blank = blank != 0;

  // tracking filter
  tracking_filter u_filter (
    .rst_n, .ckr, .run (filter_run), .clear (realigning), .load (filter_load),
    .load_integral (filter_integral), .shift (filter_shift),
    .alpha (filt[3:0]), .rho_shift (filt[7:4]), .lambda (filt[9:8]),
    .phase_error (phase_error_next), .regt (regt_used),
    .trk (filter_trk)
  );

  // the filter loads its preset on the first TRK edge, and trk_fixed holds the code until then
  assign trk      = (state == TRK && !filter_load) ? filter_trk : trk_fixed;
  assign tracking = state == TRK && !returning && !realign_request && !ref_gap;

  reciprocal_unit u_reciprocal (
    .ckr, .rst_n, .start (divide_start), .divisor (divide_by), .quotient, .busy (divide_busy)
  );

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) divide_busy_prev <= 1'b0;
    else        divide_busy_prev <= divide_busy;

  assign divide_done = divide_busy_prev && !divide_busy;

  // preset from the fit: 32 + 16 (W16 + W48) / D codes, in Q8.24
  logic signed [47:0] preset_wide;
  logic signed [31:0] preset_integral;
  logic [50:0]        regt_wide;
  logic [15:0]        regt_measured;
  logic signed [47:0] ratio_wide;
  logic [11:0]        ratio_measured;

  always_comb begin
    preset_wide = (48'sd32 <<< 24) + 48'(weight_16 + weight_48) * $signed({24'd0, inverse_d});
    if (preset_wide < 0)
      preset_integral = 32'sd0;
    else if (preset_wide > (48'sd63 <<< 24))
      preset_integral = 32'sd63 <<< 24;
    else
      preset_integral = 32'(preset_wide);

    regt_wide     = 51'(REGT_NUMERATOR) * 51'(inverse_d);
    rega_measured = (46'(REGA_NUMERATOR) * 46'(quotient)) >> 28;
    regt_measured = (regt_wide >> 28) > 51'd65535 ? 16'hffff : 16'(regt_wide >> 28);

    ratio_wide = (48'(gain_e) * $signed({24'd0, inverse_d})) <<< 11;
    if ((ratio_wide >>> 28) < 48'sd64)
      ratio_measured = 12'd64;
    else if ((ratio_wide >>> 28) > 48'sd2047)
      ratio_measured = 12'd2047;
    else
      ratio_measured = 12'(ratio_wide >>> 28);
  end

  // sequence
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      state           <= WAIT;
      pvt             <= 5'd16;
      acq             <= 5'd16;
      trk_fixed       <= 6'd32;
      trim            <= 4'b1010;
      rega_used       <= 16'd3072;
      regt_used       <= 16'd19200;
      realign_request <= 1'b0;
      window_start    <= 1'b0;
      window_length   <= 4'd4;
      trial           <= '0;
      phase_mode      <= 1'b0;
      acq_base        <= 5'd16;
      acq_reference   <= 5'd16;
      stable          <= '0;
      saturated       <= '0;
      acq_timer       <= '0;
      acq_settled     <= 5'd16;
      sweep_up        <= 1'b0;
      trim_pass       <= '0;
      trim_cycle      <= '0;
      high_count      <= '0;
      low_count       <= '0;
      high_sum        <= '0;
      low_sum         <= '0;
      candidate       <= '0;
      candidate_scale <= '0;
      best            <= '0;
      best_found      <= 1'b0;
      best_error      <= '1;
      tv_held         <= '0;
      reciprocal_held <= '0;
      held_valid      <= 1'b0;
      trimmed         <= 1'b0;
      segment         <= '0;
      gain_cycle      <= '0;
      weighted        <= '0;
      weight_16       <= '0;
      weight_48       <= '0;
      gain_e          <= '0;
      acq_step_up     <= 1'b1;
      inverse_d       <= '0;
      ratio           <= RATIO_NOMINAL;
      returning       <= 1'b0;
      gap_seen        <= 1'b0;
      trk_stuck       <= '0;
      filter_load     <= 1'b0;
      filter_integral <= 32'sd32 <<< 24;
      job             <= JOB_NONE;
      divide_start    <= 1'b0;
      divide_by       <= 16'd17;
    end else begin
      window_start <= 1'b0;
      filter_load  <= 1'b0;
      divide_start <= 1'b0;

      if (realigning)
        realign_request <= 1'b0;

      // reciprocal results
      if (divide_done)
        case (job)
          JOB_TV: begin
            reciprocal_held <= 17'((quotient + 24'd2) >> 2);
            held_valid      <= 1'b1;
            job             <= JOB_NONE;
          end
          JOB_D: begin
            inverse_d <= quotient;
            job       <= JOB_NONE;
          end
          JOB_E: begin
            if (gain_auto)
              rega_used <= rega_measured > 46'd65535 ? 16'hffff : 16'(rega_measured);
            job <= JOB_NONE;
          end
          default: ;
        endcase

      if (!gain_auto)
        rega_used <= rega_written;

      if (ref_gap) begin
        // the reference has stopped: codes hold, and work resumes once ckr runs steadily again
        gap_seen <= 1'b1;
        if (state == TRK)
          returning <= 1'b1;
      end else if (restart || (fcw_changed && (state != TRK || fcw_far))) begin
        enter_pvt();
      end else if (gap_seen && state != TRK && state != FAIL) begin
        gap_seen <= 1'b0;
        if (state == PVT || state == WAIT)
          enter_pvt();
        else
          enter_acq(1'b1);
      end else begin
        gap_seen <= 1'b0;
        case (state)
          WAIT:
            if (config_valid)
              enter_pvt();

          PVT:
            if (window_done) begin
              logic [4:0] result;
              result = pvt;
              if ((20'(window_sum_now) <<< 8) >= keep_bound)
                result[trial] = 1'b0;
              if (trial == 3'd0) begin
                pvt <= result;
                enter_acq(1'b1);
              end else begin
                pvt           <= result | (5'd1 << (trial - 3'd1));
                trial         <= trial - 3'd1;
                window_length <= (trial <= 3'd2) ? 4'd8 : 4'd4;
                window_start  <= 1'b1;
              end
            end

          ACQ: begin
            acq_timer <= acq_timer + 8'd1;
            if (acq_timer == 8'(ACQ_TIMEOUT - 1))
              state <= FAIL;
            else if (!phase_mode) begin
              // frequency loop on raw counts, about four acq codes a count over 8 cycles
              if (window_done) begin
                if (count_close) begin
                  phase_mode      <= 1'b1;
                  acq_base        <= acq;
                  acq_reference   <= acq;
                  realign_request <= 1'b1;
                  stable          <= '0;
                  saturated       <= '0;
                end else begin
                  logic signed [19:0] delta;
                  logic signed [19:0] moved;
                  delta = (count_error + 20'sd32) >>> 6;
                  if (delta > 20'sd16) delta = 20'sd16;
                  if (delta < -20'sd16) delta = -20'sd16;
                  moved = 20'(acq) + delta;
                  if (moved > 20'sd31 && acq == 5'd31)
                    move_band(1'b1);
                  else if (moved < 20'sd0 && acq == 5'd0)
                    move_band(1'b0);
                  else
                    acq <= (moved > 20'sd31) ? 5'd31 : (moved < 20'sd0) ? 5'd0 : 5'(moved);
                  window_start <= 1'b1;
                end
              end
            end else if (!realign_request) begin
              acq <= acq_next;
              if (acq_over || acq_under) begin
                saturated <= saturated + 3'd1;
                if (saturated == 3'd3)
                  move_band(acq_over);
              end else
                saturated <= '0;

              // settling monitor: acq within one code of its reference for SETTLE_CYCLES cycles
              if (acq_over || acq_under) begin
                acq_reference <= acq_next;
                stable        <= '0;
              end else if (6'(acq_next) > 6'(acq_reference) + 6'd1 || 6'(acq_next) + 6'd1 < 6'(acq_reference)) begin
                acq_reference <= acq_next;
                stable        <= '0;
              end else if (stable == 4'(SETTLE_CYCLES - 1)) begin
                acq_settled <= acq_next;
                if (!trimmed)
                  enter_trim(acq_next);
                else if (gain_auto)
                  enter_gain(acq_next);
                else
                  enter_trk(acq_next, 32'sd32 <<< 24);
              end else
                stable <= stable + 4'd1;
            end
          end

          TRIM: begin
            if (!realign_request)
              acq <= acq_next;
            trim_cycle <= trim_cycle + 6'd1;
            if (trim_pass == 2'd1) begin
              // one candidate code a cycle against the nominal steps
              if (candidate_take) begin
                best       <= candidate;
                best_found <= 1'b1;
                best_error <= candidate_error;
              end
              candidate <= candidate + 4'd1;
              if (candidate == 4'd15) begin
                if (!best_found && !candidate_take)
                  state <= FAIL;
                else begin
                  trim       <= candidate_take ? candidate : best;
                  trim_pass  <= 2'd2;
                  trim_cycle <= '0;
                  high_count <= '0;
                  low_count  <= '0;
                  high_sum   <= '0;
                  low_sum    <= '0;
                end
              end
            end else if (trim_cycle >= 6'(TRIM_DROP) && !trim_full) begin
              if (half_valid && half_high && high_count != 4'(TRIM_SAMPLES)) begin
                high_sum   <= high_sum + 8'(half_period);
                high_count <= high_count + 4'd1;
              end
              if (half_valid && !half_high && low_count != 4'(TRIM_SAMPLES)) begin
                low_sum   <= low_sum + 8'(half_period);
                low_count <= low_count + 4'd1;
              end
              if (trim_cycle == 6'(TRIM_LIMIT))
                state <= FAIL;
            end else if (trim_full) begin
              if (trim_in_range || !trim_auto) begin
                // t_v at the held frequency, about 0.6 % from the swept one
                logic [13:0] swept, held;
                swept = {trim_sum, 4'd0};
                held  = sweep_up ? swept + 14'((23'(swept) * 23'd393) >> 16)
                                 : swept - 14'((23'(swept) * 23'd393) >> 16);
                tv_held      <= held;
                divide_by    <= 16'(held) * 16'd4;
                divide_start <= 1'b1;
                job          <= JOB_TV;
                held_valid   <= 1'b0;
                trimmed      <= 1'b1;
                acq          <= acq_settled;
                if (gain_auto)
                  enter_gain(acq_settled);
                else
                  enter_trk(acq_settled, 32'sd32 <<< 24);
              end else if (trim_pass == 2'd0) begin
                trim_pass       <= 2'd1;
                candidate       <= '0;
                best_found      <= 1'b0;
                best_error      <= '1;
                candidate_scale <= 32'(step_ps(trim)) * 32'(trim_product);
              end else
                state <= FAIL;
            end
          end

          GAIN: begin
            gain_cycle <= gain_cycle + 5'd1;
            if (gain_cycle >= 5'd2 && gain_cycle < 5'(GAIN_SAMPLES + 2))
              weighted <= weighted_now;
            if (segment != 2'd3 && gain_cycle == 5'(GAIN_SAMPLES + 1)) begin
              gain_cycle <= '0;
              weighted   <= '0;
              segment    <= segment + 2'd1;
              case (segment)
                2'd0: begin
                  weight_48 <= weighted_now;
                  trk_fixed <= 6'd16;
                end
                2'd1: begin
                  weight_16 <= weighted_now;
                  if (25'(weighted_now) - 25'(weight_48) < 25'(D_LOW)
                      || 25'(weighted_now) - 25'(weight_48) > 25'(D_HIGH))
                    state <= FAIL;
                  else begin
                    divide_by    <= 16'(25'(weighted_now) - 25'(weight_48));
                    divide_start <= 1'b1;
                    job          <= JOB_D;
                    acq_step_up  <= acq_settled != 5'd31;
                    acq          <= (acq_settled != 5'd31) ? acq_settled + 5'd1 : acq_settled - 5'd1;
                  end
                end
                default: begin
                  gain_e  <= acq_step_up ? 25'(weight_16) - 25'(weighted_now)
                                         : 25'(weighted_now) - 25'(weight_16);
                  segment <= 2'd3;
                end
              endcase
            end
            if (segment == 2'd3 && job == JOB_NONE && !divide_start) begin
              // gains and presets from the fit
              regt_used <= regt_measured;
              ratio     <= ratio_measured;
              if (gain_e > 25'sd0 && gain_e < 25'sd65536) begin
                divide_by    <= 16'(gain_e);
                divide_start <= 1'b1;
                job          <= JOB_E;
              end
              enter_trk(acq_settled, preset_integral);
            end
          end

          TRK: begin
            if (filter_load) begin
              // the preset is being loaded
            end else if (returning) begin
              // the count check after a stop: realign and resume, or acquire again
              if (gap_seen) begin
                window_length <= 4'd8;
                window_start  <= 1'b1;
              end else if (window_done) begin
                if (count_close) begin
                  returning       <= 1'b0;
                  realign_request <= 1'b1;
                  window_start    <= 1'b1;
                end else
                  enter_acq(1'b1);
              end
            end else if (window_done && !count_close) begin
              enter_acq(1'b1);
            end else if (trk_stuck == 2'd3 && (filter_trk == 6'd0 || filter_trk == 6'd63)) begin
              enter_acq(1'b1);
            end else begin
              if (window_done)
                window_start <= 1'b1;
              trk_stuck <= (filter_trk == 6'd0 || filter_trk == 6'd63) ? trk_stuck + 2'd1 : 2'd0;

              // re-centring: acq one code towards the middle, trk and the integral by the ratio
              if (recentre_up)
                acq <= acq + 5'd1;
              else if (recentre_down)
                acq <= acq - 5'd1;
              else if (filter_trk > 6'd55 || filter_trk < 6'd8)
                move_band(filter_trk > 6'd55);
            end
          end

          default: ;
        endcase
      end
    end

  // the filter runs in TRK, and a re-centring shifts it in the same cycle as acq
  assign recentre_up   = filter_trk > 6'd55 && acq != 5'd31;
  assign recentre_down = filter_trk < 6'd8 && acq != 5'd0;

  always_comb begin
    filter_run   = state == TRK && !returning && !ref_gap;
    filter_shift = '0;
    if (filter_run && recentre_up)
      filter_shift = 13'(ratio);
    else if (filter_run && recentre_down)
      filter_shift = -13'(ratio);
  end

  // a new target frequency needs a new t_v, so the search always leads to TRIM
  task automatic enter_pvt();
    state         <= PVT;
    trimmed       <= 1'b0;
    held_valid    <= 1'b0;
    pvt           <= 5'b10000;
    acq           <= 5'd16;
    trk_fixed     <= 6'd32;
    trial         <= 3'd4;
    window_length <= 4'd4;
    window_start  <= 1'b1;
    returning     <= 1'b0;
    gap_seen      <= 1'b0;
  endtask

  task automatic enter_acq(input logic fresh);
    state         <= ACQ;
    phase_mode    <= 1'b0;
    trk_fixed     <= 6'd32;
    window_length <= 4'd8;
    window_start  <= 1'b1;
    returning     <= 1'b0;
    gap_seen      <= 1'b0;
    if (fresh)
      acq_timer <= '0;
  endtask

  // a band move restarts the frequency loop in the next band, or fails at the end of the bank
  task automatic move_band(input logic up);
    if ((up && pvt == 5'd31) || (!up && pvt == 5'd0)) begin
      state     <= FAIL;
      trk_fixed <= trk;
    end
    else begin
      pvt <= up ? pvt + 5'd1 : pvt - 5'd1;
      acq <= 5'd16;
      enter_acq(state == TRK);
    end
  endtask

  task automatic enter_trim(input logic [4:0] settled);
    state      <= TRIM;
    sweep_up   <= settled < 5'd16;
    trim_pass  <= 2'd0;
    trim_cycle <= '0;
    high_count <= '0;
    low_count  <= '0;
    high_sum   <= '0;
    low_sum    <= '0;
    if (!trim_auto)
      trim <= trim_written;
  endtask

  task automatic enter_gain(input logic [4:0] settled);
    state           <= GAIN;
    acq             <= settled;
    trk_fixed       <= 6'd48;
    segment         <= '0;
    gain_cycle      <= '0;
    weighted        <= '0;
    realign_request <= 1'b1;
  endtask

  task automatic enter_trk(input logic [4:0] settled, input logic signed [31:0] integral);
    state           <= TRK;
    acq             <= settled;
    filter_integral <= integral;
    filter_load     <= 1'b1;
    trk_fixed       <= 6'((integral + (32'sd1 <<< 23)) >>> 24);
    realign_request <= 1'b1;
    returning       <= 1'b0;
    trk_stuck       <= '0;
    window_length   <= 4'd8;
    window_start    <= 1'b1;
    if (!gain_auto)
      regt_used <= regt_written;
  endtask

endmodule
