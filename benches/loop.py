"""Loop bench: the DCO and TDC measured at the corner, then the whole loop on transistors with the logic
in d_cosim, released from preset codes, given a reference phase step of a few TDC steps, run until
settled, held for ten settled cycles and then stepped down in FCW; the same run in the loop model,
compared on the FCW step.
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
# with the pipeline cut of the tracking path, trk answers the FCW step a cycle late, and fewer than
# eight cycles after it left a response of about 10 ps, on which one bank step read as 40 % error
AFTER_STEP = 8
SETTLE_TOLERANCE = 0.25
# the fcw step down, at most 1/8 and within 80 % of half the trk range, beyond which the logic
# restarts at PVT
STEP_LSB_MAX = 32
STEP_MARGIN = 0.8
# start delays of the step model's DCO within one TDC step
SHIFTS = 16
MODEL_WORKERS = 4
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


class Schedule:
    """Reference cycles of a transistor run, counted as ckr counts them, and the edges read at
    ckr locked_from to locked_to as its locked or settled cycles. With settle, the settling run: the
    reference late from PHASE_EDGE on, settle cycles, then SETTLED settled cycles. Without, the step
    run: started in lock, four locked cycles, the FCW write at ckr STEP_AT and AFTER_STEP cycles."""

    def __init__(self, settle=None):
        if settle is None:
            self.settle, self.late = None, False
            self.locked_from, self.step_at = LOCKED_FROM, STEP_AT
            self.locked_to = STEP_AT + 1
            self.cycles = STEP_AT + AFTER_STEP
        else:
            if isinstance(settle, bool) or not isinstance(settle, int) or settle < 1:
                raise ValueError(f"settle must be a whole number of cycles, got {settle!r}")
            self.settle, self.late = settle, True
            self.locked_from, self.step_at = PHASE_EDGE + settle, None
            self.locked_to = self.locked_from + SETTLED
            self.cycles = self.locked_to + 1
        self.stop = FIRST_REFERENCE + self.cycles / F_REF + 2e-9

    def locked(self):
        return range(self.locked_from, self.locked_to + 1)


def settle_cycles(argv, corner):
    """Settling cycles of this corner from '--settle tt=N,ss_1v14_125c=N,...' on the command line."""
    if len(argv) != 2 or argv[0] != "--settle":
        raise ValueError("usage: loop.py --settle CORNER=CYCLES,...")
    table = {}
    for item in argv[1].split(","):
        name, _, value = item.partition("=")
        if not name or not value.isdigit():
            raise ValueError(f"--settle: '{item}' is not CORNER=CYCLES")
        table[name] = int(value)
    if corner not in table:
        raise ValueError(f"--settle gives no cycles for corner {corner}")
    return table[corner]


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
    """Frequency of the DCO in the loop with trk held at round(trk), the code held, and the delays of
    ref_buf, vpa_div8 and the TDC's smp in place.

    The run is the transistor run itself, cut short, with regT at zero so that trk holds its preset.
    A ring with only kit drivers on its code pins ran 1.2 MHz faster than in the loop at
    ss_1v14_125c, so nothing less than the whole deck serves."""
    folder.mkdir(parents=True, exist_ok=True)
    cosim.compile(folder)
    # a whole code, since the sigma-delta of the tracking filter would dither a fraction
    held = round(trk)
    preset(folder, codes, trim, FCW_FINAL, FCW_FINAL, 0, float(held), FCW_FINAL * F_REF, regt=0.0)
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
    return measured, held, delays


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


def step_fcw(regt):
    """FCW after the transistor run's step, for the regT in use."""
    if regt <= 0:
        raise ValueError("regT must be positive")
    return FCW_FINAL - min(STEP_LSB_MAX, math.floor(STEP_MARGIN * 31.5 * 256 / regt)) / 256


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
    fcw = step_fcw(regt_of(codes["trk_gain_khz"]))
    return preset_values(codes, trim, FCW_FINAL, fcw, schedule.step_at, codes["trk_exact"], FCW_FINAL * F_REF)


def transistor_run(folder, codes, trim, schedule):
    folder.mkdir(parents=True, exist_ok=True)
    cosim.compile(folder)
    cosim.write_preset(folder, **transistor_presets(codes, trim, schedule))
    late = PHASE_STEPS * trim["step_s"] if schedule.late else 0.0
    title = "loop on transistors from a phase step" if schedule.late else "loop on transistors, FCW step"
    return run_in(folder, folder.name, transistor_deck(schedule.stop, title, late))


