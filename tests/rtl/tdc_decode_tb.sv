`timescale 1ns/1ps

module tdc_decode_tb;

  logic [29:0] tdc_q;
  logic [4:0]  edge_position;
  logic        edge_valid;
  logic [4:0]  half_period;
  logic        half_high;
  logic        half_valid;

  `include "check.svh"
  int highs = 0;
  int lows = 0;
  int no_half = 0;

  tdc_decode dut (.tdc_q, .edge_position, .edge_valid, .half_period, .half_high, .half_valid);

  function automatic real fraction(input real value);
    return value - $floor(value);
  endfunction

  // line model: tap k holds ckv (k + 1) steps before the freeze, inverted k + 1 times
  function automatic logic [29:0] line_pattern(input real dco_period, input real step, input real since_rise);
    logic [29:0] taps;
    logic        level;
    for (int k = 0; k < 30; k++) begin
      level   = fraction((since_rise - (k + 1) * step) / dco_period) < 0.5;
      taps[k] = (k % 2 == 0) ? ~level : level;
    end
    return taps;
  endfunction

  // an edge e ps before the freeze lies between taps floor(e / step) - 1 and floor(e / step)
  function automatic int visible(input real distance, input real step);
    int position;
    if (distance < 0.0) return -1;
    position = $rtoi($floor(distance / step));
    return (position >= 1 && position <= 29) ? position : -1;
  endfunction

  task automatic sweep(input real dco_period, input real step, input int phases);
    int   rising[4];
    int   falling[4];
    int   rising_count;
    int   falling_count;
    int   position;
    int   expected_half;
    logic expected_high;
    real  since_rise;
    for (int phase = 0; phase < phases; phase++) begin
      since_rise = (phase + 0.37) * dco_period / phases;
      rising_count  = 0;
      falling_count = 0;
      for (int m = 0; m < 4; m++) begin
        position = visible(since_rise + m * dco_period, step);
        if (position > 0) rising[rising_count++] = position;
        position = visible(since_rise - 0.5 * dco_period + m * dco_period, step);
        if (position > 0) falling[falling_count++] = position;
      end

      tdc_q = line_pattern(dco_period, step, since_rise);
      #1;

      check($sformatf("edge T=%0.1f tau=%0.1f phase %0d", dco_period, step, phase),
            edge_valid && rising_count > 0 && edge_position == rising[0]);
      // the two newest edges: a newer falling edge closes a high time
      expected_half = -1;
      expected_high = 1'b0;
      if (rising_count > 0 && falling_count > 0) begin
        expected_high = falling[0] < rising[0];
        expected_half = expected_high ? rising[0] - falling[0] : falling[0] - rising[0];
        if (expected_high) highs++;
        else lows++;
      end else
        no_half++;
      if (expected_half < 0)
        check($sformatf("no half period T=%0.1f tau=%0.1f phase %0d", dco_period, step, phase), !half_valid);
      else
        check($sformatf("half period T=%0.1f tau=%0.1f phase %0d got %0d %0b want %0d %0b",
                        dco_period, step, phase, half_period, half_high, expected_half, expected_high),
              half_valid && half_period == 5'(expected_half) && half_high == expected_high);
    end
  endtask

  initial begin
    // at fcw 9 with the untrimmed fast-corner step the line spans 1.06 periods, yet every window
    // holds an edge of each kind, with high and low times alike
    sweep(2222.222, 78.6, 64);
    check($sformatf("fcw 9, 78.6 ps: high %0d, low %0d, none %0d", highs, lows, no_half),
          highs > 16 && lows > 16 && no_half == 0);

    sweep(2222.222, 112.0, 64);
    sweep(2222.222, 100.0, 64);
    sweep(2222.222, 125.0, 64);
    sweep(1666.667, 112.0, 64);
    sweep(1666.667, 100.0, 64);
    sweep(1666.667, 125.0, 64);
    sweep(1587.302, 100.0, 64);
    sweep(2341.920, 125.0, 64);

    // a still line has no edge and must not read as zero
    tdc_q = 30'h2aaaaaaa;
    #1 check("line all high", !edge_valid && !half_valid);
    tdc_q = 30'h15555555;
    #1 check("line all low", !edge_valid && !half_valid);
    tdc_q = 30'h0aaaaaaa;
    #1 check("line high but the oldest tap", edge_valid && edge_position == 5'd29 && !half_valid);

    $display("decode: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "decode bench failed");
    $finish;
  end

endmodule
