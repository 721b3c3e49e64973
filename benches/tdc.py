#!/usr/bin/env python3
"""TDC bench: trim codes, phase ramp of ckv against ref_b, gated and running current."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

STAGES = 30
T_REF = 20e-9
T_450 = 1 / 450e6
T_CKV = 1 / 600e6
TARGET_STEP = 112e-12
STEP_RANGE = (100e-12, 125e-12)
MID_CODE = (2, 2)
RAMP_CYCLES = 4
# the gating row holds at the typical corner only, and the ungated deck is the costliest a step
GATING_CORNERS = ("tt",)
TSTEP = "33p"

# steps of up to COARSE_STEP are taken outside the fine windows, where no measured edge moves
COARSE_STEP = 200e-12
STEP_WINDOW = Path(__file__).resolve().parent / "models" / "step_window.va"
EDGE_LEAD = 50e-12
# ramp cycles: from before ref_b rises until smp has risen and the flip-flops have settled
RAMP_FINE = (-0.3e-9, 8e-9)

TRIM_TAPS = 12

# steady decks: code settling time, and the room left for each pass over the estimated step
SETTLE = 0.4e-9
SPAN_FACTOR = 1.2

# window deck; the slowest window at the slow corner is about 10 ns
REPLICA_STAGES = 32
WINDOW_REF = 1e-9
WINDOW_STOP = 16e-9

# gate nets of the line's legs; p legs are off above OFF_P * vdd and n legs below OFF_N * vdd
OFF_P = 0.8
OFF_N = 0.2
BASE_LEGS = [("enb", "p"), ("enn", "n")]
CS_LEGS = {0: [("g0b", "p"), ("g0", "n")], 1: [("g1b", "p"), ("g1", "n")]}
SAMPLE_LEVEL = 0.2


def rising_edges(q):
    """Tap indices of every ckv rising edge in one flip-flop word q[0..29]."""
    bits = [int(b) for b in q]
    if len(bits) < 2 or any(b not in (0, 1) for b in bits):
        raise ValueError(f"not a flip-flop word: {q!r}")
    d = [b ^ (1 - k % 2) for k, b in enumerate(bits)]
    return [k for k in range(len(d) - 1) if d[k] == 1 and d[k + 1] == 0]


def decode_edge(q):
    """Tap index of the latest ckv rising edge, the first found scanning up from tap 0."""
    edges = rising_edges(q)
    if not edges:
        raise ValueError(f"no rising edge in {q!r}")
    return edges[0]


def ramp_step(delays, positions):
    """Least-squares slope of delay against decoded edge position, in seconds a step."""
    delays = np.asarray(delays, dtype=float)
    positions = np.asarray(positions, dtype=float)
    if delays.shape != positions.shape or delays.size < 3 or np.ptp(positions) == 0:
        raise ValueError("the ramp needs three or more cycles with distinct positions")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(positions))):
        raise ValueError("ramp data holds a missing value")
    slope = np.polyfit(positions, delays, 1)[0]
    if slope <= 0:
        raise ValueError("the decoded edge moves against the delay")
    return slope


def line_step(crossings):
    """Mean step from the crossing times of one edge at every tap (least squares)."""
    times = np.asarray(crossings, dtype=float)
    if times.size < 3 or not np.all(np.isfinite(times)):
        raise ValueError("crossing times missing")
    step = np.polyfit(np.arange(times.size), times, 1)[0]
    if step <= 0:
        raise ValueError("crossings do not advance along the line")
    return step


def _finite(**values):
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"{name} is missing")


def usable_steps(step, window, enter, stop, hold):
    """Taps of the frozen line that hold ckv from this window, in steps.

    The line input carries ckv from enter after en rises until hold after en falls, and the line
    moves until stop after en falls, when its last leg is off. Tap k then holds the input of
    (k + 1) steps before stop, so only taps reaching back no further than the entry and no later
    than the hold are fresh, and the line has STAGES of them at most."""
    _finite(step=step, window=window, enter=enter, stop=stop, hold=hold)
    if step <= 0 or window <= 0:
        raise ValueError("step and window must be positive")
    reach = (window + stop - enter) / step
    lost = max(0.0, (stop - hold) / step)
    return min(STAGES, reach) - lost


def span_steps(step, window, enter, stop, hold):
    """Fresh history beyond one 450 MHz period, in steps."""
    return usable_steps(step, window, enter, stop, hold) - T_450 / step


def window_margins(windows, steps):
    """Window less STAGES steps at every trim code, in steps of that code."""
    if not windows or set(windows) != set(steps):
        raise ValueError("windows and steps must cover the same trim codes")
    margins = {}
    for code, window in windows.items():
        _finite(window=window, step=steps[code])
        if steps[code] <= 0:
            raise ValueError(f"step of code {code} is not positive")
        margins[code] = window / steps[code] - STAGES
    return margins


def window_margin(windows, steps):
    """Least over the trim codes of the window less STAGES steps, and the code that sets it."""
    margins = window_margins(windows, steps)
    code = min(margins, key=margins.get)
    return margins[code], code


def latest(times):
    """Latest of a set of event times, such as the leg gate nets crossing their off level."""
    if not times:
        raise ValueError("no event was measured")
    _finite(**{f"event {k}": t for k, t in enumerate(times)})
    return max(times)


def least_margin(later, earlier):
    """Least difference later[k] - earlier[k] over matched events."""
    if len(later) != len(earlier) or not later:
        raise ValueError("events must pair up")
    _finite(**{f"event {k}": t for k, t in enumerate(list(later) + list(earlier))})
    return min(a - b for a, b in zip(later, earlier))


def leg_nets(cs):
    nets = list(BASE_LEGS)
    for bit in (0, 1):
        if (cs >> bit) & 1:
            nets += CS_LEGS[bit]
    return nets


def supplies():
    return "Vdd vdd 0 {vdd}\nVss vss 0 0\n.option method=trap klu\n"


def step_limiter(folder):
    """Compile the step window device into the run folder and return the path of its library."""
    target = Path(folder) / "step_window.osdi"
    result = subprocess.run(["openvaf", str(STEP_WINDOW), "-o", str(target)], capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise spicerun.SimulationError(f"openvaf failed on {STEP_WINDOW}:\n{result.stdout}{result.stderr}")
    return target


def fine_steps(windows, limiter):
    """Steps of at most TSTEP inside each (start, end) window and of at most COARSE_STEP between them,
    one step window device a window."""
    lines, last = [], 0.0
    for number, (start, end) in enumerate(windows):
        if not (np.isfinite(start) and np.isfinite(end)) or start <= last or end <= start:
            raise ValueError(f"fine windows must be finite, in order and apart: {windows!r}")
        lines.append(f"Nfine{number} 0 step_window start={start:.5e} stop={end:.5e}")
        last = end
    return "\n".join(lines + [f".model step_window step_window fine={TSTEP} coarse={COARSE_STEP:.3e}",
                               ".control", f"pre_osdi {limiter}", ".endc"])


def transient(stop):
    return f".tran {TSTEP} {stop:.5e} 0 {COARSE_STEP:.3e}"


def code_sources(cs=None, va=None):
    """Trim bits through kit buffers; without a code the sources start at 0 for alter."""
    levels = None if cs is None else {"cs1": cs >> 1, "cs0": cs & 1, "va1": va >> 1, "va0": va & 1}
    lines = []
    for net in ("cs1", "cs0", "va1", "va0"):
        value = "0" if levels is None or not levels[net] else "{vdd}"
        lines.append(f"V{net} p{net} 0 DC {value}")
        lines.append(f"X{net} {net} p{net} vdd vss sg13g2_buf_1")
    return "\n".join(lines)


def tdc_instance():
    qs = " ".join(f"q{k}" for k in range(STAGES - 1, -1, -1))
    lines = ["Vtdc vtdc 0 {vdd}",
             f"Xtdc ckv ref_b gate cs1 cs0 va1 va0 {qs} smp vtdc vss tdc",
             "Xsmp smp_load smp vdd vss sg13g2_inv_1"]
    lines += [f"Xq{k} q{k}_load q{k} vdd vss sg13g2_inv_1" for k in range(STAGES)]
    # the latches and both delay chains start from a known state
    sets = [f"v(q{k})=0 v(xtdc.xbank.qb{k})={{vdd}}" for k in range(STAGES)]
    sets += [f"v(xtdc.tap{k})={{vdd}}" if k % 2 == 0 else f"v(xtdc.tap{k})=0" for k in range(STAGES)]
    ports = {"en", "sclk", "smp", "done"}
    sets += [f"v(xtdc.xenabler.{net})={level:.4f}" for net, level in enabler_levels(spicerun.supply()).items()
             if net not in ports]
    lines.append(".nodeset " + " ".join(sets))
    return "\n".join(lines)


def clock_sources(ckv_pulse, ref_pulse, gate):
    return "\n".join([f"Vck ckp 0 PULSE({ckv_pulse})", "Rck ckp cka 100",
                      "Xbc ckv cka vdd vss sg13g2_buf_4",
                      f"Vrf rfp 0 PULSE({ref_pulse})", "Rrf rfp rfa 100",
                      "Xbr ref_b rfa vdd vss sg13g2_buf_4",
                      f"Vgt gin 0 {gate}", "Xg gate gin vdd vss sg13g2_buf_1"])


def freeze_measures(prefix, start, vdd, cs):
    """Timing of one window from start on: en, the leg gate nets, the aligner and sclk."""
    probes = {"en_rise": ("xtdc.en", 0.5, "rise"), "en_fall": ("xtdc.en", 0.5, "fall"),
              "sclk": ("xtdc.sclk", SAMPLE_LEVEL, "rise"),
              "hold_n": ("xtdc.en", OFF_N, "fall"), "hold_p": ("xtdc.xaligner.enb", OFF_P, "rise"),
              "enter_a": ("xtdc.xaligner.enb", 0.5, "fall")}
    for net, kind in leg_nets(cs):
        off = (OFF_P, "rise") if kind == "p" else (OFF_N, "fall")
        on = (0.5, "fall") if kind == "p" else (0.5, "rise")
        probes[f"off_{net}"] = (f"xtdc.xline.{net}", *off)
        probes[f"on_{net}"] = (f"xtdc.xline.{net}", *on)
    return [f".meas tran {prefix}{name} when v({net})={level * vdd:.4f} {edge}=1 from={start:.4e}"
            for name, (net, level, edge) in probes.items()]


def freeze_timing(values, prefix, cs):
    """en rise and fall, and the entry, stop, hold and sample times of one window from them."""
    get = values.get
    en_rise, en_fall = get(f"{prefix}en_rise"), get(f"{prefix}en_fall")
    nets = [net for net, _ in leg_nets(cs)]
    ons = [get(f"{prefix}on_{net}") for net in nets] + [get(f"{prefix}enter_a")]
    offs = [get(f"{prefix}off_{net}") for net in nets]
    _finite(en_rise=en_rise, en_fall=en_fall)
    return {"window": en_fall - en_rise,
            "enter": latest(ons) - en_rise,
            "stop": latest(offs) - en_fall,
            "hold": latest([get(f"{prefix}hold_n"), get(f"{prefix}hold_p")]) - en_fall,
            "sample": get(f"{prefix}sclk") - en_fall if get(f"{prefix}sclk") is not None else None}


def enabler_levels(vdd):
    """Settled levels inside edge_enabler with ref_b low and gate high."""
    high = {"rbn", "rep", "wb", "rd2", "rd4", "sclkn", "sclkb", "sd1", "smpb"}
    low = {"rbp", "en", "rd1", "rd3", "done", "sclkp", "sclk", "sd2", "smp"}
    levels = {net: vdd for net in high} | {net: 0.0 for net in low}
    for k in range(REPLICA_STAGES):
        if k < REPLICA_STAGES - 1:
            levels[f"r{k}"] = 0.0 if k % 2 == 0 else vdd
        levels[f"spR{k}"], levels[f"snR{k}"] = vdd, 0.0
    return levels


def enabler_loads():
    """edge_enabler with the gate area it drives on en and sclk."""
    return "\n".join([
        "Xenabler ref_b gate cs1 cs0 va1 va0 en sclk smp vdd vss edge_enabler",
        # gate area of the leg drivers and the aligner on en, and of the flip-flop clocks on sclk
        "Xen_n vss en vss vss sg13_lv_nmos w=4u l=0.13u", "Xen_p vdd en vdd vdd sg13_lv_pmos w=6u l=0.13u",
        "Xsclk_n vss sclk vss vss sg13_lv_nmos w=9u l=0.13u",
        "Xsclk_p vdd sclk vdd vdd sg13_lv_pmos w=9u l=0.13u",
        "Cen en vss 3f", "Csclk sclk vss 3f", "Csmp smp vss 1.5f"])


def enabler_nodesets(vdd):
    ports = {"en", "sclk", "smp"}
    levels = " ".join(f"v({'' if net in ports else 'xenabler.'}{net})={level:.4f}"
                      for net, level in enabler_levels(vdd).items())
    return ".nodeset " + levels + f" v(gate)={vdd:.4f} v(ref_b)=0"


def steady_window_deck(vdd, estimates, limiter):
    """edge_enabler alone through every pass of steady_order in one run: ref_b rises at each pass,
    falls once the window has surely closed, and the replica resets before the next code."""
    halves = {code: REPLICA_STAGES * estimates[code] * SPAN_FACTOR + 1e-9 for code in range(16)}
    passes = timeline({code: 2 * half for code, half in halves.items()})
    changes = []
    for code, _, _, edge, _ in passes:
        changes += [edge, edge + halves[code]]
    parts = [supplies(), f".include {spicerun.STDCELLS}",
             pwl("Vrf", "rfp", changes, 0, "{vdd}", False, 100e-12), "Rrf rfp rfa 100",
             "Xbr ref_b rfa vdd vss sg13g2_buf_4", "Xg gate vdd vdd vss sg13g2_buf_1",
             code_steps(passes, vdd), enabler_loads(), enabler_nodesets(vdd),
             fine_steps([(edge - EDGE_LEAD, edge + halves[code]) for code, measured, _, edge, _ in passes
                         if measured], limiter),
             transient(passes[-1][4])]
    for code, measured, _, edge, end in passes:
        if measured:
            parts += [f".meas tran c{code}_en_rise when v(en)={vdd / 2:.4f} rise=1 from={edge:.5e} to={end:.5e}",
                      f".meas tran c{code}_en_fall when v(en)={vdd / 2:.4f} fall=1 from={edge:.5e} to={end:.5e}"]
    return "\n".join(parts)


def window_deck(vdd, codes=range(16), until="sclk"):
    """edge_enabler alone at each trim code in turn, one window each, stopped at sclk or smp."""
    if until not in ("sclk", "smp"):
        raise ValueError(f"the window deck stops at sclk or smp, not {until}")
    ref = f"0 {{vdd}} {WINDOW_REF:.3e} 100p 100p 40n 80n"
    parts = [supplies(), f".include {spicerun.STDCELLS}",
             f"Vrf rfp 0 PULSE({ref})", "Rrf rfp rfa 100", "Xbr ref_b rfa vdd vss sg13g2_buf_4",
             "Xg gate vdd vdd vss sg13g2_buf_1", code_sources(), enabler_loads(),
             # without node sets the operating point of the replica costs more than its window
             enabler_nodesets(vdd),
             ".control"]
    for code in codes:
        cs, va = code >> 2, code & 3
        for net, bit in (("cs1", cs >> 1), ("cs0", cs & 1), ("va1", va >> 1), ("va0", va & 1)):
            parts.append(f"alter @v{net}[dc]={vdd * bit:.4f}")
        parts += ["delete all", f"stop when v({until}) > {vdd / 2:.4f}", f"tran {TSTEP} {WINDOW_STOP:.4e}",
                  f"meas tran c{code}_en_rise when v(en)={vdd / 2:.4f} rise=1 from={WINDOW_REF:.4e}",
                  f"meas tran c{code}_en_fall when v(en)={vdd / 2:.4f} fall=1 from={WINDOW_REF:.4e}"]
        if until == "smp":
            parts += [f"meas tran c{code}_ref when v(ref_b)={vdd / 2:.4f} rise=1 from={WINDOW_REF - 0.5e-9:.4e}",
                      f"meas tran c{code}_smp when v(smp)={vdd / 2:.4f} rise=1 from={WINDOW_REF:.4e}"]
    parts.append(".endc")
    return "\n".join(parts)


def ramp_deck(cs, va, limiter, gate_on=True, cycles=RAMP_CYCLES):
    """ckv runs at exactly 600 MHz and each reference cycle is T_CKV / cycles longer than T_REF,
    so the cycles step ckv through one whole period against ref_b."""
    shift = T_CKV / cycles if gate_on else 0.0
    high = T_CKV / 2 - 60e-12
    t_ref0 = 2e-9
    period = T_REF + shift
    stop = t_ref0 + cycles * period
    gate = "PWL(0 0 0.4n 0 0.5n {vdd})" if gate_on else "0"
    vdd = spicerun.supply()
    parts = [supplies(), f".include {spicerun.STDCELLS}",
             clock_sources(f"0 {{vdd}} 0.3n 60p 60p {high:.6e} {T_CKV:.6e}",
                           f"0 {{vdd}} {t_ref0:.3e} 100p 100p 9.9n {period:.6e}", gate),
             code_sources(cs, va), tdc_instance()]
    # the line running ungated failed on coarse steps at ff_1v26_m40c (timestep too small on cka), so
    # that deck keeps the fine step throughout
    if gate_on:
        parts += [fine_steps([(t_ref0 + n * period + RAMP_FINE[0], t_ref0 + n * period + RAMP_FINE[1])
                              for n in range(cycles)], limiter), transient(stop)]
    else:
        parts.append(f".tran {TSTEP} {stop:.5e}")
    # the charge of whole reference cycles, each from just before its ref_b edge
    parts.append(f".meas tran iavg avg i(Vtdc) from={t_ref0 - 0.5e-9:.4e} to={stop - 0.5e-9:.4e}")
    for n in range(cycles if gate_on else 0):
        t0 = t_ref0 + n * period
        parts += freeze_measures(f"w{n}_", t0 - 1e-9, vdd, cs)
        parts.append(f".meas tran smp{n} when v(smp)='vdd/2' rise=1 from={t0 - 1e-9:.4e}")
        parts.append(f".meas tran ref{n} when v(ref_b)='vdd/2' rise=1 from={t0 - 1e-9:.4e}")
        for k in range(STAGES):
            parts.append(f".meas tran q{n}_{k} find v(q{k}) at={t0 + 9e-9:.4e}")
    return "\n".join(parts)


def word(values, cycle, vdd):
    bits = []
    for k in range(STAGES):
        level = values.get(f"q{cycle}_{k}")
        if level is None:
            raise spicerun.SimulationError(f"q{k} of cycle {cycle} was not measured")
        bits.append(1 if level > vdd / 2 else 0)
    return bits


def choose_code(steps):
    """Code with the step nearest the target among those in range, as TRIM picks it."""
    inside = {code: step for code, step in steps.items() if STEP_RANGE[0] <= step <= STEP_RANGE[1]}
    if not inside:
        raise ValueError("no trim code gives a step in range")
    return min(inside, key=lambda code: abs(inside[code] - TARGET_STEP))


def trim_deck(code):
    """One trim code's line alone, one ckv rising edge through its first TRIM_TAPS taps. A deck of
    all 16 lines took 72 s of CPU at tt against 2.7 s for one line alone (ad hoc runs), since every
    line's edges set the time step of all of them."""
    cs, va = code >> 2, code & 3
    taps = " ".join(f"t{code}_{k}" for k in range(STAGES - 1, -1, -1))
    parts = [supplies(), f".include {spicerun.STDCELLS}",
             "Vin inp 0 PULSE(0 {vdd} 0.2n 60p 60p 10n 20n)", "Rin inp ina 100",
             f"Xd{code} in{code} ina vdd vss sg13g2_buf_1",
             f"Xline{code} in{code} vdd c{code}cs1 c{code}cs0 c{code}va1 c{code}va0 {taps} vdd vss tdc_line"]
    for net, bit in (("cs1", cs >> 1), ("cs0", cs & 1), ("va1", va >> 1), ("va0", va & 1)):
        parts.append(f"Xc{code}{net} c{code}{net} {'vdd' if bit else 'vss'} vdd vss sg13g2_buf_1")
    for k in range(STAGES):
        # between-cell wire and the two flip-flop input gates
        parts.append(f"Ct{code}_{k} t{code}_{k} vss 2.4f")
    # the taps start at their settled levels, which spares the operating point
    parts.append(".ic " + " ".join(f"v(t{code}_{k})={{vdd}}" if k % 2 == 0 else f"v(t{code}_{k})=0"
                                   for k in range(STAGES)))
    # the run stops once the tap after the last one read has crossed, within 4.5 ns for the
    # slowest code at the slow corner (about 300 ps a step)
    vdd = spicerun.supply()
    parts += [".control", f"stop when v(t{code}_{TRIM_TAPS}) < {vdd / 2:.4f}", f"tran {TSTEP} 4.5n uic"]
    for k in range(TRIM_TAPS):
        edge = "fall" if k % 2 == 0 else "rise"
        parts.append(f"meas tran x{code}_{k} when v(t{code}_{k})={vdd / 2:.4f} {edge}=1")
    parts.append(".endc")
    return "\n".join(parts)


