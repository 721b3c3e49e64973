"""Loop bench: the DCO and TDC measured at the corner, then the whole loop on transistors with the logic
in d_cosim, in a settling run from a reference phase step and a step run stepped down in FCW from
lock; the step run in the loop model, compared on the loop's phase error.
"""

import math
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import dco_codes  # noqa: E402
import edges  # noqa: E402
import loop_measure  # noqa: E402
import spicerun  # noqa: E402
import step_model_runner  # noqa: E402
import tdc  # noqa: E402

F_REF = 50e6
FCW_FINAL = 12.0
RELEASE_NS = 5.0
# reference edges are numbered from 0 at FIRST_REFERENCE, and ckr k reads edge k; from PHASE_EDGE on
# every edge comes PHASE_STEPS TDC steps late
FIRST_REFERENCE = 2.5e-9
PHASE_EDGE = 3
PHASE_STEPS = 2
SETTLED = 10
# the step run: locked from the release, the FCW written at ckr 5, so trk first moves at ckr 6
LOCKED_FROM = 2
STEP_AT = 5
SETTLE_TOLERANCE = 0.25
# the fcw step down, at most 1/8 and within 80 % of half the trk range, beyond which the logic
# restarts at PVT
STEP_LSB_MAX = 32
STEP_MARGIN = 0.8
# The sequencer re-centres trk below code 8 by moving acq, which the step model cannot follow, so the
# step is also held to what the preset leaves above 8. The code overshoots its new level by up to
# 10 % within the window (step model at the three corners) and dithers by a code, hence the
# factor and two codes of margin.
RECENTRE_BELOW = 8
TRK_OVERSHOOT = 1.1
TRK_MARGIN = 2
MODEL_WORKERS = 3
# the plates of off pvt units settle within about 45 ns of the ring's start at ss_1v14_125c
IN_PLACE_NS = (50, 70)
# ngspice cuts trtol from 7 to 1 wherever an XSPICE device (d_cosim, a bridge) is present; xtrtol sets it
# for the transistor decks. At 7 the first 18 ns at tt took 42 % less CPU than at 1, with the ring 0.045 %
# slower; 12 and reltol 2e-3 each took about 11 % less again on the 40 ns deck at tt and moved the ring by
# 14 to 17 kHz, a tenth of a TRK step. The in-place offset takes up such shifts (ad hoc runs).
TRANSISTOR_OPTIONS = ".options method=trap klu xtrtol=12 reltol=2e-3"

LEVELS = ["spice/dco.sp", "spice/tdc.sp", "spice/adpll_analog.sp", "spice/logic_io.sp"]


def bus(name, width):
    return [f"{name}[{bit}]" for bit in range(width - 1, -1, -1)]


CODES = bus("pvt", 5) + bus("acq", 5) + bus("trk", 6)
SETTINGS = bus("cs", 2) + bus("va", 2) + ["gate"] + bus("post_sel", 2) + ["div_rst"]
CONTROLS = ["dco_en"] + CODES + SETTINGS
LOGIC_OUTPUTS = CODES + ["dco_en"] + SETTINGS
TDC_Q = bus("tdc_q", 30)
FEEDBACK = ["ref_b", "ckr", "ckv8"] + bus("vpa_q", 3) + TDC_Q


def logic_instance():
    return "xlogic " + " ".join(FEEDBACK + LOGIC_OUTPUTS + ["vdd_logic", "0", "logic_io"])


def supply_network():
    """Each supply through 1 nH and 0.5 ohm, with on-chip MIM decoupling."""
    lines = []
    for net in ("vdd", "vdd_dco", "vdd_logic"):
        # supplies ramp up in 2 ns, since the run starts from zero (uic), and are up before the first
        # reference edge starts the DCO
        lines += [f"vsup_{net} pad_{net} 0 pwl(0 0 2n {{vdd}})",
                  f"lpkg_{net} pad_{net} bond_{net} 1n",
                  f"rpkg_{net} bond_{net} {net} 0.5",
                  # 100 pF of MIM on each supply
                  f"xdecap_{net} {net} 0 cap_cmim w=25.8u l=25.8u m=100"]
    return "\n".join(lines)


