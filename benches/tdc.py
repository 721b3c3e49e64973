#!/usr/bin/env python3
"""TDC bench: trim search, phase ramp of ckv against ref_b, gated and running current."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402

STAGES = 30
T_REF = 20e-9
T_450 = 1 / 450e6
TARGET_STEP = 112e-12
MID_CODE = (2, 2)
RAMP_CYCLES = 4
RAMP_SHIFT = 400e-12
TRIM_TAPS = 12
TSTEP = "33p"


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


def code_nets(cs, va):
    levels = {"cs1": cs >> 1, "cs0": cs & 1, "va1": va >> 1, "va0": va & 1}
    return "\n".join(f"X{net} {net} {'vdd' if bit else 'vss'} vdd vss sg13g2_buf_1"
                     for net, bit in levels.items())


def supplies():
    return "Vdd vdd 0 {vdd}\nVss vss 0 0\n.option method=trap\n"


def trim_deck():
    """All 16 trim codes as 16 lines, one ckv rising edge through the first TRIM_TAPS taps of each."""
    parts = [supplies(), f".include {spicerun.STDCELLS}",
             "Vin inp 0 PULSE(0 {vdd} 0.2n 60p 60p 10n 20n)", "Rin inp ina 100"]
    probes = []
    for code in range(16):
        cs, va = code >> 2, code & 3
        taps = " ".join(f"t{code}_{k}" for k in range(STAGES - 1, -1, -1))
        parts.append(f"Xd{code} in{code} ina vdd vss sg13g2_buf_1")
        parts.append(f"Xline{code} in{code} vdd c{code}cs1 c{code}cs0 c{code}va1 c{code}va0 {taps} vdd vss tdc_line")
        for net, bit in (("cs1", cs >> 1), ("cs0", cs & 1), ("va1", va >> 1), ("va0", va & 1)):
            parts.append(f"Xc{code}{net} c{code}{net} {'vdd' if bit else 'vss'} vdd vss sg13g2_buf_1")
        for k in range(STAGES):
            # between-cell wire and the two flip-flop input gates
            parts.append(f"Ct{code}_{k} t{code}_{k} vss 2.4f")
        for k in range(TRIM_TAPS):
            edge = "fall" if k % 2 == 0 else "rise"
            probes.append(f".meas tran x{code}_{k} when v(t{code}_{k})='vdd/2' {edge}=1")
    # the operating point of 16 lines takes minutes, so the taps start at their settled levels
    levels = [f"v(t{code}_{k})={{vdd}}" if k % 2 == 0 else f"v(t{code}_{k})=0"
              for code in range(16) for k in range(STAGES)]
    parts.append(".ic " + " ".join(levels))
    # long enough for the slowest code at the slow corner (about 300 ps a step)
    parts.append(f".tran {TSTEP} 4.5n uic")
    parts += probes
    return "\n".join(parts)


def tdc_instance():
    qs = " ".join(f"q{k}" for k in range(STAGES - 1, -1, -1))
    lines = ["Vtdc vtdc 0 {vdd}",
             f"Xtdc ckv ref_b gate cs1 cs0 va1 va0 {qs} smp vtdc vss tdc",
             "Xsmp smp_load smp vdd vss sg13g2_inv_1"]
    lines += [f"Xq{k} q{k}_load q{k} vdd vss sg13g2_inv_1" for k in range(STAGES)]
    # the latches and both delay chains start from a known state
    sets = [f"v(q{k})=0 v(xtdc.xbank.qb{k})={{vdd}}" for k in range(STAGES)]
    sets += [f"v(xtdc.tap{k})={{vdd}}" if k % 2 == 0 else f"v(xtdc.tap{k})=0" for k in range(STAGES)]
    sets += [f"v(xtdc.xenabler.r{k})=0" if k % 2 == 0 else f"v(xtdc.xenabler.r{k})={{vdd}}"
             for k in range(STAGES - 1)]
    lines.append(".nodeset " + " ".join(sets))
    return "\n".join(lines)


def ramp_deck(cs, va, gate_on=True, cycles=RAMP_CYCLES):
    """ckv runs RAMP_SHIFT / 12 short of 600 MHz, so every reference cycle moves it by RAMP_SHIFT."""
    period = (T_REF - RAMP_SHIFT) / 12
    high = period / 2 - 60e-12
    t_ref0 = 2e-9
    stop = t_ref0 + cycles * T_REF
    gate = "PWL(0 0 0.4n 0 0.5n {vdd})" if gate_on else "0"
    parts = [supplies(), f".include {spicerun.STDCELLS}",
             f"Vck ckp 0 PULSE(0 {{vdd}} 0.3n 60p 60p {high:.6e} {period:.6e})",
             "Rck ckp cka 100", "Xbc ckv cka vdd vss sg13g2_buf_4",
             f"Vrf rfp 0 PULSE(0 {{vdd}} {t_ref0:.3e} 100p 100p 9.9n 20n)",
             "Rrf rfp rfa 100", "Xbr ref_b rfa vdd vss sg13g2_buf_4",
             f"Vgt gin 0 {gate}", "Xg gate gin vdd vss sg13g2_buf_1",
             code_nets(cs, va), tdc_instance(),
             f".tran {TSTEP} {stop:.4e}",
             f".meas tran iavg avg i(Vtdc) from={t_ref0 + (cycles - 1) * T_REF:.4e} to={stop:.4e}"]
    for n in range(cycles if gate_on else 0):
        t0 = t_ref0 + n * T_REF
        parts.append(f".meas tran ref{n} when v(ref_b)='vdd/2' rise=1 from={t0 - 1e-9:.4e}")
        parts.append(f".meas tran en_rise{n} when v(xtdc.en)='vdd/2' rise=1 from={t0 - 1e-9:.4e}")
        parts.append(f".meas tran en_fall{n} when v(xtdc.en)='vdd/2' fall=1 from={t0 - 1e-9:.4e}")
        parts.append(f".meas tran sclk{n} when v(xtdc.sclk)='vdd/2' rise=1 from={t0 - 1e-9:.4e}")
        parts.append(f".meas tran smp{n} when v(smp)='vdd/2' rise=1 from={t0 - 1e-9:.4e}")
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


def trim_steps(folder):
    """Line step at every trim code, from one edge's crossing times, and the code nearest the target."""
    values = spicerun.measures(spicerun.run("trim", spicerun.deck("tdc trim search", trim_deck()), folder))
    steps = {}
    for code in range(16):
        crossings = [values.get(f"x{code}_{k}", np.nan) for k in range(TRIM_TAPS)]
        steps[(code >> 2, code & 3)] = line_step(crossings)
    return steps, min(steps, key=lambda c: abs(steps[c] - TARGET_STEP))