def trim_run(folder, code):
    log = spicerun.run(f"trim{code}", spicerun.deck(f"tdc trim code {code}", trim_deck(code)), folder)
    return spicerun.measures(log)


def trim_runs(folder):
    """Tap crossings of every trim code, one line a deck in turn."""
    crossings = {}
    for code in range(16):
        crossings.update(trim_run(folder, code))
    return crossings


def steady_order():
    """Trim codes in the order of the steady decks, each marked whether it is measured.

    The first fall of a node after the operating point, or after its va switch opens, pulls the
    floating MIM plate onto the switch's junction and runs up to 10 % slow, so an unmeasured pass
    goes first wherever a va switch has just opened."""
    order = []
    for group, va in enumerate((0, 2, 3, 1)):
        codes = [4 * cs + va for cs in (range(4) if group % 2 == 0 else range(3, -1, -1))]
        if va in (0, 1):
            order.append((codes[0], False))
        order += [(code, True) for code in codes]
    return order


def timeline(spans, settle=SETTLE):
    """Start of each pass of steady_order: (code, measured, code change, edge, end)."""
    passes, t = [], 0.0
    for code, measured in steady_order():
        edge = t + settle
        end = edge + spans[code]
        passes.append((code, measured, t, edge, end))
        t = end
    return passes


