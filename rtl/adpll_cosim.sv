`timescale 1ns/1fs

// The Icarus shim of d_cosim carries at most 32 bits a port, so the 36 inputs come in two
// vectors. The d_cosim instance lists its nodes most significant bit first, in the order below.
module adpll_cosim (
  input  logic [5:0]  count_in,   // ref_b, ckr, ckv8, vpa_q[2:0]
  input  logic [29:0] tdc_in,     // tdc_q[29:0]
  output logic [24:0] codes_out   // pvt, acq, trk, dco_en, cs, va, gate, post_sel, div_rst
);

  logic        rst_n;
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

  wire ref_b = count_in[5];
  wire ckr   = count_in[4];
  wire ckv8  = count_in[3];

  adpll_core dut (
    .rst_n, .ckr, .ckv8,
    .vpa_q (count_in[2:0]),
    .tdc_q (tdc_in),
    .fcw, .regt, .pvt, .acq, .trk, .div_rst
  );

  // the DCO is held off until the first reference edge, as RESET does on the chip, because a ring
  // that powers up enabled can settle in its common-mode state
  logic started = 1'b0;

  always @(posedge ref_b)
    started <= 1'b1;

  assign codes_out = {pvt, acq, trk, dco_en & started, cs, va, gate, post_sel, div_rst};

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

  // codes and filter state loaded at reset release; the paths follow adpll_core
  logic [4:0] pvt_preset;
  logic [4:0] acq_preset;
  logic       realign_preset;

  task automatic load_core();
    dut.pvt                = pvt_preset;
    dut.acq                = acq_preset;
    dut.u_filter.integral  = $rtoi(value_of("trk") * 2.0 ** dut.u_filter.INTEGRAL_FRACTION + 0.5);
    dut.u_filter.trk       = 6'($rtoi(value_of("trk") + 0.5));
    dut.u_period.average   = 9'($rtoi(value_of("tv_steps") * 16.0 + 0.5));
    dut.u_period.valid     = 1'b1;
    dut.u_detector.realign = realign_preset;
  endtask

  // trace of every ckr after release
  int  trace;
  int  cycle;
  int  fcw_cycle;
  logic [11:0] fcw_final;

  initial begin
    rst_n    = 1'b0;
    cycle    = 0;
    read_preset();
    fcw       = 12'(code_of("fcw_start", 256.0, 4095));
    fcw_final = 12'(code_of("fcw_final", 256.0, 4095));
    fcw_cycle = code_of("fcw_cycle", 1.0, 1 << 30);
    regt      = 16'(code_of("regt", 64.0, 65535));
    dco_en    = 1'(code_of("dco_en", 1.0, 1));
    cs        = 2'(code_of("cs", 1.0, 3));
    va        = 2'(code_of("va", 1.0, 3));
    gate      = 1'(code_of("gate", 1.0, 1));
    post_sel  = 2'(code_of("post_sel", 1.0, 3));
    pvt_preset     = 5'(code_of("pvt", 1.0, 31));
    acq_preset     = 5'(code_of("acq", 1.0, 31));
    realign_preset = 1'(code_of("realign", 1.0, 1));

    trace = $fopen("cosim_trace.txt", "w");
    if (trace == 0)
      $fatal(1, "cannot write cosim_trace.txt");
    $fdisplay(trace, "# ckr time_ns r_v delta_t_r t_v phe trk fcw");
    $fflush(trace);

    // released on a falling edge of ckr, an input: an event timed by the wrapper itself can fall
    // inside an analog step that ngspice then rejects, and Icarus cannot step back
    do @(negedge ckr); while ($realtime < value_of("release_ns") * 1.0);
    rst_n = 1'b1;
    load_core();
    if (fcw_cycle <= 1)
      fcw = fcw_final;
  end

  // taken at the rising edge of ckr, written at its falling edge once the registers have settled
  realtime     rise;
  logic [11:0] used;

  always @(posedge ckr)
    if (rst_n) begin
      rise = $realtime;
      used = fcw;
      cycle++;
    end

  always @(negedge ckr)
    if (rst_n && cycle > 0) begin
      if (cycle + 1 >= fcw_cycle)
        fcw = fcw_final;
      $fdisplay(trace, "%0d %.6f %0d %0d %.4f %.6f %0d %.8f",
                cycle, rise, dut.count,
                dut.edge_valid ? int'(dut.edge_position) : -1,
                dut.u_period.average / 16.0,
                dut.phase_error / 256.0,
                trk, used / 256.0);
      $fflush(trace);
    end

endmodule
