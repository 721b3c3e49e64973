`timescale 1ns/1ps

module adpll_core_tb;

  localparam real REFERENCE_PERIOD = 20.0;
  localparam real STEP = 0.112;
  localparam real WINDOW = 3.6;
  localparam real GAIN = 0.0002;
  localparam int  LOCKED_CODE = 24;
  localparam real CENTRE = 0.596875 - GAIN * LOCKED_CODE;
  localparam int  BEFORE = 200;
  localparam int  AFTER = 1500;
  localparam int  TAIL = 500;

  logic        rst_n = 1'b1;
  logic        ckr = 1'b0;
  logic        ckv = 1'b1;
  logic        ckv8;
  logic [2:0]  fast = '0;
  logic [2:0]  vpa_q = '0;
  logic [29:0] tdc_q = '0;
  logic [11:0] fcw = 12'd3056;
  logic [15:0] regt = 16'd16000;
  logic [4:0]  pvt;
  logic [4:0]  acq;
  logic [5:0]  trk;
  logic        div_rst;

  real theta_last = 0.0;
  real edge_time = 0.3;
  real frequency;
  real reference = 0.0;
  real error[BEFORE + AFTER + 8];
  real measured[BEFORE + AFTER + 8];
  int  code[BEFORE + AFTER + 8];
  int  realigned = -1;
  `include "check.svh"

  adpll_core dut (.rst_n, .ckr, .ckv8, .vpa_q, .tdc_q, .fcw, .regt, .pvt, .acq, .trk, .div_rst);

  // dco: frequency follows trk at each transition, phase in periods with rising edges at whole numbers
  initial begin
    forever begin
      frequency = CENTRE + GAIN * ($isunknown(trk) ? LOCKED_CODE : int'(trk));
      #(edge_time + 0.5 / frequency - $realtime);
      edge_time  = edge_time + 0.5 / frequency;
      theta_last = theta_last + 0.5;
      ckv = ~ckv;
    end
  end

  always @(posedge ckv)
    if (div_rst) fast <= '0;
    else         fast <= fast + 3'd1;

  assign #0.25 ckv8 = fast[2];

  function automatic real fraction(input real value);
    return value - $floor(value);
  endfunction

  // window, SAFF sample, cks on the next falling edge of ckv and ckr one period later
  task automatic reference_cycle(input int window);
    real         start;
    real         theta;
    logic [29:0] taps;
    logic        level;
    start = window * REFERENCE_PERIOD;
    #(start + WINDOW - $realtime);
    theta = theta_last + (start + WINDOW - edge_time) * frequency;
    for (int k = 0; k < 30; k++) begin
      level   = fraction(theta - (k + 1) * STEP * frequency) < 0.5;
      taps[k] = (k % 2 == 0) ? ~level : level;
    end
    #0.3 tdc_q = taps;
    #0.5;
    @(negedge ckv) vpa_q = fast;
    @(negedge ckv);
    #0.2 ckr = 1'b1;
    reference = reference + fcw / 256.0;
    error[window] = reference - theta;
    #1;
    if (realigned < 0 && window > 0 && dut.u_detector.realign === 1'b0)
      realigned = window - 1;
    if (window > 0) begin
      measured[window - 1] = real'(dut.u_detector.phase_error) / 256.0;
      code[window - 1]     = int'(trk);
    end
    #(start + 12.0 - $realtime) ckr = 1'b0;
  endtask

  initial begin
    int  settled;
    real step_periods;
    real deviation;
    real worst;
    real mean;
    real mean_true;
    real mean_code;
    real peak;
    real stage[4];
    real integral;
    real target;
    int  expected;
    int  matched;
    int  far;

    // reset, then the codes and the period average locked at fcw 12 - 1/16
    #1 rst_n = 1'b0;
    #25.7 rst_n = 1'b1;
    dut.u_filter.integral = 32'(LOCKED_CODE) <<< 24;
    dut.u_filter.trk      = 6'(LOCKED_CODE);
    dut.u_period.average  = 9'd239;
    dut.u_period.valid    = 1'b1;

    for (int window = 2; window < BEFORE; window++)
      reference_cycle(window);
    fcw = 12'd3072;
    for (int window = BEFORE; window < BEFORE + AFTER; window++)
      reference_cycle(window);

    step_periods = STEP * 0.6;
    check($sformatf("realigned on the first window (window %0d)", realigned), realigned == 2);

    // the detector tracks the true phase error within one step plus the half-step offset
    worst = 0.0;
    for (int w = realigned + 1; w < BEFORE + AFTER - 1; w++) begin
      deviation = measured[w] - (error[w] - error[realigned]) - 0.5 * step_periods;
      if (deviation < 0) deviation = -deviation;
      if (deviation > worst) worst = deviation;
    end
    check($sformatf("detector against true phase, worst %0.3f steps", worst / step_periods),
          worst < 1.2 * step_periods);

    // trk against a real-valued filter fed with the same errors, one reference cycle after its window
    stage = '{0.0, 0.0, 0.0, 0.0};
    integral = LOCKED_CODE;
    matched = 0;
    far = 0;
    for (int w = realigned + 1; w < BEFORE + AFTER - 1; w++) begin
      target = measured[w];
      foreach (stage[i]) begin
        stage[i] += 0.75 * (target - stage[i]);
        target = stage[i];
      end
      integral += 250.0 / 1024.0 * stage[3];
      integral = integral < 0.0 ? 0.0 : integral > 63.0 ? 63.0 : integral;
      expected = $rtoi($floor(integral + 250.0 * 3.0 / 32.0 * stage[3] + 0.5));
      expected = expected < 0 ? 0 : expected > 63 ? 63 : expected;
      if (code[w] == expected) matched++;
      else if (code[w] - expected > 1 || expected - code[w] > 1) far++;
    end
    check($sformatf("trk follows the filter model in %0d of %0d cycles", matched, BEFORE + AFTER - 2 - realigned),
          far == 0 && matched >= 0.98 * (BEFORE + AFTER - 2 - realigned));

    worst = 0.0;
    for (int w = realigned; w < BEFORE; w++)
      if (measured[w] > worst || -measured[w] > worst) worst = measured[w] > 0 ? measured[w] : -measured[w];
    check($sformatf("locked before the step, worst %0.3f steps", worst / step_periods), worst <= step_periods);

    // a higher fcw leaves the dco behind, so the error must first go positive
    peak = 0.0;
    for (int w = BEFORE; w < BEFORE + 100; w++)
      if (measured[w] > peak) peak = measured[w];
    check($sformatf("peak error after the step %0.2f periods", peak), peak > step_periods && peak < 2.0);

    settled = BEFORE;
    for (int w = BEFORE; w < BEFORE + AFTER - 1; w++)
      if (measured[w] > step_periods || measured[w] < -step_periods) settled = w + 1;
    check($sformatf("within one step %0d cycles after the step", settled - BEFORE), settled - BEFORE <= 600);

    mean = 0.0;
    mean_true = 0.0;
    mean_code = 0.0;
    for (int w = BEFORE + AFTER - 1 - TAIL; w < BEFORE + AFTER - 1; w++) begin
      mean      += measured[w] / TAIL;
      mean_true += (error[w] - error[realigned]) / TAIL;
      mean_code += code[w] / real'(TAIL);
    end
    check($sformatf("standing error %0.3f steps", mean / step_periods),
          mean < 0.25 * step_periods && mean > -0.25 * step_periods);
    check($sformatf("true standing error %0.3f steps", mean_true / step_periods),
          mean_true < step_periods && mean_true > -step_periods);
    check($sformatf("mean trk %0.2f for 3.125 MHz more", mean_code),
          mean_code > LOCKED_CODE + 15.0 && mean_code < LOCKED_CODE + 16.5);

    $display("loop: settled %0d cycles after the fcw step, standing error %0.3f steps, mean trk %0.2f",
             settled - BEFORE, mean / step_periods, mean_code);
    $display("loop: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "loop bench failed");
    $finish;
  end

endmodule