def pwl(name, node, changes, low, high, start_high, slew):
    """PWL source stepping between low and high at each change time."""
    level = high if start_high else low
    points = [f"0 {level}"]
    for time in changes:
        points.append(f"{time:.5e} {level}")
        level = low if level == high else high
        points.append(f"{time + slew:.5e} {level}")
    return f"{name} {node} 0 PWL({' '.join(points)})"


def code_steps(passes, vdd):
    """Trim bits through kit buffers, switched at each pass's code change."""
    lines = []
    for net, shift in (("cs1", 3), ("cs0", 2), ("va1", 1), ("va0", 0)):
        bits = [(code >> shift) & 1 for code, *_ in passes]
        changes = [passes[n][2] for n in range(1, len(passes)) if bits[n] != bits[n - 1]]
        lines.append(pwl(f"V{net}", f"p{net}", changes, 0, f"{vdd:.4f}", bits[0], 100e-12))
        lines.append(f"X{net} {net} p{net} vdd vss sg13g2_buf_1")
    return "\n".join(lines)


def placed_deck(vdd, estimates, limiter):
    """The whole tdc level running (gate low) with ref_b low, so en stays high, sclk stays low and
    every tap carries the loads it has in the window. One ckv edge runs through all STAGES taps at
    each pass of steady_order, timed from the estimated step of each code."""
    spans = {code: STAGES * estimates[code] * SPAN_FACTOR + 0.3e-9 for code in range(16)}
    passes = timeline(spans)
    edges = [edge for _, _, _, edge, _ in passes]
    parts = [supplies(), f".include {spicerun.STDCELLS}",
             pwl("Vck", "ckp", edges, 0, "{vdd}", False, 60e-12), "Rck ckp cka 100",
             "Xbc ckv cka vdd vss sg13g2_buf_4",
             "Xbr ref_b vss vdd vss sg13g2_buf_4", "Xg gate vss vdd vss sg13g2_buf_1",
             code_steps(passes, vdd), tdc_instance(),
             fine_steps([(edge - EDGE_LEAD, end) for _, measured, _, edge, end in passes if measured], limiter),
             transient(passes[-1][4])]
    for number, (code, measured, _, edge, end) in enumerate(passes):
        if not measured:
            continue
        # even passes carry a rising ckv edge, which makes tap 0 fall
        for k in range(STAGES):
            edge_kind = "fall" if (k + number) % 2 == 0 else "rise"
            parts.append(f".meas tran p{code}_{k} when v(xtdc.tap{k})={vdd / 2:.4f} {edge_kind}=1 "
                         f"from={edge:.5e} to={end:.5e}")
    return "\n".join(parts)


