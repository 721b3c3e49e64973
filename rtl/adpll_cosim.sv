`timescale 1ns/1fs

// The Icarus shim of d_cosim carries at most 32 bits a port, so the 36 inputs come in two
// vectors. The d_cosim instance lists its nodes most significant bit first, in the order below.
module adpll_cosim (
  input  logic [5:0]  count_in,   // ref_b, ckr, ckv8, vpa_q[2:0]
  input  logic [29:0] tdc_in,     // tdc_q[29:0]
  output logic [24:0] codes_out   // pvt, acq, trk, dco_en, cs, va, gate, post_sel, div_rst
);

  logic [11:0] fcw;
  logic [15:0] regt;
  logic [4:0]  pvt;
  logic [4:0]  acq;
  logic [5:0]  trk;
  logic        div_rst;
  logic        dco_en;
  logic [1:0]  cs;
  logic [1:0]  va;
  logic        gate;
  logic [1:0]  post_sel;
  logic        lock;
  logic [15:0] reg_rdata;

  wire ref_b = count_in[5];
  wire ckr   = count_in[4];
  wire ckv8  = count_in[3];

  // the register port stays idle: the run starts from the presets below
  adpll_ctrl dut (
    .rst_n (1'b1), .ref_b, .ckr, .ckv8,
    .vpa_q (count_in[2:0]),
    .tdc_q (tdc_in),
    .reg_addr (3'd0), .reg_wdata (16'd0), .reg_we (1'b0), .reg_rdata,
    .pvt, .acq, .trk, .dco_en, .cs, .va, .gate, .post_sel, .div_rst, .lock
  );

  // until the release the DCO and the line see the preset codes, which calibration would have set
  // long before TRK: the first windows decide the realignment, and the plate of a PVT unit takes
  // tens of ns to settle once its switch opens
  logic       released = 1'b0;
  logic [3:0] trim_preset;
  logic [4:0] pvt_preset;
  logic [4:0] acq_preset;
  logic [5:0] trk_preset;

  assign codes_out = {released ? {pvt, acq, trk} : {pvt_preset, acq_preset, trk_preset}, dco_en,
                      released ? {cs, va} : trim_preset, gate, post_sel, div_rst};

  // preset file
  localparam int KEYS = 15;

  function automatic string name_of(input int index);
    case (index)
      0:  return "release_ns";
      1:  return "pvt";
      2:  return "acq";
      3:  return "trk";
      4:  return "tv_steps";
      5:  return "fcw_start";
      6:  return "fcw_final";
      7:  return "fcw_cycle";
      8:  return "regt";
      9:  return "dco_en";
      10: return "cs";
      11: return "va";
      12: return "gate";
      13: return "post_sel";
      14: return "realign";
      default: return "";
    endcase
  endfunction

  real preset [KEYS];

  function automatic int key_index(input string name);
    for (int i = 0; i < KEYS; i++)
      if (name_of(i) == name) return i;
    return -1;
  endfunction

  function automatic real value_of(input string name);
    return preset[key_index(name)];
  endfunction

  // a code must be a whole number within its field
  function automatic int code_of(input string name, input real scale, input int limit);
    real scaled;
    int  code;
    scaled = value_of(name) * scale;
    code   = int'(scaled);
    if (scaled != real'(code) || code < 0 || code > limit)
      $fatal(1, "cosim_preset.txt: %s = %g is not a code of 0 to %0d steps of %g",
             name, value_of(name), limit, 1.0 / scale);
    return code;
  endfunction

  task automatic read_preset();
    int    file, fields;
    string line, key, rest;
    real   value;
    bit    seen [KEYS];
    int    index, number;

    file = $fopen("cosim_preset.txt", "r");
    if (file == 0)
      $fatal(1, "cosim_preset.txt is missing from the working folder");
    number = 0;
    while ($fgets(line, file)) begin
      number++;
      key = "";
      rest = "";
      fields = $sscanf(line, "%s %f %s", key, value, rest);
      if (fields <= 0 || key.len() == 0 || key.substr(0, 0) == "#")
        continue;
      if (fields != 2)
        $fatal(1, "cosim_preset.txt line %0d is not 'name value': %s", number, line);
      index = key_index(key);
      if (index < 0)
        $fatal(1, "cosim_preset.txt line %0d: unknown name %s", number, key);
      if (seen[index])
        $fatal(1, "cosim_preset.txt line %0d: %s given twice", number, key);
      seen[index] = 1'b1;
      preset[index] = value;
    end
    $fclose(file);
    for (int i = 0; i < KEYS; i++)
      if (!seen[i])
        $fatal(1, "cosim_preset.txt gives no %s", name_of(i));
    if (value_of("release_ns") <= 0.0)
      $fatal(1, "cosim_preset.txt: release_ns must be positive");
    if (value_of("trk") < 0.0 || value_of("trk") > 63.0)
      $fatal(1, "cosim_preset.txt: trk %g is outside 0 to 63", value_of("trk"));
    if (value_of("tv_steps") < 1.0 || value_of("tv_steps") > 31.0)
      $fatal(1, "cosim_preset.txt: tv_steps %g is outside 1 to 31", value_of("tv_steps"));
  endtask

  // The run starts in TRK: the wrapper holds the ckr and ckv8 domains in reset, starts the dco at
  // the first reference edge as RESET and START would, and at release loads the state that
  // calibration would have left. The paths follow adpll_ctrl.
  logic       realign_preset;
  logic       dco_en_preset;
  logic [54:0] fields;

  // the held resets start high and fall 1 ps later, since a reset that is low from time zero gives
  // no falling edge to the asynchronous resets
  logic domains_run = 1'b1;
  // the ref_b domain is reset once, at 1 ps, and then runs; the register fields are loaded at release
  logic ref_run = 1'b1;

  task automatic hold_domains();
    force dut.ref_rst_n   = ref_run;
    force dut.ckr_release = domains_run;
    force dut.ckr_rst_n  = domains_run;
    force dut.lock_rst_n = domains_run;
    force dut.ckv8_rst_n = domains_run;
    force dut.gap_n      = domains_run;
  endtask

  task automatic load_state();
    real tv256;
    int  tv_code;
    tv256   = value_of("tv_steps") * 256.0;
    tv_code = $rtoi(tv256 + 0.5);
    fields = {fcw, 16'd2048, regt, 4'd10, 1'b0, trim_preset, 1'b0, 1'b0};

    dut.u_registers.fcw       = fcw;
    dut.u_registers.regt      = regt;
    dut.u_registers.trim      = trim_preset;
    dut.u_registers.trim_auto = 1'b0;
    dut.u_registers.gain_auto = 1'b0;
    dut.u_fields.held         = fields;
    dut.u_fields.ckr_fields   = fields;
    dut.u_fields.ckr_valid    = 1'b1;

    dut.u_sequencer.state           = dut.u_sequencer.TRK;
    dut.u_sequencer.pvt             = pvt_preset;
    dut.u_sequencer.acq             = acq_preset;
    dut.u_sequencer.acq_settled     = acq_preset;
    dut.u_sequencer.trim            = trim_preset;
    dut.u_sequencer.trimmed         = 1'b1;
    dut.u_sequencer.tv_swept        = 14'(tv_code);
    dut.u_sequencer.reciprocal_held = 14'(((2 ** 25) / tv_code + 1) / 2);
    dut.u_sequencer.reciprocal      = 14'(((2 ** 25) / tv_code + 1) / 2);
    dut.u_sequencer.reciprocal_valid = 1'b1;
    dut.u_sequencer.held_valid      = 1'b1;
    dut.u_sequencer.regt_used       = regt;
    dut.u_sequencer.half_bound      = 10'((regt == 0 || 129024 / regt > 1023) ? 1023 : 129024 / regt);
    dut.u_sequencer.far_valid       = 1'b1;
    dut.u_sequencer.step_limit      = 7'((226492 / tv_code > 55) ? 55 : 226492 / tv_code);
    dut.u_sequencer.step_valid      = 1'b1;
    dut.u_sequencer.fcw_prev        = fcw;
    dut.u_sequencer.realign_request = realign_preset;
    dut.u_sequencer.long_window     = 1'b1;
    dut.u_sequencer.window_start    = 1'b1;
    dut.u_sequencer.u_filter.integral = $rtoi(value_of("trk") * 2.0 ** 24 + 0.5);
    dut.u_sequencer.u_filter.trk      = trk_preset;
  endtask

  // the fcw step reaches the ckr-domain copy on a known cycle, as a register write would a few
  // cycles after it was made
  task automatic step_fcw(input logic [11:0] word);
    fcw = word;
    dut.u_registers.fcw = word;
    dut.u_fields.held[54:43] = word;
    dut.u_fields.ckr_fields[54:43] = word;
  endtask

  // trace of every ckr after release
  int  trace;
  int  cycle;
  int  fcw_cycle;
  logic [11:0] fcw_final;

  initial begin
    cycle = 0;
    force dut.dco_on = 1'b0;
    hold_domains();
    #0.001;
    domains_run = 1'b0;
    ref_run     = 1'b0;
    #0.001 ref_run = 1'b1;
    read_preset();
    fcw       = 12'(code_of("fcw_start", 256.0, 4095));
    fcw_final = 12'(code_of("fcw_final", 256.0, 4095));
    fcw_cycle = code_of("fcw_cycle", 1.0, 1 << 30);
    regt      = 16'(code_of("regt", 16.0, 65535));
    dco_en_preset  = 1'(code_of("dco_en", 1.0, 1));
    trim_preset    = {2'(code_of("cs", 1.0, 3)), 2'(code_of("va", 1.0, 3))};
    pvt_preset     = 5'(code_of("pvt", 1.0, 31));
    acq_preset     = 5'(code_of("acq", 1.0, 31));
    trk_preset     = 6'($rtoi(value_of("trk") + 0.5));
    realign_preset = 1'(code_of("realign", 1.0, 1));
    if (code_of("gate", 1.0, 1) != 1 || code_of("post_sel", 1.0, 3) != 0)
      $fatal(1, "cosim_preset.txt: the run is made with gate 1 and post_sel 0, the register reset values");

    trace = $fopen("cosim_trace.txt", "w");
    if (trace == 0)
      $fatal(1, "cannot write cosim_trace.txt");
    $fdisplay(trace, "# ckr time_ns r_v delta_t_r t_v phe trk fcw");
    $fflush(trace);

    // a ring that powers up enabled can settle in its common-mode state, so it starts on the
    // first reference edge
    @(posedge ref_b);
    force dut.dco_on = dco_en_preset;

    // released on a falling edge of ckr, an input: an event timed by the wrapper itself can fall
    // inside an analog step that ngspice then rejects, and Icarus cannot step back
    do @(negedge ckr); while ($realtime < value_of("release_ns") * 1.0);
    load_state();
    domains_run = 1'b1;
    released = 1'b1;
    if (fcw_cycle <= 1)
      step_fcw(fcw_final);

    // the synchronisers have released their own resets by now
    repeat (2) @(posedge ckr);
    #0.1;
    release dut.ref_rst_n;
    release dut.ckr_rst_n;
    release dut.lock_rst_n;
    release dut.ckv8_rst_n;
    release dut.gap_n;
  end

  // taken at the rising edge of ckr, written at its falling edge once the registers have settled
  realtime     rise;
  logic [11:0] used;

  always @(posedge ckr)
    if (released) begin
      rise = $realtime;
      used = fcw;
      cycle++;
    end

  always @(negedge ckr)
    if (released && cycle > 0) begin
      if (cycle + 1 >= fcw_cycle && fcw != fcw_final)
        step_fcw(fcw_final);
      $fdisplay(trace, "%0d %.6f %0d %0d %.4f %.6f %0d %.8f",
                cycle, rise, dut.count,
                dut.edge_valid ? int'(dut.edge_tap) + 1 : -1,
                (2.0 ** 16 / dut.u_sequencer.reciprocal_held),
                dut.u_sequencer.phase_error / 256.0,
                trk, used / 256.0);
      $fflush(trace);
    end

endmodule