def model_step_run(folder, codes, trim, offset, smp_settle, transistor_phe, schedule):
    """The transistor run in the loop model, from the same presets and phase step, with the DCO's trk
    table shifted by offset (the transistors' over their settled cycles) and smp smp_settle after the
    window (the in-place run's); the model's reference and DCO edges, ckr times and trace.

    Where the DCO sits within a TDC step decides when the quantised PHE moves, so the model runs
    with its DCO started SHIFTS times, evenly within one step, and keeps the run whose PHE over the
    settled cycles matches the transistors' (transistor_phe, {ckr: PHE}): the transistors' sub-step
    phase as their own TDC read it. Where several match equally, those whose whole trace is the
    commonest among them, the likeliest outcome, and of those the middle of the longest run.
    Returns the kept run, its shift in steps and its PHE mismatch over the settled cycles."""
    folder.mkdir(parents=True, exist_ok=True)
    trk_codes = sorted(codes["trk_table_mhz"])
    table = {"pvt": codes["pvt"], "acq": codes["acq"], "trk_codes": trk_codes,
             "trk_hz": [codes["trk_table_mhz"][code] * 1e6 for code in trk_codes], "offset_hz": offset,
             "cs": trim["cs"], "va": trim["va"], "step_s": trim["step_s"], "window_s": trim["window_s"],
             "smp_delay_s": trim["window_s"] + smp_settle}
    data = {"preset": transistor_presets(codes, trim, schedule), "table": table,
            "first_reference_s": FIRST_REFERENCE, "stop_s": schedule.stop,
            "phase_step_s": PHASE_STEPS * trim["step_s"] if schedule.late else 0.0, "phase_step_edge": PHASE_EDGE}
    # processes, not threads: the cocotb runner swaps sys.stdout while it runs
    jobs = [(folder / f"shift_{shift}", dict(data, dco_delay_s=shift * trim["step_s"] / SHIFTS))
            for shift in range(SHIFTS)]
    with ProcessPoolExecutor(MODEL_WORKERS) as pool:
        runs = list(pool.map(step_model_runner.run, *zip(*jobs)))
    scores, histories = [], []
    for run in runs:
        scores.append(loop_measure.trace_mismatch({ckr: line["phe"] for ckr, line in run["trace"].items()},
                                                  transistor_phe, range(schedule.locked_from, schedule.step_at + 1)))
        histories.append(tuple((ckr, line["phe"], line["trk"]) for ckr, line in sorted(run["trace"].items())))
    chosen = loop_measure.typical_start(scores, histories)
    return runs[chosen], chosen / SHIFTS, scores[chosen]


def edge_read_at(ref_edges, ckr_time):
    """Index of the reference edge that the ckr edge at ckr_time reads, the last one before it."""
    return int(np.searchsorted(ref_edges, ckr_time)) - 1