def whole_cycles(name, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{name} must be a whole number of cycles, got {value!r}")
    return value


class Schedule:
    """Reference cycles of a transistor run, counted as ckr counts them, and the edges read at
    ckr locked_from to locked_to as its locked or settled cycles. With settle, the settling run: the
    reference late from PHASE_EDGE on, settle cycles, then SETTLED settled cycles. With after_step,
    the step run: started in lock, four locked cycles, the FCW write at ckr STEP_AT and after_step
    cycles from it."""

    def __init__(self, settle=None, after_step=None):
        if (settle is None) == (after_step is None):
            raise ValueError("a run is either a settling run or a step run")
        self.after_step = after_step
        if settle is None:
            self.settle, self.late = None, False
            self.locked_from, self.step_at = LOCKED_FROM, STEP_AT
            self.locked_to = STEP_AT + 1
            self.cycles = STEP_AT + whole_cycles("after_step", after_step)
        else:
            self.settle, self.late = whole_cycles("settle", settle), True
            self.locked_from, self.step_at = PHASE_EDGE + settle, None
            self.locked_to = self.locked_from + SETTLED
            self.cycles = self.locked_to + 1
        self.stop = FIRST_REFERENCE + self.cycles / F_REF + 2e-9

    def locked(self):
        return range(self.locked_from, self.locked_to + 1)


CYCLE_OPTIONS = ("--settle", "--after-step")


def corner_cycles(argv, corner):
    """Cycles of this corner from '--settle tt=N,... --after-step tt=N,...' on the command line, as
    {'settle': N, 'after_step': N}."""
    usage = "usage: loop.py --settle CORNER=CYCLES,... --after-step CORNER=CYCLES,..."
    if len(argv) != 2 * len(CYCLE_OPTIONS) or sorted(argv[::2]) != sorted(CYCLE_OPTIONS):
        raise ValueError(usage)
    cycles = {}
    for option, values in zip(argv[::2], argv[1::2]):
        table = {}
        for item in values.split(","):
            name, _, value = item.partition("=")
            if not name or not value.isdigit() or name in table:
                raise ValueError(f"{option}: '{item}' is not CORNER=CYCLES once")
            table[name] = int(value)
        if corner not in table:
            raise ValueError(f"{option} gives no cycles for corner {corner}")
        cycles[option[2:].replace("-", "_")] = table[corner]
    return cycles


def stepped_reference(stop, late_s):
    """ref_in through 100 ohm, 1 ns edges, every edge from PHASE_EDGE on late_s late."""
    points = ["0 0"]
    cycle = 0
    while True:
        start = FIRST_REFERENCE - 0.5e-9 + cycle / F_REF + (late_s if cycle >= PHASE_EDGE else 0.0)
        if start > stop:
            break
        points += [f"{start:.6e} 0", f"{start + 1e-9:.6e} {{vdd}}",
                   f"{start + 10e-9:.6e} {{vdd}}", f"{start + 11e-9:.6e} 0"]
        cycle += 1
    return "vref ref_src 0 pwl(" + " ".join(points) + ")\nrref ref_src ref_in 100\n"


def wire_loads(nets):
    # 10 um between the analog top and the logic, 0.15 fF/um
    return "\n".join(f"cw_{net.replace('[', '_').replace(']', '')} {net} 0 1.5f" for net in nets)


def analog_instance():
    return "xana " + " ".join(["ref_in"] + CONTROLS + FEEDBACK + ["clk_out", "ckv", "vdd", "vdd_dco", "0", "adpll_analog"])


def transistor_deck(stop, title, late_s):
    period = 1 / 600e6
    body = [f".include {spicerun.STDCELLS}", supply_network(), stepped_reference(stop, late_s),
            analog_instance(), logic_instance(), wire_loads(CONTROLS + FEEDBACK),
            # clk_out into 200 fF of MIM
            "xload clk_out 0 cap_cmim w=11.5u l=11.5u",
            TRANSISTOR_OPTIONS,
            f".tran {period / 50:.4e} {stop:.4e} uic",
            ".control", "run",
            "wrdata waves.txt v(ref_in) v(ckv) v(xana.cks) i(vsup_vdd) i(vsup_vdd_dco) v(xana.xdco.p) v(xana.xdco.n)"
            " v(ref_b) v(ckv8) v(xana.smp)",
            "rusage", ".endc"]
    return spicerun.deck(title, "\n".join(body), LEVELS)


def in_place(folder, codes, trim, trk):
    """Frequency of the DCO in the loop with trk held at the whole code trk, and the delays of
    ref_buf, vpa_div8 and the TDC's smp in place.

    The run is the transistor run itself, cut short, with regT at zero so that trk holds its preset.
    A ring with only kit drivers on its code pins ran 1.2 MHz faster than in the loop at
    ss_1v14_125c, so nothing less than the whole deck serves."""
    # a whole code, since the sigma-delta of the tracking filter would dither a fraction
    if isinstance(trk, bool) or not isinstance(trk, int):
        raise ValueError(f"trk is held at a whole code, got {trk!r}")
    folder.mkdir(parents=True, exist_ok=True)
    cosim.compile(folder)
    preset(folder, codes, trim, FCW_FINAL, FCW_FINAL, 0, float(trk), FCW_FINAL * F_REF, regt=0.0)
    start, stop = (time_ns * 1e-9 for time_ns in IN_PLACE_NS)
    run_in(folder, "in_place", transistor_deck(stop, "loop on transistors with trk held",
                                               PHASE_STEPS * trim["step_s"]))
    time_s, ref_in, ckv, _, _, _, tap_p, tap_n, ref_b, ckv8, smp = waves(folder)
    taps = edges.crossings(time_s, tap_p - tap_n, 0.0, "rise")
    measured = loop_measure.mean_frequency(taps, start, stop)
    vdd = spicerun.supply()
    delays = loop_measure.block_delays(rising(time_s, ref_in, vdd), rising(time_s, ref_b, vdd),
                                          rising(time_s, ckv, vdd), rising(time_s, ckv8, vdd),
                                          rising(time_s, smp, vdd), trim["window_s"])
    return measured, delays


def run_in(folder, name, text):
    wall = time.time()
    log = spicerun.run(name, text, folder)
    cosim.check_log(log)
    elapsed = elapsed_seconds(log)
    return log, elapsed if elapsed is not None else time.time() - wall


def elapsed_seconds(log):
    for line in log.splitlines():
        if line.strip().startswith("Total elapsed time"):
            return float(line.split("=")[1].split()[0])
    return None


def rising(time_s, signal, vdd):
    return edges.crossings(time_s, signal, vdd / 2, "rise")


def trk_points(codes):
    """Measured trk codes at the chosen pvt and acq, and their frequencies in Hz."""
    measured = sorted(codes["trk_table_mhz"].items())
    return (np.array([code for code, _ in measured], dtype=float),
            np.array([value for _, value in measured]) * 1e6)


def dco_table(codes):
    """64 trk codes at the preset pvt and acq, interpolated between the measured codes."""
    known, values = trk_points(codes)
    return {code: float(np.interp(code, known, values)) for code in range(64)}


def trk_for(codes, frequency):
    """Fractional trk code for a frequency, from the measured trk table at the chosen pvt and acq."""
    known, values = trk_points(codes)
    if np.any(np.diff(values) <= 0):
        raise spicerun.SimulationError("the trk table does not rise with the code")
    if not values[0] <= frequency <= values[-1]:
        raise spicerun.SimulationError(
            f"{frequency / 1e6:.3f} MHz lies outside the trk range {values[0] / 1e6:.3f} to {values[-1] / 1e6:.3f} MHz")
    return float(np.interp(frequency, values, known))


def regt_of(gain_khz):
    return round(F_REF / (gain_khz * 1e3) * 16) / 16


def step_fcw(regt, preset_trk=None):
    """FCW after the transistor run's step, for the regT in use and, where given, the trk preset."""
    if regt <= 0:
        raise ValueError("regT must be positive")
    lsb = min(STEP_LSB_MAX, math.floor(STEP_MARGIN * 31.5 * 256 / regt))
    if preset_trk is not None:
        room = (preset_trk - RECENTRE_BELOW - TRK_MARGIN) / TRK_OVERSHOOT
        lsb = min(lsb, math.floor(room * 256 / regt))
        if lsb < 1:
            raise ValueError(f"a trk preset of {preset_trk:.2f} leaves no room for an FCW step down")
    return FCW_FINAL - lsb / 256


def preset_values(codes, trim, fcw_start, fcw_final, fcw_cycle, trk, frequency, regt=None):
    """The wrapper's presets; regT comes from the code table's TRK gain unless given."""
    return dict(release_ns=RELEASE_NS, pvt=codes["pvt"], acq=codes["acq"], trk=trk,
                tv_steps=1 / (frequency * trim["step_s"]),
                fcw_start=fcw_start, fcw_final=fcw_final, fcw_cycle=fcw_cycle,
                regt=regt_of(codes["trk_gain_khz"]) if regt is None else regt,
                dco_en=1, cs=trim["cs"], va=trim["va"], gate=1, post_sel=0, realign=1)


def preset(folder, *args, **options):
    return cosim.write_preset(folder, **preset_values(*args, **options))


def transistor_presets(codes, trim, schedule):
    if schedule.late:
        return preset_values(codes, trim, FCW_FINAL, FCW_FINAL, 0, codes["trk_exact"], FCW_FINAL * F_REF)
    fcw = step_fcw(regt_of(codes["trk_gain_khz"]), codes["trk_exact"])
    return preset_values(codes, trim, FCW_FINAL, fcw, schedule.step_at, codes["trk_exact"], FCW_FINAL * F_REF)


def transistor_run(folder, codes, trim, schedule):
    folder.mkdir(parents=True, exist_ok=True)
    cosim.compile(folder)
    cosim.write_preset(folder, **transistor_presets(codes, trim, schedule))
    late = PHASE_STEPS * trim["step_s"] if schedule.late else 0.0
    title = "loop on transistors from a phase step" if schedule.late else "loop on transistors, FCW step"
    return run_in(folder, folder.name, transistor_deck(schedule.stop, title, late))


def model_data(codes, trim, offset, smp_settle, schedule):
    """The step model's input for the transistor run: the same presets and schedule, the DCO's trk
    table shifted by offset, and smp smp_settle after the window (the in-place run's)."""
    trk_codes = sorted(codes["trk_table_mhz"])
    table = {"pvt": codes["pvt"], "acq": codes["acq"], "trk_codes": trk_codes,
             "trk_hz": [codes["trk_table_mhz"][code] * 1e6 for code in trk_codes], "offset_hz": offset,
             "cs": trim["cs"], "va": trim["va"], "step_s": trim["step_s"], "window_s": trim["window_s"],
             "smp_delay_s": trim["window_s"] + smp_settle}
    return {"preset": transistor_presets(codes, trim, schedule), "table": table,
            "first_reference_s": FIRST_REFERENCE, "stop_s": schedule.stop,
            "phase_step_s": PHASE_STEPS * trim["step_s"] if schedule.late else 0.0, "phase_step_edge": PHASE_EDGE}


def model_runs(folder, data, delays):
    """The step model with its DCO started each of delays (s) later, in folders of their own."""
    folder.mkdir(parents=True, exist_ok=True)
    jobs = [(folder / f"start_{index}", dict(data, dco_delay_s=delay)) for index, delay in enumerate(delays)]
    # processes, not threads: the cocotb runner swaps sys.stdout while it runs
    with ProcessPoolExecutor(min(MODEL_WORKERS, len(jobs))) as pool:
        return list(pool.map(step_model_runner.run, *zip(*jobs)))


def edge_read_at(ref_edges, ckr_time):
    """Index of the reference edge that the ckr edge at ckr_time reads, the last one before it."""
    return int(np.searchsorted(ref_edges, ckr_time)) - 1


def locked_edges(ref_edges, ckr_times, schedule):
    """Indices of the reference edges read by ckr locked_from to step_at, before the FCW counts."""
    missing = [ckr for ckr in range(schedule.locked_from, schedule.step_at + 1) if ckr not in ckr_times]
    if missing:
        raise ValueError(f"no ckr {missing} to place the locked cycles")
    return [edge_read_at(ref_edges, ckr_times[ckr]) for ckr in range(schedule.locked_from, schedule.step_at + 1)]


def start_delay(ref_edges, dco_edges, ckr_times, schedule):
    """Delay from the reference edges to the DCO over the locked cycles before the step, its spread
    and the DCO's period there (s)."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    return loop_measure.edge_delay(ref_edges[locked_edges(ref_edges, ckr_times, schedule)], dco_edges)


def phase_response(ref_edges, dco_edges, ckr_times, fcw_used, schedule):
    """Phase of the DCO against the reference at the edges read by ckr step_at + 1 to the end of the
    run, in s, positive where the DCO leads and zero at the mean over the edges of ckr locked_from to
    step_at. ckr_times and fcw_used map each ckr to its time and to the FCW of its reference phase,
    which counts from the edge that the ckr reads to the next."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    dco_edges = np.asarray(dco_edges, dtype=float)
    if ref_edges.size == 0 or dco_edges.size == 0:
        raise ValueError("no reference or DCO edges")
    if schedule.locked_from not in ckr_times:
        raise ValueError(f"no ckr {schedule.locked_from} to place the locked cycles")
    first = edge_read_at(ref_edges, ckr_times[schedule.locked_from])
    last = first + schedule.cycles - schedule.locked_from
    if last >= ref_edges.size or ref_edges[last] >= dco_edges[-1]:
        raise ValueError(f"the edges end before ckr {schedule.cycles}")
    fcws = []
    for ckr in range(schedule.locked_from, schedule.cycles):
        if ckr not in ckr_times or ckr not in fcw_used:
            raise ValueError(f"no ckr {ckr} for the FCW of its reference cycle")
        if edge_read_at(ref_edges, ckr_times[ckr]) != first + ckr - schedule.locked_from:
            raise ValueError(f"ckr {ckr} does not read the reference edge after the last ckr's")
        fcws.append(fcw_used[ckr])
    before = schedule.step_at - schedule.locked_from + 1
    error = loop_measure.loop_phase_error(ref_edges[first:last + 1], dco_edges, fcws, range(before))
    return error[before:]


def settling(ref_edges, dco_edges, fcw, step_s, locked):
    """Phase of the DCO at each reference edge against the reference, in TDC steps (positive where
    the DCO leads), from two edges before the phase step to the last settled edge (indices into
    ref_edges, locked the settled ones). Returns the phase step as the DCO first sees it, the
    largest shift of the settled phase from the phase held before the step, the cycles after the step
    until the phase stays within SETTLE_TOLERANCE of its settled mean, and the margin of the settled
    cycles over that."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    first = PHASE_EDGE - 2
    if locked[0] <= PHASE_EDGE or list(locked) != list(range(locked[0], locked[-1] + 1)):
        raise ValueError(f"settled edges {list(locked)} do not follow the phase step at edge {PHASE_EDGE}")
    if abs(ref_edges[PHASE_EDGE] - ref_edges[PHASE_EDGE - 1] - 1 / F_REF) < 0.5 * PHASE_STEPS * step_s:
        raise ValueError("the reference edges do not show the phase step where it was placed")
    excess, period = loop_measure.reference_phase(ref_edges[first:locked[-1] + 1], dco_edges, fcw)
    error = excess * period / step_s
    before = float(np.mean(error[:PHASE_EDGE - first]))
    settled = error[locked[0] - first:]
    tail = error[PHASE_EDGE - first:] - np.mean(settled)
    cycles = loop_measure.settled_from(tail, SETTLE_TOLERANCE)
    return {"phase_step_steps": float(error[PHASE_EDGE - first] - before),
            "phase_shift_steps": float(np.max(np.abs(settled - before))),
            "settling_cycles": cycles,
            "settle_margin_cycles": locked[0] - PHASE_EDGE - cycles}


def waves(folder):
    """time, ref_in, ckv, cks, i(vdd), i(vdd_dco), p, n, ref_b, ckv8 and smp of a transistor deck."""
    return spicerun.read_wrdata(folder / "waves.txt", 10)


def count_errors(records, cks_edges, ckv_edges):
    """Cycles whose R_V advance differs from the DCO edges counted between their cks edges."""
    errors = 0
    checked = 0
    for previous, record in zip(records, records[1:]):
        window = cks_edges[(cks_edges > previous.time_ns * 1e-9 - 20e-9) & (cks_edges < record.time_ns * 1e-9)]
        if len(window) < 2:
            continue
        start, stop = window[-2], window[-1]
        counted = int(np.sum((ckv_edges > start) & (ckv_edges <= stop)))
        checked += 1
        errors += int((record.r_v - previous.r_v) % 256 != counted)
    if checked < SETTLED - 2:
        raise spicerun.SimulationError(f"only {checked} cycles could be checked for the count")
    return errors


def run_edges(folder, vdd, schedule):
    """Waves, trace and edges of a transistor run, with the reference edges of its locked cycles."""
    time_s, ref_in, ckv, cks, i_vdd, i_dco, tap_p, tap_n, ref_b, *_ = waves(folder)
    records = cosim.read_trace(folder)
    by_ckr = {record.ckr: record for record in records}
    missing = [ckr for ckr in schedule.locked() if ckr not in by_ckr]
    if missing:
        raise spicerun.SimulationError(f"{folder.name}: no ckr {missing}")
    ckv_edges = rising(time_s, ckv, vdd)
    ref_edges = rising(time_s, ref_in, vdd)
    run = {"time": time_s, "i_vdd": i_vdd, "i_dco": i_dco, "records": records, "by_ckr": by_ckr,
           "ckv": ckv_edges, "ref": ref_edges, "ref_b": rising(time_s, ref_b, vdd),
           "taps": edges.crossings(time_s, tap_p - tap_n, 0.0, "rise"),
           "errors": count_errors(records, rising(time_s, cks, vdd), ckv_edges)}
    run["locked"] = [edge_read_at(ref_edges, by_ckr[ckr].time_ns * 1e-9) for ckr in schedule.locked()]
    return run


def trk_held(records, preset_trk, start, stop):
    """Mean trk over start to stop (s), from the logic's trace, starting from the preset's code."""
    return loop_measure.held_mean([record.time_ns * 1e-9 for record in records], [record.trk for record in records],
                                  round(preset_trk), start, stop)


def analyse_settling(folder, vdd, preset_trk, step_s, schedule, fcw):
    """Settling from the phase step; wander, the loop's phase error, spur and power over the settled
    cycles; the count over every cycle."""
    run = run_edges(folder, vdd, schedule)
    try:
        settle = settling(run["ref"], run["ckv"], fcw, step_s, run["locked"])
    except ValueError as error:
        raise spicerun.SimulationError(f"settling: {error}") from error
    ref_locked = run["ref"][run["locked"][0]:run["locked"][-1] + 1]
    ckv_locked = run["ckv"][(run["ckv"] >= ref_locked[0]) & (run["ckv"] <= ref_locked[-1])]
    start, stop = ref_locked[0], ref_locked[-1]
    power = (loop_measure.average_power_mw(run["time"], run["i_vdd"], vdd, start, stop)
             + loop_measure.average_power_mw(run["time"], run["i_dco"], vdd, start, stop))
    wander = loop_measure.lock_wander_ps(ref_locked, run["ckv"], fcw, len(ref_locked))
    # the loop's own phase error as its TDC reads it; the DCO's phase itself may come to rest up to
    # about a step from where it was before the phase step, since the TDC cannot tell positions
    # within a step
    by_ckr = run["by_ckr"]
    locked_phe = max(abs(by_ckr[ckr].phe) * by_ckr[ckr].t_v for ckr in schedule.locked())
    trk_locked = trk_held(run["records"], preset_trk, start, stop)
    return run["errors"], {
        "phase_step_steps": f"{settle['phase_step_steps']:.3f}",
        "settling_cycles": settle["settling_cycles"],
        "settle_margin_cycles": settle["settle_margin_cycles"],
        "final_phase_error_steps": f"{locked_phe:.3f}",
        "phase_shift_steps": f"{settle['phase_shift_steps']:.3f}",
        "lock_wander_ps": f"{wander:.2f}",
        "locked_cycles": ref_locked.size - 1,
        "transistor_wander_ps": f"{wander:.2f}",
        "locked_wander_steps": f"{wander * 1e-12 / step_s:.3f}",
        "ref_spur_dbc": f"{loop_measure.ref_spur_dbc(ckv_locked, F_REF)[0]:.1f}",
        "power_analog_mw": f"{power:.3f}",
        "locked_mhz": f"{loop_measure.mean_frequency(run['taps'], start, stop) / 1e6:.4f}",
        "preset_error_codes": f"{trk_locked - preset_trk:.2f}"}


def analyse_step(folder, vdd, preset_trk, trk_gain_hz, step_s, schedule):
    """The step run's locked cycles, the DCO's own frequency change per trk code after the FCW step
    against the TRK gain of the code table, the loop's phase error after the step and the delay from
    the reference to the DCO before it."""
    run = run_edges(folder, vdd, schedule)
    ref_edges, taps, records = run["ref"], run["taps"], run["records"]
    start, stop = ref_edges[run["locked"][0]], ref_edges[run["locked"][-1]]
    wander = loop_measure.lock_wander_ps(ref_edges[run["locked"][0]:run["locked"][-1] + 1], run["ckv"], FCW_FINAL,
                                         len(run["locked"]))

    # correction: the last two reference cycles that have DCO edges after them
    ref_usable = ref_edges[ref_edges < taps[-1]]
    if ref_usable.size < 3 or ref_usable[-3] <= stop:
        raise spicerun.SimulationError("step run ends before two cycles after the FCW step")
    after_start, after_stop = ref_usable[-3], ref_usable[-1]
    f_locked = loop_measure.mean_frequency(taps, start, stop)
    f_after = loop_measure.mean_frequency(taps, after_start, after_stop)
    trk_locked = trk_held(records, preset_trk, start, stop)
    trk_after = trk_held(records, preset_trk, after_start, after_stop)
    gain = loop_measure.code_gain(f_locked, trk_locked, f_after, trk_after)

    # phase error after the step, which must peak two cycles or more before the run ends; its top is
    # flat within the locked wander over a few cycles, so the peak is where it first comes that close
    ckr_times = {record.ckr: record.time_ns * 1e-9 for record in records}
    try:
        response = phase_response(ref_edges, run["ckv"], ckr_times, {record.ckr: record.fcw for record in records},
                                  schedule)
        delay, spread, period = start_delay(run["ref_b"], run["ckv"], ckr_times, schedule)
    except ValueError as error:
        raise spicerun.SimulationError(f"step run: {error}") from error
    peak = loop_measure.peak_cycle(response, wander * 1e-12)
    if peak > response.size - 3:
        raise spicerun.SimulationError(f"the transistors' phase error peaks at cycle {peak + 1} of {response.size} "
                                       "after the FCW step, without two cycles after it")
    step = {"frequency_hz": f_locked, "trk": trk_locked, "response": response, "peak": peak,
            "wander": wander * 1e-12, "delay": delay, "spread": spread, "period": period}
    return run["errors"], step, {
        "step_locked_wander_ps": f"{wander:.2f}",
        "step_locked_mhz": f"{f_locked / 1e6:.4f}",
        "step_trk_least": min(record.trk for record in records),
        "trk_change_codes": f"{trk_after - trk_locked:.2f}",
        "correction_khz_per_code": f"{gain / 1e3:.2f}",
        "correction_gain_ratio": f"{gain / trk_gain_hz:.3f}",
        "step_locked_delay_ps": f"{delay * 1e12:.1f}",
        "step_locked_delay_spread_ps": f"{spread * 1e12:.1f}"}


def model_comparison(folder, codes, trim, smp_settle, step, schedule):
    """The step run in the model from the transistors' presets, its DCO at the transistors' locked
    frequency and started so that it reproduces their delay from reference to DCO over the locked
    cycles, or from either side of a tap boundary as well where the delay lies within its spread of
    one. Prints the span of the figure over these starts and the worst start's response."""
    known, values = trk_points(codes)
    offset = step["frequency_hz"] - float(np.interp(step["trk"], known, values))
    print(f"model_offset_khz = {offset / 1e3:.1f}")
    data = model_data(codes, trim, offset, smp_settle, schedule)

    # the model's delay at no start delay, from which the start moves it one for one
    (probe,) = model_runs(folder / "probe", data, [0.0])
    probe_delay, _, period = start_delay(probe["reference"], probe["dco"], probe["ckr"], schedule)
    margin = loop_measure.tap_margin(step["delay"], step["period"], trim["window_s"], trim["step_s"])
    delays = loop_measure.start_delays(step["delay"], probe_delay, period, margin, step["spread"])
    print(f"model_tap_margin_ps = {margin * 1e12:.1f}")
    print(f"model_candidates = {len(delays)}")

    figures, responses = [], []
    for delay, run in zip(delays, model_runs(folder, data, delays)):
        reached = start_delay(run["reference"], run["dco"], run["ckr"], schedule)[0]
        wanted = (probe_delay + delay) % period
        if abs((reached - wanted + period / 2) % period - period / 2) > trim["step_s"] / 16:
            raise spicerun.SimulationError(f"the model started {delay * 1e12:.1f} ps late held its DCO "
                                           f"{reached * 1e12:.1f} ps after the reference, not {wanted * 1e12:.1f} ps")
        responses.append(phase_response(run["reference"], run["dco"], run["ckr"],
                                        {ckr: line["fcw"] for ckr, line in run["trace"].items()}, schedule))
        figures.append(loop_measure.model_error_pct(step["response"], responses[-1]))
    worst = loop_measure.worst_candidate(figures)
    for cycle, (transistor, model) in enumerate(zip(step["response"], responses[worst]), start=1):
        print(f"step_transistor_ps_{cycle} = {transistor * 1e12:.2f}")
        print(f"step_model_ps_{cycle} = {model * 1e12:.2f}")
    print(f"step_transistor_peak_cycle = {step['peak'] + 1}")
    print(f"step_model_peak_cycle = {loop_measure.peak_cycle(responses[worst], step['wander']) + 1}")
    print(f"model_start_delay_ps = {delays[worst] * 1e12:.1f}")
    print(f"model_error_min_pct = {min(figures):.1f}")
    print(f"model_error_pct = {figures[worst]:.1f}")


def block_presets(folder):
    """Codes, trim and in-place delays of this corner, with the trk preset for 600 MHz in the loop."""
    with ThreadPoolExecutor(2) as pool:
        codes = pool.submit(dco_codes.find_codes, FCW_FINAL * F_REF / 1e6, folder / "dco", 12, 2)
        trim = pool.submit(tdc.trim_search, folder / "tdc")
        codes, trim = codes.result(), trim.result()
    print(f"trim_cs = {trim['cs']}")
    print(f"trim_va = {trim['va']}")
    print(f"tdc_step_ps = {trim['step_s'] * 1e12:.2f}")
    print(f"trk_gain_khz = {codes['trk_gain_khz']:.2f}")
    print(f"preset_pvt = {codes['pvt']}")
    print(f"preset_acq = {codes['acq']}")

    # trk and the integral start from the code that gives 600 MHz in place, not on ideal supplies:
    # the table less the offset of the ring in place at the searched code, against its own run
    measured, delays = in_place(folder / "in_place", codes, trim, codes["trk"])
    offset = measured - codes["f_mhz"] * 1e6
    lock_codes = dict(codes, trk_exact=trk_for(codes, FCW_FINAL * F_REF - offset))
    print(f"dco_offset_khz = {offset / 1e3:.1f}")
    print(f"dco_offset_trk_steps = {offset / (codes['trk_gain_khz'] * 1e3):.2f}")
    print(f"preset_trk = {lock_codes['trk_exact']:.3f}")
    print(f"fcw_step_lsb = {round((FCW_FINAL - step_fcw(regt_of(codes['trk_gain_khz']), lock_codes['trk_exact'])) * 256)}")
    for name, value in delays.items():
        print(f"in_place_{name[:-2]}_ps = {value * 1e12:.1f}")
    return lock_codes, trim, delays


def main():
    folder = spicerun.workdir()
    vdd = spicerun.supply()
    cycles = corner_cycles(sys.argv[1:], os.environ.get("SIGNOFF_CORNER", ""))
    settling_schedule = Schedule(settle=cycles["settle"])
    step_schedule = Schedule(after_step=cycles["after_step"])
    begin = time.time()
    print(f"settle_cycles_allowed = {settling_schedule.settle}")
    print(f"settling_run_cycles = {settling_schedule.cycles}")
    print(f"step_run_cycles = {step_schedule.cycles}")
    codes, trim, delays = block_presets(folder)

    # the settling run and the step run side by side
    with ThreadPoolExecutor(2) as pool:
        settling_job = pool.submit(transistor_run, folder / "settling", codes, trim, settling_schedule)
        step_job = pool.submit(transistor_run, folder / "step", codes, trim, step_schedule)
        settling_elapsed, step_elapsed = settling_job.result()[1], step_job.result()[1]
    settling_errors, results = analyse_settling(folder / "settling", vdd, codes["trk_exact"], trim["step_s"],
                                                settling_schedule, FCW_FINAL)
    step_errors, step, step_results = analyse_step(folder / "step", vdd, codes["trk_exact"],
                                                   codes["trk_gain_khz"] * 1e3, trim["step_s"], step_schedule)
    print(f"transistor_count_errors = {settling_errors + step_errors}")
    for name, value in {**results, **step_results}.items():
        print(f"{name} = {value}")
    print(f"settling_elapsed_s = {settling_elapsed:.0f}")
    print(f"step_elapsed_s = {step_elapsed:.0f}")

    model_comparison(folder / "model_step", codes, trim, delays["smp_settle_s"], step, step_schedule)
    print(f"bench_wall_s = {time.time() - begin:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, cosim.CosimError, step_model_runner.StepModelError, ValueError,
            OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
