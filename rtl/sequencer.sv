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
  input  logic [3:0]         rho_shift,
  input  logic               smoothing_off,
  input  logic               restart,
  input  logic               ref_gap,

  // window of the last reference edge
  input  logic [7:0]         count,
  input  logic [4:0]         edge_tap,
  input  logic               edge_valid,
  input  logic [9:0]         average,
  input  logic               average_new,
  input  logic               average_valid,
  output logic               average_restart,

  output logic [4:0]         pvt,
  output logic [4:0]         acq,
  output logic [5:0]         trk,
  output logic [3:0]         trim,
  output logic [2:0]         state_code,
  output logic               cal_fail,
  output logic               tracking,
  output logic               fcw_step,
  output logic signed [15:0] phase_error,
  output logic [15:0]        one_step,
  output logic [15:0]        three_steps,
  output logic [15:0]        four_steps,
  output logic [15:0]        rega_used,
  output logic [15:0]        regt_used,
  output logic [9:0]         far_bound,
  output logic               calibrated
);

  typedef enum logic [2:0] {
    WAIT = 3'd1, PVT = 3'd2, ACQ = 3'd3, TRIM = 3'd4, GAIN = 3'd5, TRK = 3'd6, FAIL = 3'd7
  } state_t;

  localparam int SETTLE_CYCLES = 8;
  localparam int ACQ_TIMEOUT   = 128;
  localparam int TRIM_DROP     = 4;
  localparam int TRIM_LIMIT    = 40;
  localparam int GAIN_SAMPLES  = 10;

  localparam logic [15:0] REGA_NOMINAL = 16'd2048;
  localparam logic [15:0] REGT_NOMINAL = 16'd4800;
  // trk codes per acq code until GAIN measures it, Q6.6
  localparam logic [11:0] RATIO_NOMINAL = 12'd455;

  // The ten-sample fit weighs sample i by 2i - 13 (i = 2 to 11), so a ramp of s LSB a cycle gives
  // W = 165 s. regT = 32 codes over the slope change D = W16 - W48, in Q12.4: 32 * 165 * 256 * 16 / D.
  // D is accepted from a quarter of the least schematic K_TRK (51 kHz) to four times the largest
  // (240 kHz), 12.75 to 960 kHz a code, so regT stays inside Q12.4.
  localparam logic [15:0] D_LOW  = 16'd345;
  localparam logic [15:0] D_HIGH = 16'd25952;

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

  // distance of a fraction of 1/256 from the nearest whole number
  function automatic logic [7:0] whole_distance(input logic [7:0] fraction);
    return fraction[7] ? 8'(9'd256 - 9'(fraction)) : fraction;
  endfunction

  state_t state;

  // measurement inputs
  logic [7:0]  count_prev;
  logic [7:0]  advance;
  logic        realign_request;
  logic        realigning;
  logic        realign_ready;
  logic signed [16:0] phase_error_fast;
  logic [12:0] increment, increment_less;
  logic        reciprocal_valid;

  // count windows of 4 or 8 cycles, two cycles skipped after a code change
  logic        window_start;
  logic        long_window;
  logic [3:0]  window_cycle;
  logic [11:0] window_sum;
  logic [11:0] window_sum_now;
  logic        window_done;
  logic signed [19:0] count_error;
  logic        count_close;

  // pvt search
  logic [2:0]  trial;
  logic [11:0] half_band;
  logic [14:0] keep_bound;

  // acquisition
  logic        phase_mode;
  logic [4:0]  acq_base;
  logic [4:0]  acq_reference;
  logic [3:0]  stable;
  logic [2:0]  saturated;
  logic [7:0]  acq_timer;
  logic signed [10:0] acq_error;
  logic signed [27:0] acq_product;
  logic signed [16:0] acq_offset;
  logic signed [17:0] acq_want;
  logic [4:0]  acq_next;
  logic        acq_over, acq_under;
  logic        acq_over_q, acq_under_q, acq_fresh;

  // trim
  logic [4:0]  acq_settled;
  logic [7:0]  acq_sum;
  logic [4:0]  acq_held;
  logic        sweep_up;
  logic [1:0]  sweep_multiple;
  logic [1:0]  trim_pass;
  logic [5:0]  trim_cycle;
  logic [9:0]  trim_sum;
  logic        trim_full, block_ready;
  logic [9:0]  sum_low;
  logic [15:0] sum_high_fine;
  logic        bounds_ready;
  logic        trim_in_range;
  logic [15:0] swept_share;
  logic [22:0] held_scale;
  logic [22:0] tau_numerator;
  logic [7:0]  tau;
  logic        tau_ready;
  logic [3:0]  candidate;
  logic [3:0]  best;
  logic        best_found;
  logic [15:0] best_error;
  logic [15:0] candidate_error;
  logic [3:0]  candidate_pick;
  logic [15:0] limit_low, limit_high, limit_target;
  logic        candidate_take;
  logic [13:0] tv_swept;
  logic [13:0] reciprocal_held;
  // The period in use by the phase detector, 2^16 over t_v in steps: the running one until
  // calibration holds one. A trimmed line has t_v of 8 steps or more, so it fits 14 bits.
  logic [13:0] reciprocal;
  logic        held_valid;
  logic        trimmed;

  // gain
  logic [1:0]  segment;
  logic [4:0]  gain_cycle;
  logic        gain_take, gain_close;
  logic signed [19:0] sum_first, sum_first_now;
  logic signed [23:0] sum_second, sum_second_now;
  logic signed [25:0] weight_16, weight_48;
  logic        gain_weigh, gain_done, regt_ready;
  logic [15:0] slope_d;
  logic signed [25:0] gain_e;
  logic        acq_step_up;
  logic        preset_ready;
  logic signed [31:0] preset_integral;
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
  logic [11:0] fcw_prev;
  logic        fcw_changed, fcw_moved;
  logic        fcw_far, fcw_moved_far;
  logic        far_valid;
  logic [9:0]  half_bound;
  logic [6:0]  step_limit;
  logic        step_valid;
  logic [3:0]  rho_last;
  logic [17:0] step_scale;

  // jobs on the shared divider, in order of priority
  typedef enum logic [3:0] {
    JOB_NONE, JOB_SUM_HIGH, JOB_SUM_LOW, JOB_SWEPT, JOB_TAU, JOB_HELD, JOB_PRESET,
    JOB_REGT, JOB_BOUND, JOB_STEP, JOB_RATIO, JOB_REGA, JOB_PERIOD
  } job_t;
  localparam int JOBS = 13;

  job_t        job, job_next;
  logic [JOBS-1:0] pending;
  logic        divide_start;
  logic [15:0] divide_by;
  logic [15:0] divide_remainder;
  logic [17:0] divide_bits;
  logic [3:0]  divide_rounds;
  logic [17:0] quotient;
  logic        divide_done;
  logic [15:0] preset_magnitude;
  logic        preset_negative;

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
    end else if (window_cycle < 4'd2) begin
      window_cycle <= window_cycle + 4'd1;
    end else if (window_cycle != 4'd15) begin
      window_cycle <= window_cycle + 4'd1;
      window_sum   <= window_sum_now;
    end

  assign window_sum_now = window_sum + 12'(advance);
  // a window that a restart has just replaced ends nothing
  assign window_done    = !window_start && window_cycle == (long_window ? 4'd9 : 4'd5);
  assign count_error    = (long_window ? 20'(fcw) <<< 3 : 20'(fcw) <<< 2) - (20'(window_sum_now) <<< 8);
  // within 2 counts of the target
  assign count_close    = count_error >= -20'sd512 && count_error <= 20'sd512;

  // phase error against the reference accumulator
  assign increment  = (state != TRIM) ? 13'(fcw)
                    : sweep_up ? 13'(fcw) + 13'({sweep_multiple, 4'd0})
                               : 13'(fcw) - 13'({sweep_multiple, 4'd0});
  assign increment_less = increment - 13'd1;
  // a realignment waits for a valid period
  assign realign_ready = reciprocal_valid;

  // |phe| thresholds of one, three and four tdc steps in phe lsb: the held reciprocal is a step in
  // 1/65536 of a period, so its top bits are the thresholds to within one part in 256
  assign one_step    = 16'(reciprocal_held >> 8);
  assign three_steps = 16'((16'(reciprocal_held) + (16'(reciprocal_held) << 1)) >> 8);
  assign four_steps  = 16'(reciprocal_held >> 6);

  phase_detector u_detector (
    .rst_n, .ckr, .increment, .realign (realign_request & realign_ready), .count, .edge_tap, .edge_valid,
    .reciprocal, .phase_error_fast, .phase_error, .realigning
  );

  // acq as a type-I loop on the registered phase error, or held
  // beyond 4 periods every accepted regA already drives acq to an end
  assign acq_error   = (phase_error > 16'sd1023) ? 11'sd1023 : (phase_error < -16'sd1024) ? -11'sd1024
                                                               : 11'(phase_error);
  assign acq_product = $signed({1'b0, rega_used}) * acq_error;
  assign acq_offset  = 17'((acq_product + 28'sd32768) >>> 16);
  assign acq_want    = 18'(acq_base) + 18'(acq_offset);
  assign acq_over    = acq_want > 18'sd31;
  assign acq_under   = acq_want < 18'sd0;
  assign acq_next    = acq_over ? 5'd31 : acq_under ? 5'd0 : 5'(acq_want);

  // Pvt keeps a trial bit while the dco runs below the target plus 1.86 %, which puts the target
  // within the chosen band's acq range for band steps of 2.4 to 7 % and acq spans of 2.9 to 9.7 %,
  // the schematic's corners.
  assign half_band  = 12'(fcw >> 6) + 12'(fcw >> 9) + 12'(fcw >> 10);
  assign keep_bound = long_window ? 15'(fcw + half_band) <<< 3 : 15'(fcw + half_band) <<< 2;

  // tau in 100 to 125 ps: 20 ns / (increment * t_v) in range, the sum being 16 t_v
  assign trim_sum      = average;
  // a block that ends as a restart is issued belongs to the old trim or sweep
  assign trim_full     = average_new && !average_restart || block_ready;
  assign trim_in_range = trim_sum >= sum_low && trim_sum <= 10'(sum_high_fine >> 6);

  // A candidate trim code keeps the measured tau scaled by its step over the present one. Two
  // codes are weighed a cycle, an even one and the odd one after it.
  assign limit_low       = 16'(step_ps(trim)) * 16'd100;
  assign limit_high      = 16'(step_ps(trim)) * 16'd125;
  assign limit_target    = 16'(step_ps(trim)) * 16'd112;

  always_comb begin
    logic [15:0] even_value, odd_value, even_error, odd_error;
    logic        even_in, odd_in;
    even_value = 16'(tau) * 16'(step_ps(candidate));
    odd_value  = 16'(tau) * 16'(step_ps(candidate | 4'd1));
    even_error = (even_value > limit_target) ? even_value - limit_target : limit_target - even_value;
    odd_error  = (odd_value > limit_target) ? odd_value - limit_target : limit_target - odd_value;
    even_in    = even_value >= limit_low && even_value <= limit_high;
    odd_in     = odd_value >= limit_low && odd_value <= limit_high;
    if (odd_in && (!even_in || odd_error < even_error)) begin
      candidate_error = odd_error;
      candidate_pick  = candidate | 4'd1;
    end else begin
      candidate_error = even_error;
      candidate_pick  = candidate;
    end
    candidate_take = (even_in || odd_in) && (!best_found || candidate_error < best_error);
  end

  // gain fit: the weighted sum is 11 S1 - 2 S2 of two running sums, one cycle behind the samples
  assign sum_first_now  = sum_first + 20'(phase_error);
  assign sum_second_now = sum_second + 24'(sum_first_now);

  // fcw changes
  assign fcw_changed = config_valid && fcw != fcw_prev;
  always_comb begin
    logic [11:0] distance;
    distance = (fcw > fcw_prev) ? fcw - fcw_prev : fcw_prev - fcw;
    fcw_far  = !far_valid || !step_valid || distance > 12'(far_bound);
  end

  // the step that TRK follows: within half the trk range, within what the blank covers at this
  // filter, and within 55/256 so that the 8-cycle count check stays within 2 periods
  always_comb begin
    far_bound = half_bound;
    if (10'(step_limit) < far_bound)
      far_bound = 10'(step_limit);
    if (!far_valid || !step_valid)
      far_bound = '0;
  end

  // C(rho) in 1/256 of an fcw code times 256 t_v, from the linear model of the tracking loop over
  // every corner and 0.75 to 1.25 of the gain, with a margin of 1.25
  always_comb
    case (rho_shift)
      4'd10:   step_scale = 18'd226492;
      4'd11:   step_scale = 18'd47710;
      4'd12:   step_scale = 18'd24117;
      default: step_scale = 18'd13107;
    endcase

  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) fcw_prev <= 12'hc00;
    else if (config_valid) fcw_prev <= fcw;

  // an fcw change is acted on one cycle after it arrives, to keep the distance check off the paths
  // that change state; the reference accumulator takes the new word at once
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      fcw_moved     <= 1'b0;
      fcw_moved_far <= 1'b0;
    end else begin
      fcw_moved     <= fcw_changed;
      fcw_moved_far <= fcw_far;
    end

  assign fcw_step = fcw_moved && state == TRK && !fcw_moved_far && !ref_gap && !restart;

  // tracking filter
  tracking_filter u_filter (
    .rst_n, .ckr, .run (filter_run), .clear (realigning), .load (filter_load),
    .load_integral (filter_integral), .shift (filter_shift),
    .rho_shift, .smoothing (!smoothing_off),
    .phase_error (phase_error_fast), .regt (regt_used),
    .trk (filter_trk)
  );

  // the filter loads its preset on the first TRK edge, and trk_fixed holds the code until then
  assign trk      = (state == TRK && !filter_load) ? filter_trk : trk_fixed;
  assign tracking = state == TRK && !returning && !realign_request && !ref_gap && held_valid;

  // shared divider
  divider_unit u_divider (
    .ckr, .rst_n, .start (divide_start), .divisor (divide_by), .remainder_start (divide_remainder),
    .bits_start (divide_bits), .rounds (divide_rounds), .quotient, .done (divide_done)
  );

  // held divides the result of the swept job, so it waits for the cycle after that job ends
  always_comb begin
    job_next = JOB_NONE;
    for (int j = JOBS - 1; j > 0; j--)
      if (pending[j] && !(j == int'(JOB_HELD) && job == JOB_SWEPT)) job_next = job_t'(j);
  end

  assign held_scale    = sweep_up ? 23'h200000 - 23'(swept_share) : 23'h200000 + 23'(swept_share);
  assign tau_numerator = (23'(sum_high_fine) << 6) + (23'(sum_high_fine) << 5) + (23'(sum_high_fine) << 2);
  assign preset_negative  = weight_16 + weight_48 < 0;
  assign preset_magnitude = 16'(preset_negative ? -(weight_16 + weight_48) : weight_16 + weight_48);

  // operands of each job: remainder_start holds the numerator above the quotient bits
  always_comb begin
    divide_by        = 16'd1;
    divide_remainder = '0;
    divide_bits      = '0;
    divide_rounds    = '0;
    case (job_next)
      // 64 * 819200 / increment, 16 bits: the upper bound on the sum and, with it, tau
      JOB_SUM_HIGH: begin
        divide_by = 16'(increment); divide_remainder = 16'd800; divide_rounds = 4'd8;
      end
      // ceil(655360 / increment), 10 bits
      JOB_SUM_LOW: begin
        divide_by        = 16'(increment);
        divide_remainder = 16'd640 + 16'(increment_less >> 10);
        divide_bits      = 18'(increment_less[9:0]) << 8;
        divide_rounds    = 4'd5;
      end
      // 2^21 * offset / increment, 16 bits: the swept ratio's share of the held period
      JOB_SWEPT: begin
        divide_by = 16'(increment); divide_remainder = 16'({sweep_multiple, 9'd0}); divide_rounds = 4'd8;
      end
      // tau in ps as 100 * sum_high_fine / (64 * sum), 8 bits, 255 where it would not fit
      JOB_TAU: begin
        divide_by = {trim_sum, 6'd0}; divide_rounds = 4'd4;
        if (tau_numerator >> 8 < 23'({trim_sum, 6'd0})) begin
          divide_remainder = 16'(tau_numerator >> 8);
          divide_bits      = 18'(tau_numerator[7:0]) << 10;
        end else begin
          divide_remainder = {trim_sum, 6'd0} - 16'd1;
          divide_bits      = 18'h3fc00;
        end
      end
      // 2^25 / 256 t_v at fcw, as 2^21 fcw / increment over the swept sum, 14 bits
      JOB_HELD: begin
        divide_by = 16'(trim_sum); divide_remainder = 16'(held_scale >> 14);
        divide_bits = 18'(held_scale[13:0]) << 4; divide_rounds = 4'd7;
      end
      // 128 |W16 + W48| / D, 10 bits: the trk offset of the preset in 1/8 code
      JOB_PRESET: begin
        divide_by = slope_d; divide_remainder = preset_magnitude >> 3;
        divide_bits = 18'(preset_magnitude[2:0]) << 15; divide_rounds = 4'd5;
      end
      // regT = 21626880 / D in Q12.4, 16 bits
      JOB_REGT: begin
        divide_by = slope_d; divide_remainder = 16'd330; divide_rounds = 4'd8;
      end
      // largest fcw distance within half the trk range: 31.5 codes * 4096 / regT, 12 bits
      JOB_BOUND: begin
        divide_by = regt_used; divide_remainder = 16'd31; divide_bits = 18'h20000; divide_rounds = 4'd6;
      end
      // largest fcw step whose phase excursion the loss-of-lock blank covers: C(rho) / 256 t_v, 8 bits,
      // with t_v at the swept ratio, within 2 % of the held one
      JOB_STEP: begin
        divide_by = 16'(tv_swept); divide_remainder = 16'(step_scale >> 8);
        divide_bits = 18'(step_scale[7:0]) << 10; divide_rounds = 4'd4;
      end
      // trk codes per acq code, 32 E / D in Q6.6: 2048 E / D, 12 bits
      JOB_RATIO: begin
        divide_by = slope_d; divide_remainder = 16'(gain_e >>> 1);
        divide_bits = 18'(gain_e[0]) << 17; divide_rounds = 4'd6;
      end
      // regA = 0.2 / K_acq = 2162688 / E in Q8.8, 16 bits: a loop gain of 0.2, where the two cycles
      // of delay of the type-I loop, the phase error registered before the product, damp it well
      JOB_REGA: begin
        divide_by = 16'(gain_e); divide_remainder = 16'd33; divide_rounds = 4'd8;
      end
      // running reciprocal 2^20 / average, 14 bits for t_v of 8 steps or more
      JOB_PERIOD: begin
        divide_by = 16'(average); divide_remainder = 16'd64; divide_rounds = 4'd7;
      end
      default: ;
    endcase
  end

  assign divide_start = job_next != JOB_NONE && (job == JOB_NONE || divide_done);

  // re-centring shifts the filter in the same cycle as acq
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

  // sweep direction and offset of TRIM: at least 1/16 between the swept ratio and a whole number
  logic        sweep_up_next;
  logic [1:0]  sweep_multiple_next;
  always_comb begin
    logic [7:0] up_distance, down_distance;
    logic       prefer_up;
    up_distance   = whole_distance(fcw[7:0] + 8'd16);
    down_distance = whole_distance(fcw[7:0] - 8'd16);
    prefer_up     = up_distance > down_distance || (up_distance == down_distance && acq < 5'd16);
    // an acq within 5 codes of its end cannot follow 1/16 that way
    if (prefer_up ? acq <= 5'd26 : acq >= 5'd5) begin
      sweep_up_next       = prefer_up;
      sweep_multiple_next = 2'd1;
    end else begin
      sweep_up_next = !prefer_up;
      if (whole_distance(prefer_up ? fcw[7:0] - 8'd16 : fcw[7:0] + 8'd16) >= 8'd16)
        sweep_multiple_next = 2'd1;
      else if (whole_distance(prefer_up ? fcw[7:0] - 8'd32 : fcw[7:0] + 8'd32) >= 8'd16)
        sweep_multiple_next = 2'd2;
      else
        sweep_multiple_next = 2'd3;
    end
  end

  // sequence
  always_ff @(posedge ckr or negedge rst_n)
    if (!rst_n) begin
      state              <= WAIT;
      pvt                <= 5'd16;
      acq                <= 5'd16;
      trk_fixed          <= 6'd32;
      trim               <= 4'b1010;
      rega_used          <= REGA_NOMINAL;
      regt_used          <= REGT_NOMINAL;
      realign_request    <= 1'b0;
      window_start       <= 1'b0;
      long_window        <= 1'b0;
      trial              <= '0;
      phase_mode         <= 1'b0;
      acq_base           <= 5'd16;
      acq_reference      <= 5'd16;
      stable             <= '0;
      saturated          <= '0;
      acq_timer          <= '0;
      acq_over_q         <= 1'b0;
      acq_under_q        <= 1'b0;
      acq_fresh          <= 1'b0;
      acq_settled        <= 5'd16;
      acq_sum            <= '0;
      acq_held           <= 5'd16;
      sweep_up           <= 1'b0;
      sweep_multiple     <= 2'd1;
      trim_pass          <= '0;
      trim_cycle         <= '0;
      sum_low            <= '0;
      sum_high_fine      <= '0;
      bounds_ready       <= 1'b0;
      swept_share        <= '0;
      tau                <= '0;
      tau_ready          <= 1'b0;
      candidate          <= '0;
      best               <= '0;
      best_found         <= 1'b0;
      best_error         <= '1;
      tv_swept           <= '0;
      reciprocal_held    <= '0;

      held_valid         <= 1'b0;
      reciprocal         <= '0;
      reciprocal_valid   <= 1'b0;
      trimmed            <= 1'b0;
      segment            <= '0;
      gain_cycle         <= '0;
      gain_take          <= 1'b0;
      gain_close         <= 1'b0;
      sum_first          <= '0;
      sum_second         <= '0;
      block_ready        <= 1'b0;
      weight_16          <= '0;
      gain_weigh         <= 1'b0;
      gain_done          <= 1'b0;
      regt_ready         <= 1'b1;
      weight_48          <= '0;
      slope_d            <= 16'd4487;
      gain_e             <= '0;
      acq_step_up        <= 1'b1;
      preset_ready       <= 1'b0;
      preset_integral    <= 32'sd32 <<< 24;
      ratio              <= RATIO_NOMINAL;
      returning          <= 1'b0;
      gap_seen           <= 1'b0;
      trk_stuck          <= '0;
      filter_load        <= 1'b0;
      filter_integral    <= 32'sd32 <<< 24;
      half_bound         <= '0;
      far_valid          <= 1'b0;
      step_limit         <= '0;
      step_valid         <= 1'b0;
      rho_last           <= 4'd10;

      calibrated         <= 1'b0;
      average_restart    <= 1'b0;
      job                <= JOB_NONE;
      pending            <= '0;
    end else begin
      window_start    <= 1'b0;
      filter_load     <= 1'b0;
      average_restart <= 1'b0;

      // a started job leaves the queue; later lines may queue or drop jobs in the same cycle
      if (divide_start) begin
        job               <= job_next;
        pending[job_next] <= 1'b0;
      end else if (divide_done)
        job <= JOB_NONE;

      if (realigning)
        realign_request <= 1'b0;

      // divider results
      if (divide_done)
        case (job)
          JOB_SUM_HIGH:  sum_high_fine <= 16'(quotient);
          JOB_SUM_LOW: begin
            sum_low      <= 10'(quotient);
            bounds_ready <= 1'b1;
          end
          JOB_SWEPT:     swept_share <= 16'(quotient);
          JOB_TAU: begin
            tau       <= 8'(quotient);
            tau_ready <= 1'b1;
          end
          JOB_HELD: begin
            // |phe| * 256 t_v below 2^16 is within one step, above 2^18 beyond four
            reciprocal_held <= 14'((quotient + 18'd1) >> 1);

            step_valid      <= 1'b0;
            pending[JOB_STEP] <= 1'b1;

            held_valid      <= 1'b1;
            // GAIN's fits and TRK run on the held period: the running one can be several per cent
            // off after the frequency steps of ACQ, or at another trim
            if (state == TRK || state == GAIN)
              reciprocal <= 14'((quotient + 18'd1) >> 1);
            if (state == TRK)
              realign_request <= 1'b1;
          end
          JOB_PRESET: begin
            preset_integral <= preset_negative ? (32'sd32 <<< 24) - (32'(quotient) <<< 21)
                                               : (32'sd32 <<< 24) + (32'(quotient) <<< 21);
            preset_ready    <= 1'b1;
          end
          JOB_REGT: begin
            regt_used  <= 16'(quotient);
            regt_ready <= 1'b1;
            pending[JOB_BOUND] <= 1'b1;
          end
          JOB_BOUND: begin
            half_bound <= (quotient > 18'd1023) ? 10'd1023 : 10'(quotient);
            far_valid  <= 1'b1;
          end
          JOB_STEP: begin
            step_limit <= (quotient > 18'd55) ? 7'd55 : 7'(quotient);
            step_valid <= 1'b1;
          end
          JOB_RATIO:
            ratio <= (quotient < 18'd64) ? 12'd64 : (quotient > 18'd2047) ? 12'd2047 : 12'(quotient);
          JOB_REGA: begin
            rega_used  <= 16'(quotient);
            calibrated <= ~calibrated;
          end
          JOB_PERIOD: begin
            reciprocal       <= 14'(quotient);
            reciprocal_valid <= 1'b1;
          end
          default: ;
        endcase

      // a new filter setting changes the step that the blank covers
      rho_last <= rho_shift;
      if (rho_shift != rho_last && held_valid) begin
        step_valid        <= 1'b0;
        pending[JOB_STEP] <= 1'b1;
      end

      // a new block of half periods before calibration refreshes the running reciprocal
      if (average_new && average_valid && average >= 10'd128 && (state == PVT || state == ACQ))
        pending[JOB_PERIOD] <= 1'b1;

      if (ref_gap) begin
        // the reference has stopped: codes hold, and work resumes once ckr runs steadily again
        gap_seen <= 1'b1;
        if (state == TRK)
          returning <= 1'b1;
      end else if (restart || (fcw_moved && (state != TRK || fcw_moved_far))) begin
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
              if ((15'(window_sum_now) <<< 8) >= keep_bound)
                result[trial] = 1'b0;
              if (trial == 3'd0) begin
                pvt <= result;
                enter_acq(1'b1);
              end else begin
                pvt          <= result | (5'd1 << (trial - 3'd1));
                trial        <= trial - 3'd1;
                long_window  <= trial <= 3'd2;
                window_start <= 1'b1;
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
                  acq_fresh       <= 1'b0;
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
              acq         <= acq_next;
              acq_over_q  <= acq_over;
              acq_under_q <= acq_under;
              acq_fresh   <= 1'b1;

              // The monitor and the saturation count look at the code set a cycle earlier, to keep
              // the regA product out of the paths that change state.
              if (acq_fresh) begin
                if (acq_over_q || acq_under_q) begin
                  saturated <= saturated + 3'd1;
                  if (saturated == 3'd3)
                    move_band(acq_over_q);
                end else
                  saturated <= '0;

                // settling monitor: acq within one code of its reference for SETTLE_CYCLES cycles
                if (acq_over_q || acq_under_q) begin
                  acq_reference <= acq;
                  stable        <= '0;
                end else if (6'(acq) > 6'(acq_reference) + 6'd1 || 6'(acq) + 6'd1 < 6'(acq_reference)) begin
                  acq_reference <= acq;
                  stable        <= '0;
                end else if (stable == 4'(SETTLE_CYCLES - 1)) begin
                  acq_settled <= acq;
                  if (!trimmed)
                    enter_trim();
                  else if (gain_auto)
                    enter_gain(acq);
                  else
                    enter_trk(acq, 32'sd32 <<< 24);
                end else
                  stable <= stable + 4'd1;
              end
            end
          end

          TRIM: begin
            // The second measurement runs at a new trim, against which the running period can be
            // off by the ratio of the steps, and the acquisition loop would ring on it. acq is held
            // there at its mean over the last 4 candidate cycles, where it followed the sweep.
            if (trim_pass == 2'd2)
              acq <= acq_held;
            else if (!realign_request)
              acq <= acq_next;
            if (trim_pass == 2'd1 && tau_ready && candidate[3])
              acq_sum <= acq_sum + 8'(acq);
            if (trim_pass == 2'd1 && tau_ready && candidate == 4'd14)
              acq_held <= 5'((acq_sum + 8'(acq) + 8'd2) >> 2);
            trim_cycle <= trim_cycle + 6'd1;
            // the block of half periods starts once acq follows the sweep, or the new trim is in the line
            if (trim_cycle == (trim_pass == 2'd2 ? 6'd1 : 6'(TRIM_DROP - 1))) begin
              average_restart <= 1'b1;
              block_ready     <= 1'b0;
            end else if (average_new && !average_restart)
              block_ready <= 1'b1;
            if (trim_pass == 2'd1) begin
              // two candidate codes a cycle against the nominal steps, once tau is known
              if (tau_ready) begin
                if (candidate_take) begin
                  best       <= candidate_pick;
                  best_found <= 1'b1;
                  best_error <= candidate_error;
                end
                candidate <= candidate + 4'd2;
                if (candidate == 4'd14) begin
                  if (!best_found && !candidate_take)
                    state <= FAIL;
                  else begin
                    trim       <= candidate_take ? candidate_pick : best;
                    trim_pass  <= 2'd2;
                    trim_cycle <= '0;
                  end
                end
              end
            end else if (trim_cycle >= 6'(TRIM_DROP) && trim_full && bounds_ready) begin
              if (trim_in_range || !trim_auto) begin
                tv_swept        <= {trim_sum, 4'd0};
                // a period under about 8.3 steps cannot be a trimmed line
                if (10'(held_scale >> 14) >= trim_sum)
                  state <= FAIL;
                else
                  pending[JOB_HELD] <= 1'b1;
                held_valid      <= 1'b0;
                trimmed         <= 1'b1;
                acq             <= acq_settled;
                calibrated      <= ~calibrated;
                if (gain_auto)
                  enter_gain(acq_settled);
                else
                  enter_trk(acq_settled, 32'sd32 <<< 24);
              end else if (trim_pass == 2'd0) begin
                trim_pass  <= 2'd1;
                acq_sum    <= '0;
                candidate  <= '0;
                best_found <= 1'b0;
                best_error <= '1;
                tau_ready  <= 1'b0;
                pending[JOB_TAU] <= 1'b1;
              end else
                state <= FAIL;
            end else if (trim_cycle == 6'(TRIM_LIMIT))
              state <= FAIL;
          end

          GAIN: begin
            // the fits wait for the held period; trk has settled at 48 by then, so the first sample
            // is the first phase error measured on it
            gain_cycle <= held_valid ? gain_cycle + 5'd1 : (divide_done && job == JOB_HELD) ? 5'd2 : 5'd0;
            gain_take  <= gain_cycle >= 5'd2 && gain_cycle < 5'(GAIN_SAMPLES + 2);
            gain_close <= segment != 2'd3 && gain_cycle == 5'(GAIN_SAMPLES + 1);
            if (gain_take && !gain_close) begin
              sum_first  <= sum_first_now;
              sum_second <= sum_second_now;
            end
            if (segment != 2'd3 && gain_cycle == 5'(GAIN_SAMPLES + 1)) begin
              gain_cycle <= '0;
              segment    <= segment + 2'd1;
              case (segment)
                2'd0: trk_fixed <= 6'd16;
                2'd1: begin
                  acq_step_up <= acq_settled != 5'd31;
                  acq         <= (acq_settled != 5'd31) ? acq_settled + 5'd1 : acq_settled - 5'd1;
                end
                default: ;
              endcase
            end

            // The last sample of a segment arrives one cycle after its codes change, and the weighted
            // sum is formed and checked from the final sums a cycle later.
            if (gain_close) begin
              sum_first  <= sum_first_now;
              sum_second <= sum_second_now;
              gain_weigh <= 1'b1;
            end
            if (gain_weigh) begin
              logic signed [25:0] fitted, slope;
              fitted     = 26'(sum_first) * 26'sd11 - (26'(sum_second) <<< 1);
              slope      = fitted - weight_48;
              sum_first  <= '0;
              sum_second <= '0;
              gain_weigh <= 1'b0;
              case (segment)
                2'd1: weight_48 <= fitted;
                2'd2: begin
                  weight_16 <= fitted;
                  slope_d   <= 16'(slope);
                  if (slope < 26'(D_LOW) || slope > 26'(D_HIGH))
                    state <= FAIL;
                  else begin
                    preset_ready <= 1'b0;
                    regt_ready   <= 1'b0;
                    // an offset of 128 codes or more is out of range either way
                    if (fitted + weight_48 < 26'(slope) <<< 3 && fitted + weight_48 > -(26'(slope) <<< 3))
                      pending[JOB_PRESET] <= 1'b1;
                    pending[JOB_REGT] <= 1'b1;
                  end
                end
                default: begin
                  gain_e    <= acq_step_up ? weight_16 - fitted : fitted - weight_16;
                  gain_done <= 1'b1;
                end
              endcase
            end

            // TRK starts once the preset is known, and regT, which the product reads a cycle later
            if (gain_done && regt_ready && (preset_ready || !pending[JOB_PRESET] && job != JOB_PRESET)) begin
              gain_done <= 1'b0;
              if (gain_e > 26'sd0 && gain_e < 26'(slope_d))
                pending[JOB_RATIO] <= 1'b1;
              else
                ratio <= (gain_e > 26'sd0) ? 12'd2047 : 12'd64;
              if (gain_e >= 26'sd34 && gain_e < 26'sd65536)
                pending[JOB_REGA] <= 1'b1;
              else
                calibrated <= ~calibrated;
              enter_trk(acq_settled, preset_ready ? preset_integral
                                   : (weight_16 + weight_48 < 0) ? 32'sd0 : 32'sd63 <<< 24);
            end
          end

          TRK: begin
            if (filter_load) begin
              // the preset is being loaded
            end else if (returning) begin
              // the count check after a stop: realign and resume, or acquire again
              if (gap_seen) begin
                long_window  <= 1'b1;
                window_start <= 1'b1;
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

  // a new target frequency needs a new t_v, so the search always leads to TRIM
  task automatic enter_pvt();
    state        <= PVT;
    trimmed      <= 1'b0;
    held_valid   <= 1'b0;
    pvt          <= 5'b10000;
    acq          <= 5'd16;
    trk_fixed    <= 6'd32;
    trial        <= 3'd4;
    long_window  <= 1'b0;
    window_start <= 1'b1;
    returning    <= 1'b0;
    gap_seen     <= 1'b0;
    far_valid    <= 1'b0;
    pending       <= '0;
    job           <= JOB_NONE;
    step_valid    <= 1'b0;
  endtask

  task automatic enter_acq(input logic fresh);
    state        <= ACQ;
    phase_mode   <= 1'b0;
    trk_fixed    <= 6'd32;
    long_window  <= 1'b1;
    window_start <= 1'b1;
    returning    <= 1'b0;
    gap_seen     <= 1'b0;
    // A restart reaches the sequencer before the CTRL word that set gain_auto, so the gain is
    // chosen here: the written one, or the nominal one until a calibration has measured it.
    if (!gain_auto)
      rega_used <= rega_written;
    else if (!trimmed)
      rega_used <= REGA_NOMINAL;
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

  task automatic enter_trim();
    state          <= TRIM;
    sweep_up       <= sweep_up_next;
    sweep_multiple <= sweep_multiple_next;
    trim_pass      <= 2'd0;
    trim_cycle     <= '0;
    bounds_ready   <= 1'b0;
    pending[JOB_SUM_HIGH]  <= 1'b1;
    pending[JOB_SUM_LOW]   <= 1'b1;
    pending[JOB_SWEPT]    <= 1'b1;
    // a running period job is dropped, unless another job starts in its place this cycle
    pending[JOB_PERIOD]  <= 1'b0;
    if (job == JOB_PERIOD && !divide_start)
      job <= JOB_NONE;
    if (!trim_auto)
      trim <= trim_written;
  endtask

  task automatic enter_gain(input logic [4:0] settled);
    state           <= GAIN;
    acq             <= settled;
    trk_fixed       <= 6'd48;
    segment         <= '0;
    gain_cycle      <= '0;
    gain_take       <= 1'b0;
    gain_close      <= 1'b0;
    sum_first       <= '0;
    sum_second      <= '0;
    gain_weigh      <= 1'b0;
    gain_done       <= 1'b0;
    realign_request <= 1'b1;
  endtask

  task automatic enter_trk(input logic [4:0] settled, input logic signed [31:0] integral);
    state           <= TRK;
    if (held_valid)
      reciprocal <= reciprocal_held;
    acq             <= settled;
    filter_integral <= integral;
    filter_load     <= 1'b1;
    trk_fixed       <= 6'((integral + (32'sd1 <<< 23)) >>> 24);
    realign_request <= 1'b1;
    returning       <= 1'b0;
    trk_stuck       <= '0;
    long_window     <= 1'b1;
    window_start    <= 1'b1;
    if (!gain_auto) begin
      regt_used <= regt_written;
      far_valid <= 1'b0;
      pending[JOB_BOUND] <= 1'b1;
    end
  endtask

endmodule