def placed_run(folder, estimates, limiter):
    """Tap crossings of the line in place at every trim code."""
    vdd = spicerun.supply()
    deck = spicerun.deck("tdc line in place", placed_deck(vdd, estimates, limiter), ["spice/tdc.sp"])
    return spicerun.measures(spicerun.run("placed", deck, folder))


def placed_steps(crossings):
    """Step of the line in place at every trim code, fitted over all of its taps."""
    return {(code >> 2, code & 3): line_step([crossings.get(f"p{code}_{k}", np.nan) for k in range(STAGES)])
            for code in range(16)}


def line_steps(trim):
    """Line step at every trim code from the crossings of the trim deck."""
    return {(code >> 2, code & 3): line_step([trim.get(f"x{code}_{k}", np.nan) for k in range(TRIM_TAPS)])
            for code in range(16)}


def windows(window, codes):
    """Window of each trim code from the window deck."""
    result = {}
    for code in codes:
        rise, fall = window.get(f"c{code}_en_rise"), window.get(f"c{code}_en_fall")
        _finite(en_rise=rise, en_fall=fall)
        result[(code >> 2, code & 3)] = fall - rise
    return result


def smp_delays(window, codes):
    """Delay from ref_b to smp of each trim code, from a window deck run to smp."""
    result = {}
    for code in codes:
        rise, smp = window.get(f"c{code}_ref"), window.get(f"c{code}_smp")
        _finite(ref_rise=rise, smp_rise=smp)
        if not smp > window.get(f"c{code}_en_fall", np.inf):
            raise ValueError(f"smp of trim code {code} rises before the window closes")
        result[(code >> 2, code & 3)] = smp - rise
    return result