def step_response(ref_edges, dco_edges, ckr_times, schedule):
    """DCO output phase after the FCW step against the settled cycles, in s, at every reference edge
    that has DCO edges after it; ckr_times maps a ckr cycle to its time."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    missing = [ckr for ckr in schedule.locked() if ckr not in ckr_times]
    if missing:
        raise ValueError(f"no ckr {missing} to place the settled cycles")
    locked = [edge_read_at(ref_edges, ckr_times[ckr]) for ckr in schedule.locked()]
    last = int(np.searchsorted(ref_edges, dco_edges[-1])) - 1
    after = list(range(locked[-1] + 1, last + 1))
    return loop_measure.output_phase_deviation(ref_edges, dco_edges, locked, after)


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
    time_s, ref_in, ckv, cks, i_vdd, i_dco, tap_p, tap_n, *_ = waves(folder)
    records = cosim.read_trace(folder)
    by_ckr = {record.ckr: record for record in records}
    missing = [ckr for ckr in schedule.locked() if ckr not in by_ckr]
    if missing:
        raise spicerun.SimulationError(f"{folder.name}: no ckr {missing}")
    ckv_edges = rising(time_s, ckv, vdd)
    ref_edges = rising(time_s, ref_in, vdd)
    run = {"time": time_s, "i_vdd": i_vdd, "i_dco": i_dco, "records": records, "by_ckr": by_ckr,
           "ckv": ckv_edges, "ref": ref_edges, "taps": edges.crossings(time_s, tap_p - tap_n, 0.0, "rise"),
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
    """The step run's locked cycles, then the DCO's own frequency change per trk code after the FCW
    step against the TRK gain of the code table, and its output phase after the step."""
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
    response = step_response(ref_edges, run["ckv"], {record.ckr: record.time_ns * 1e-9 for record in records},
                             schedule)
    locked = {"frequency_hz": f_locked, "trk": trk_locked, "phe": {record.ckr: record.phe for record in records}}
    return run["errors"], response, locked, {
        "step_locked_wander_ps": f"{wander:.2f}",
        "step_locked_mhz": f"{f_locked / 1e6:.4f}",
        "trk_change_codes": f"{trk_after - trk_locked:.2f}",
        "correction_khz_per_code": f"{gain / 1e3:.2f}",
        "correction_gain_ratio": f"{gain / trk_gain_hz:.3f}"}


def main():
    folder = spicerun.workdir()
    vdd = spicerun.supply()
    settling_schedule = Schedule(settle_cycles(sys.argv[1:], os.environ.get("SIGNOFF_CORNER", "")))
    step_schedule = Schedule()
    begin = time.time()

    # blocks at this corner, measured in this folder; the run starts from the codes found for 600 MHz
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
    print(f"fcw_step_lsb = {round((FCW_FINAL - step_fcw(regt_of(codes['trk_gain_khz']))) * 256)}")
    print(f"settle_cycles_allowed = {settling_schedule.settle}")
    print(f"settling_run_cycles = {settling_schedule.cycles}")
    print(f"step_run_cycles = {step_schedule.cycles}")

    # trk and the integral start from the code that gives 600 MHz in place, not on ideal supplies: the
    # table less the offset of the ring in place at the table's code for 600 MHz
    target = FCW_FINAL * F_REF
    measured, held, delays = in_place(folder / "in_place", codes, trim, trk_for(codes, target))
    offset = measured - dco_table(codes)[held]
    lock_codes = dict(codes, trk_exact=trk_for(codes, target - offset))
    print(f"dco_offset_khz = {offset / 1e3:.1f}")
    print(f"dco_offset_trk_steps = {offset / (codes['trk_gain_khz'] * 1e3):.2f}")
    print(f"preset_trk = {lock_codes['trk_exact']:.3f}")
    for name, value in delays.items():
        print(f"in_place_{name[:-2]}_ps = {value * 1e12:.1f}")

    # the settling run and the step run side by side
    with ThreadPoolExecutor(2) as pool:
        settling_job = pool.submit(transistor_run, folder / "settling", lock_codes, trim, settling_schedule)
        step_job = pool.submit(transistor_run, folder / "step", lock_codes, trim, step_schedule)
        settling_elapsed, step_elapsed = settling_job.result()[1], step_job.result()[1]
    settling_errors, results = analyse_settling(folder / "settling", vdd, lock_codes["trk_exact"], trim["step_s"],
                                                settling_schedule, FCW_FINAL)
    step_errors, response, locked, step_results = analyse_step(folder / "step", vdd, lock_codes["trk_exact"],
                                                               codes["trk_gain_khz"] * 1e3, trim["step_s"],
                                                               step_schedule)
    print(f"transistor_count_errors = {settling_errors + step_errors}")
    for name, value in {**results, **step_results}.items():
        print(f"{name} = {value}")
    print(f"settling_elapsed_s = {settling_elapsed:.0f}")
    print(f"step_elapsed_s = {step_elapsed:.0f}")

    # the step run in the model, compared on the DCO's output phase after the FCW step; the model's
    # DCO runs at the transistors' frequency over the locked cycles at their mean trk code
    known, values = trk_points(codes)
    model_offset = locked["frequency_hz"] - float(np.interp(locked["trk"], known, values))
    print(f"model_offset_khz = {model_offset / 1e3:.1f}")
    model, shift, mismatch = model_step_run(folder / "model_step", lock_codes, trim, model_offset,
                                            delays["smp_settle_s"], locked["phe"], step_schedule)
    print(f"model_shift_steps = {shift:.4f}")
    print(f"model_phe_mismatch = {mismatch:.4f}")
    model_response = step_response(model["reference"], model["dco"], model["ckr"], step_schedule)
    cycles = min(len(response), len(model_response))
    if cycles < 3:
        raise spicerun.SimulationError(f"{cycles} reference cycles after the FCW step to compare, 3 needed")
    for cycle in range(cycles):
        print(f"step_transistor_ps_{cycle + 1} = {response[cycle] * 1e12:.2f}")
        print(f"step_model_ps_{cycle + 1} = {model_response[cycle] * 1e12:.2f}")
    print(f"model_error_pct = {loop_measure.model_error_pct(response[:cycles], model_response[:cycles]):.1f}")
    print(f"bench_wall_s = {time.time() - begin:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, cosim.CosimError, step_model_runner.StepModelError, ValueError,
            OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
