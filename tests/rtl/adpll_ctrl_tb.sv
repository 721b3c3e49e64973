`timescale 1ns/1ps

module adpll_ctrl_tb;

  localparam real REFERENCE_PERIOD = 20.0;
  localparam real STEP = 0.114;
  localparam real WINDOW = 3.7;
  localparam real SAMPLE = 4.75;
  // typical-corner dco: band ratio, acq and trk gains per code, from the dco bench at tt
  localparam real BOTTOM = 0.305;
  localparam real BAND = 1.045;
  localparam real ACQ_GAIN = 0.00197;
  localparam real TRK_GAIN = 0.000277;

  logic        rst_n = 1'b0;
  logic        ref_b = 1'b0;
  logic        ckr = 1'b0;
  logic        ckv = 1'b0;
  logic        ckv8;
  logic [2:0]  fast = '0;
  logic [2:0]  vpa_q = '0;
  logic [29:0] tdc_q = '0;
  logic [2:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic        reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic [4:0]  pvt, acq;
  logic [5:0]  trk;
  logic        dco_en, gate, div_rst, lock;
  logic [1:0]  cs, va, post_sel;

  real theta_last = 0.0;
  real edge_time = 0.0;
  real frequency = 0.0;
  real reference = 0.0;
  real error[$];
  int  lock_high[$];
  int  window = 0;
  bit  stopped = 1'b0;
  `include "check.svh"

  adpll_ctrl dut (.*);

  // dco: phase in periods, rising edges at whole numbers, frequency taken at each transition
  initial begin
    real bands;
    forever begin
      if (dco_en !== 1'b1 || ^{pvt, acq, trk} === 1'bx) begin
        frequency = 0.0;
        ckv       = 1'b0;
        #0.1;
        edge_time  = $realtime;
        theta_last = 0.0;
      end else begin
        bands = 1.0;
        for (int b = 0; b < pvt; b++)
          bands = bands * BAND;
        frequency = BOTTOM * bands * (1.0 + ACQ_GAIN * (real'(acq) - 16.0) + TRK_GAIN * (real'(trk) - 32.0));
        #(edge_time + 0.5 / frequency - $realtime);
        edge_time  = edge_time + 0.5 / frequency;
        theta_last = theta_last + 0.5;
        ckv        = ~ckv;
      end
    end
  end

  always @(posedge ckv or posedge div_rst)
    if (div_rst) fast <= '0;
    else         fast <= fast + 3'd1;

  assign #0.25 ckv8 = fast[2];

  function automatic real fraction(input real value);
    return value - $floor(value);
  endfunction

  // window, SAFF sample, cks on the next falling edge of ckv and ckr one period later
  task automatic reference_cycle();
    real         start;
    real         theta;
    logic [29:0] taps;
    logic        level;
    start = window * REFERENCE_PERIOD;
    if (stopped) begin
      #(start + REFERENCE_PERIOD - $realtime);
      reference = reference + dut.u_sequencer.fcw / 256.0;
      error.push_back(0.0);
      lock_high.push_back(lock);
      window++;
      return;
    end
    #(start - $realtime) ref_b = 1'b1;
    #(WINDOW);
    theta = theta_last + ($realtime - edge_time) * frequency;
    for (int k = 0; k < 30; k++) begin
      level   = fraction(theta - (k + 1) * STEP * frequency) < 0.5;
      taps[k] = (k % 2 == 0) ? ~level : level;
    end
    #0.3 tdc_q = taps;
    reference = reference + dut.u_sequencer.fcw / 256.0;
    error.push_back(reference - theta);
    lock_high.push_back(lock);
    if (frequency > 0.0) begin
      #(start + SAMPLE - $realtime);
      @(negedge ckv) vpa_q = fast;
      @(negedge ckv) #0.2 ckr = 1'b1;
    end
    #(start + 10.0 - $realtime) ref_b = 1'b0;
    #(2.0) ckr = 1'b0;
    window++;
  endtask

  task automatic run(input int cycles);
    repeat (cycles) reference_cycle();
  endtask

  task automatic write(input logic [2:0] address, input logic [15:0] data);
    @(negedge ref_b);
    reg_addr = address;
    reg_wdata = data;
    reg_we = 1'b1;
    @(negedge ref_b);
    reg_we = 1'b0;
  endtask

  function automatic real truncated(input real value, input int bits);
    return $floor(value * 2.0 ** bits) / 2.0 ** bits;
  endfunction

  // last stage as the regT product takes it, in 2^-10 period and saturated from 8 periods on
  function automatic real taken(input real last);
    if (last >= 8.0) return 16383.0 / 1024.0;
    if (last < -8.0) return -16.0;
    return truncated(last, 10);
  endfunction

  // cycle from which the true phase error stays within one step of its final value
  function automatic int locked_from(input int first, input int last);
    real final_error = 0.0;
    real step_periods = STEP * frequency;
    int  from = first;
    for (int w = last - 20; w < last; w++)
      final_error += error[w] / 20.0;
    for (int w = first; w < last; w++)
      if (error[w] - final_error > step_periods || final_error - error[w] > step_periods)
        from = w + 1;
    return from;
  endfunction

  // phase error and trk as registered at each ckr, for the filter comparison
  real measured[$];
  int  code[$];
  real first_stage[4];
  real first_integral;
  real first_residue;
  bit  recording = 1'b0;

  always @(posedge ckr)
    if (recording) begin
      #0.1;
      measured.push_back(real'(dut.u_sequencer.phase_error) / 256.0);
      code.push_back(int'(trk));
      if (measured.size() == 1) begin
        first_stage[0] = real'(dut.u_sequencer.u_filter.y1) / 2.0 ** 20;
        first_stage[1] = real'(dut.u_sequencer.u_filter.y2) / 2.0 ** 20;
        first_stage[2] = real'(dut.u_sequencer.u_filter.y3) / 2.0 ** 20;
        first_stage[3] = real'(dut.u_sequencer.u_filter.y4) / 2.0 ** 20;
        first_integral = real'(dut.u_sequencer.u_filter.integral) / 2.0 ** 24;
        first_residue = real'(dut.u_sequencer.u_filter.residue) / 2.0 ** 24;
      end
    end

  // cycles outside TRK from the stop on
  int left_trk = 0;

  always @(posedge ckr)
    if (stopped || (window > 1090 && window < 1300))
      if (dut.u_sequencer.state != 3'd6) left_trk++;

  task automatic read(input logic [2:0] address, output logic [15:0] data);
    reg_addr = address;
    #1 data = reg_rdata;
  endtask

  function automatic int first_low(input int first, input int last);
    for (int w = first; w < last; w++)
      if (!lock_high[w]) return w;
    return last;
  endfunction

  initial begin
    int          from, state, written, fell, returned, matched, far, expected;
    real         integral, regt, target, mean, product, total, residue;
    real         stage[4];
    logic [15:0] status;
    fork
      #30 rst_n = 1'b1;
      run(320);
    join

    // cold start at fcw 12
    from = locked_from(2, 320);
    state = dut.state_shown;
    $display("cold start: locked from cycle %0d, pvt %0d acq %0d trk %0d, regt %0.1f, state %0d",
             from, pvt, acq, trk, dut.regt_used / 16.0, state);
    check($sformatf("cold start locks within 5 us (cycle %0d)", from), from <= 251);
    check($sformatf("dco at 600 MHz (%0.3f)", frequency * 1e3), frequency > 0.5994 && frequency < 0.6006);
    check("lock asserted", lock === 1'b1);
    check("tracking", state == 6);

    // an fcw step inside the trk range keeps lock and sets no lol
    written = window;
    regt = real'(dut.u_sequencer.regt_used) / 16.0;
    #0.5 recording = 1'b1;
    fork
      write(3'd1, 16'hbfc);
      run(450);
    join
    recording = 1'b0;

    // trk against a real-valued filter fed with the same errors, from the state after the first.
    // Each stage holds its exact sum truncated to 2^-20 period, and the next stage takes the exact
    // sum. The code and the integral step read the last stage of the cycle before.
    foreach (stage[i]) stage[i] = first_stage[i];
    integral = first_integral;
    residue = first_residue;
    matched = 0;
    far = 0;
    for (int w = 1; w < measured.size(); w++) begin
      product = regt * taken(stage[3]);
      // the fraction below a code carries to the next cycle
      total = integral + 3.0 / 32.0 * product + residue;
      expected = $rtoi($floor(total));
      residue = total - $floor(total);
      if (expected < 0 || expected > 63) residue = 0.5;
      expected = expected < 0 ? 0 : expected > 63 ? 63 : expected;
      integral += truncated(product / 1024.0, 24);
      integral = integral < 0.0 ? 0.0 : integral > 63.0 ? 63.0 : integral;

      target = measured[w];
      foreach (stage[i]) begin
        target = stage[i] + 0.75 * (target - stage[i]);
        stage[i] = truncated(target, 20);
      end

      if (code[w] == expected) matched++;
      else begin
        $display("filter model: cycle %0d trk %0d model %0d (%0.4f)", w, code[w], expected, total);
        if (code[w] - expected > 1 || expected - code[w] > 1) far++;
      end
    end
    $display("filter model: %0d of %0d cycles match, %0d more than a code off", matched,
             measured.size() - 1, far);
    check($sformatf("trk follows the filter model in %0d of %0d cycles", matched, measured.size() - 1),
          far == 0 && matched >= 0.98 * (measured.size() - 1));

    // the standing error returns to zero after the step, so the integral path has not vanished
    mean = 0.0;
    for (int w = measured.size() - 100; w < measured.size(); w++)
      mean += measured[w] * (2.0 ** 16 / dut.u_sequencer.reciprocal_held) / 256.0 / 100.0;
    check($sformatf("standing error %0.3f steps after the step", mean), mean < 0.25 && mean > -0.25);
    read(3'd6, status);
    from = locked_from(written, window);
    $display("small step: lock low at %0d, status %h, settled from %0d", first_low(written, window), status, from);
    check("lock held through a small fcw step", first_low(written, window) == window);
    check("no lol after a small fcw step", status[1] == 1'b0);
    check($sformatf("dco at 599.2 MHz (%0.3f)", frequency * 1e3), frequency > 0.5986 && frequency < 0.5998);

    // a large step clears lock at once and relocks
    written = window;
    fork
      write(3'd1, 16'ha80);
      run(320);
    join
    fell = first_low(written, window);
    from = locked_from(written, window);
    $display("large step: lock low at %0d (written %0d), locked from %0d", fell, written, from);
    check("lock falls within two cycles of a large fcw step", fell <= written + 3);
    check($sformatf("relock within 5 us (%0d cycles)", from - written), from - written <= 250);
    check($sformatf("dco at 525 MHz (%0.3f)", frequency * 1e3), frequency > 0.5245 && frequency < 0.5255);
    check("lock asserted after the large step", lock === 1'b1);

    // the reference stops for 2 us
    stopped = 1'b1;
    written = window;
    run(100);
    stopped = 1'b0;
    fell = first_low(written, window);
    returned = window;
    run(100);
    read(3'd6, status);
    for (from = returned; from < window && !lock_high[from]; from++);
    $display("reference stop: lock low at %0d (stopped %0d), back at %0d (returned %0d), status %h",
             fell, written, from, returned, status);
    check("lock falls within 1.2 us of the stop", fell <= written + 60);
    check("ref_lost set", status[3] == 1'b1);
    // lock comes back 16 cycles after a passed count check, and well before a new acquisition would end
    check("lock returns after the count check", from >= returned + 24 && from <= returned + 60);
    check("the loop stays in TRK through the stop", left_trk == 0);
    check($sformatf("dco at 525 MHz after the stop (%0.3f)", frequency * 1e3),
          frequency > 0.5245 && frequency < 0.5255);

    $display("adpll ctrl: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "adpll ctrl bench failed");
    $finish;
  end

  // trace
  always @(posedge ckr)
    if ($test$plusargs("trace"))
      $display("%0d %0t st %0d pvt %0d acq %0d trk %0d phe %0.3f lock %0b cs %0d va %0d",
               window, $realtime, dut.u_sequencer.state, pvt, acq, trk,
               dut.u_sequencer.phase_error / 256.0, lock, cs, va);

endmodule