def trim_codes(folder, workers=2, smp=False):
    """Line step and window at every trim code, from the trim and window decks, and with smp the
    delay from ref_b to smp of edge_enabler alone."""
    vdd = spicerun.supply()
    until = "smp" if smp else "sclk"
    with ThreadPoolExecutor(max_workers=workers) as pool:
        trim = pool.submit(trim_runs, folder)
        window = pool.submit(spicerun.run, "window", spicerun.deck("tdc windows", window_deck(vdd, until=until)),
                             folder)
        trim, window = trim.result(), spicerun.measures(window.result())
    steps, spans = line_steps(trim), windows(window, range(16))
    delays = smp_delays(window, range(16)) if smp else {}
    return {code: {"step": steps[code], "window": spans[code], **({"smp": delays[code]} if smp else {})}
            for code in steps}


def trim_search(folder):
    """Trim code, its line step and its window, for benches that need the TDC's timing at the corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spicerun.supply()
    steps = line_steps(trim_runs(folder))
    cs, va = choose_code(steps)
    # the window of the chosen code alone, since the loop bench needs no other
    code = 4 * cs + va
    window = spicerun.measures(spicerun.run("window", spicerun.deck("tdc window", window_deck(vdd, [code])), folder))
    return {"cs": cs, "va": va, "step_s": steps[(cs, va)], "window_s": windows(window, [code])[(cs, va)]}


def main():
    vdd = spicerun.supply()
    folder = spicerun.workdir()
    gating = spicerun.signoff_env("SIGNOFF_CORNER") in GATING_CORNERS
    includes = ["spice/tdc.sp"]

    # one deck at a time, since CI runs the benches side by side
    trim = {}
    for code in range(16):
        trim.update(trim_run(folder, code))
    steps = line_steps(trim)
    cs, va = choose_code(steps)

    # the line-alone steps time the passes of the steady decks
    estimates = {4 * code[0] + code[1]: step for code, step in steps.items()}
    limiter = step_limiter(folder)
    ramp = spicerun.measures(spicerun.run("ramp", spicerun.deck("tdc phase ramp", ramp_deck(cs, va, limiter), includes),
                                          folder))
    placed = placed_steps(placed_run(folder, estimates, limiter))
    running = None
    if gating:
        running = spicerun.measures(spicerun.run(
            "running", spicerun.deck("tdc running", ramp_deck(cs, va, limiter, gate_on=False, cycles=1), includes),
            folder))
    windows_of_codes = windows(spicerun.measures(spicerun.run(
        "windows", spicerun.deck("tdc steady windows", steady_window_deck(vdd, estimates, limiter)), folder)), range(16))

    with open(folder / "tdc_codes.csv", "w") as handle:
        handle.write("cs,va,step_ps,placed_step_ps,window_ns,margin_steps\n")
        margins = window_margins(windows_of_codes, placed)
        for code in sorted(steps):
            handle.write(f"{code[0]},{code[1]},{steps[code] * 1e12:.3f},{placed[code] * 1e12:.3f},"
                         f"{windows_of_codes[code] * 1e9:.4f},{margins[code]:.3f}\n")

    # every rising edge in a word is one ckv period older than the one before it
    delays, positions = [], []
    offset = 0.0
    newest = None
    for n in range(RAMP_CYCLES):
        bits = word(ramp, n, vdd)
        first = decode_edge(bits)
        # a drop means a newer ckv edge has entered the line
        if newest is not None and first < newest:
            offset -= T_CKV
        newest = first
        for order, position in enumerate(rising_edges(bits)):
            delays.append(n * T_CKV / RAMP_CYCLES + offset + order * T_CKV)
            positions.append(position)
    step = ramp_step(delays, positions)

    cycles = [freeze_timing(ramp, f"w{n}_", cs) for n in range(RAMP_CYCLES)]
    spans = [span_steps(step, t["window"], t["enter"], t["stop"], t["hold"]) for t in cycles]
    sclk_margin = least_margin([t["sample"] for t in cycles], [t["stop"] for t in cycles])

    # gated charge over the ramp, as a current at the 50 MHz reference
    gated_current = -ramp["iavg"] * (T_REF + T_CKV / RAMP_CYCLES) / T_REF
    running_current = -running["iavg"] if gating else None
    if gated_current <= 0 or gating and running_current <= 0:
        raise spicerun.SimulationError("supply current has the wrong sign")

    margin, margin_code = window_margin(windows_of_codes, placed)
    last = cycles[-1]
    print(f"step_ps = {step * 1e12:.2f}")
    print(f"span_steps = {min(spans):.2f}")
    if gating:
        print(f"gating_ratio = {gated_current / running_current:.4f}")
    print(f"window_margin_steps = {margin:.2f}")
    print(f"window_margin_cs = {margin_code[0]}")
    print(f"window_margin_va = {margin_code[1]}")
    print(f"placed_step_ps = {placed[(cs, va)] * 1e12:.2f}")
    print(f"placed_step_max_ps = {max(placed.values()) * 1e12:.2f}")
    print(f"sclk_after_leg_ps = {sclk_margin * 1e12:.1f}")
    print(f"trim_cs = {cs}")
    print(f"trim_va = {va}")
    print(f"untrimmed_step_ps = {steps[MID_CODE] * 1e12:.2f}")
    print(f"line_step_ps = {steps[(cs, va)] * 1e12:.2f}")
    print(f"step_min_ps = {min(steps.values()) * 1e12:.2f}")
    print(f"step_max_ps = {max(steps.values()) * 1e12:.2f}")
    print(f"window_ns = {last['window'] * 1e9:.3f}")
    print(f"enter_ps = {max(t['enter'] for t in cycles) * 1e12:.1f}")
    print(f"leg_off_ps = {max(t['stop'] for t in cycles) * 1e12:.1f}")
    print(f"hold_ps = {min(t['hold'] for t in cycles) * 1e12:.1f}")
    print(f"sclk_after_en_ps = {min(t['sample'] for t in cycles) * 1e12:.1f}")
    print(f"smp_delay_ns = {(ramp[f'smp{RAMP_CYCLES - 1}'] - ramp[f'ref{RAMP_CYCLES - 1}']) * 1e9:.3f}")
    print(f"gated_current_ua = {gated_current * 1e6:.2f}")
    if gating:
        print(f"running_current_ua = {running_current * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, KeyError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