def trim_search(folder):
    """Trim code, its line step and the window of one gated cycle, for benches that need the TDC's
    timing at the corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    steps, (cs, va) = trim_steps(folder)
    window = spicerun.measures(spicerun.run(
        "window", spicerun.deck("tdc window", ramp_deck(cs, va, cycles=1), ["spice/tdc.sp"]), folder))
    return {"cs": cs, "va": va, "step_s": steps[(cs, va)], "window_s": window["en_fall0"] - window["en_rise0"]}


def main():
    vdd = spicerun.supply()
    folder = spicerun.workdir()
    includes = ["spice/tdc.sp"]

    steps, (cs, va) = trim_steps(folder)

    with ThreadPoolExecutor(max_workers=2) as pool:
        ramp_job = pool.submit(spicerun.run, "ramp",
                               spicerun.deck("tdc phase ramp", ramp_deck(cs, va), includes), folder)
        running_job = pool.submit(spicerun.run, "running",
                                  spicerun.deck("tdc running", ramp_deck(cs, va, gate_on=False, cycles=1),
                                                includes), folder)
        ramp = spicerun.measures(ramp_job.result())
        running = spicerun.measures(running_job.result())

    # every rising edge in a word is one ckv period older than the one before it
    delays, positions = [], []
    period = (T_REF - RAMP_SHIFT) / 12
    offset = 0.0
    latest = None
    for n in range(RAMP_CYCLES):
        bits = word(ramp, n, vdd)
        first = decode_edge(bits)
        # a drop means a newer ckv edge has entered the line
        if latest is not None and first < latest:
            offset -= period
        latest = first
        for order, position in enumerate(rising_edges(bits)):
            delays.append(n * RAMP_SHIFT + offset + order * period)
            positions.append(position)
    step = ramp_step(delays, positions)

    gated_current = -ramp["iavg"]
    running_current = -running["iavg"]
    if gated_current <= 0 or running_current <= 0:
        raise spicerun.SimulationError("supply current has the wrong sign")

    last = RAMP_CYCLES - 1
    print(f"step_ps = {step * 1e12:.2f}")
    print(f"span_steps = {STAGES - T_450 / step:.2f}")
    print(f"gating_ratio = {gated_current / running_current:.4f}")
    print(f"trim_cs = {cs}")
    print(f"trim_va = {va}")
    print(f"untrimmed_step_ps = {steps[MID_CODE] * 1e12:.2f}")
    print(f"line_step_ps = {steps[(cs, va)] * 1e12:.2f}")
    print(f"window_ns = {(ramp[f'en_fall{last}'] - ramp[f'en_rise{last}']) * 1e9:.3f}")
    print(f"sclk_delay_ns = {(ramp[f'sclk{last}'] - ramp[f'ref{last}']) * 1e9:.3f}")
    print(f"smp_delay_ns = {(ramp[f'smp{last}'] - ramp[f'ref{last}']) * 1e9:.3f}")
    print(f"gated_current_ua = {gated_current * 1e6:.2f}")
    print(f"running_current_ua = {running_current * 1e6:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, KeyError) as error:
        print(f"tdc bench failed: {error}", file=sys.stderr)
        sys.exit(1)
