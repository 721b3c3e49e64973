"""Loop bench: the DCO and TDC measured at the corner, then the loop in ngspice with the logic in d_cosim.

The whole transistor loop costs about 150 ms a time point, so a run until settled (330 reference
cycles) would take over half a day a corner. The bench therefore makes the two runs that stand in for
it: the settling run, on event stand-ins for the oscillator, dividers, TDC and ref_buf fitted to this
corner's DCO and TDC runs, with the logic behind its kit cells, started in lock and then given a
reference phase step of a few TDC steps; and a run of ten reference cycles with every block as
transistors, started in lock at FCW 12 and stepped down by up to 1/8.
"""

import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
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
STEP_CYCLE = 6
PHASE_STEP = 4
SETTLE_CYCLES = 36
LAST = 10
RELEASE_NS = 5.0
# The transistor run holds four locked cycles, the step, and eight cycles after it: with the pipeline
# cut of the tracking path, trk answers the step a cycle later, and ten cycles left a response of
# about 10 ps, on which the model comparison read one bank step's error as 40 %.
TRANSISTOR_CYCLES = 13
# the fcw step down, at most 1/8 and within 80 % of half the trk range, beyond which the logic
# restarts at PVT
STEP_LSB_MAX = 32
STEP_MARGIN = 0.8
# the transistor run ends a little after its last reference edge
FIRST_REFERENCE = 2.5e-9
TRANSISTOR_STOP = FIRST_REFERENCE + TRANSISTOR_CYCLES / F_REF + 2e-9
# start delays of the step model's DCO within one TDC step
SHIFTS = 16
# clock-to-output delay of the vpa_div8 stand-in's flip-flops (benches/models/vpa_div8_behav.sp)
STAND_IN_FLOP = 20e-12
STEP_AT = 5
LOCKED_FROM = 2
IN_PLACE_NS = (25, 40)
# ngspice cuts trtol from 7 to 1 wherever an XSPICE device (d_cosim, a bridge) is present; xtrtol keeps
# the transistor decks at the 7 of every other deck of the benches. On the first 18 ns of the
# transistor deck at tt that took 42 % less CPU, and the ring ran 0.045 % slower, which the in-place
# offset takes up (ad hoc runs). The settling run keeps trtol at 1: with 7 its event stand-ins
# met rejected time steps that Icarus cannot step back from ('time reversal', loop bench at tt).
TRANSISTOR_OPTIONS = ".options method=trap klu xtrtol=7"
SETTLING_OPTIONS = ".options method=trap klu"

LEVELS = ["spice/dco.sp", "spice/tdc.sp", "spice/adpll_analog.sp", "spice/logic_io.sp"]
MODELS = ["benches/models/dco_behav.sp", "benches/models/vpa_div8_behav.sp", "benches/models/tdc_behav.sp",
          "benches/models/ref_buf_behav.sp"]


def bus(name, width):
    return [f"{name}[{bit}]" for bit in range(width - 1, -1, -1)]


CODES = bus("pvt", 5) + bus("acq", 5) + bus("trk", 6)
SETTINGS = bus("cs", 2) + bus("va", 2) + ["gate"] + bus("post_sel", 2) + ["div_rst"]
CONTROLS = ["dco_en"] + CODES + SETTINGS
LOGIC_OUTPUTS = CODES + ["dco_en"] + SETTINGS
TDC_Q = bus("tdc_q", 30)
FEEDBACK = ["ref_b", "ckr", "ckv8"] + bus("vpa_q", 3) + TDC_Q


def flat(net):
    return net.replace("[", "").replace("]", "")


def logic_instance():
    return "xlogic " + " ".join(FEEDBACK + LOGIC_OUTPUTS + ["vdd_logic", "0", "logic_io"])


def ideal_supplies():
    # the stand-ins draw no current that matters, and a ringing package would only cost time steps
    return "\n".join(f"vsup_{net} {net} 0 {{vdd}}" for net in ("vdd", "vdd_dco", "vdd_logic"))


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


def reference_source():
    return "vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 9n 20n)\nrref ref_src ref_in 100\n"


def stepped_reference(cycles, step_s):
    """The reference with every edge from STEP_CYCLE on late by STEP_S, and a mark source that puts a
    time point just after each of its crossings, so ref_b lands within a few ps."""
    stop = 2e-9 + (cycles + 0.5) / F_REF
    ref, mark = ["0 0"], ["0 0"]
    for cycle in range(cycles + 1):
        start = 2e-9 + cycle / F_REF + (step_s if cycle >= STEP_CYCLE else 0.0)
        ref += [f"{start:.6e} 0", f"{start + 1e-9:.6e} {{vdd}}",
                f"{start + 10e-9:.6e} {{vdd}}", f"{start + 11e-9:.6e} 0"]
        mark += [f"{start + 0.501e-9:.6e} 0", f"{start + 0.502e-9:.6e} 1",
                 f"{start + 10.5e-9:.6e} 1", f"{start + 10.501e-9:.6e} 0"]
    return ("vref ref_src 0 pwl(" + " ".join(ref) + ")\n" + "rref ref_src ref_in 100\n"
            + "vmark mark 0 pwl(" + " ".join(mark) + ")\n" + "rmark mark 0 1k\n"), stop


def wire_loads(nets):
    # 10 um between the analog top and the logic, 0.15 fF/um
    return "\n".join(f"cw_{net.replace('[', '_').replace(']', '')} {net} 0 1.5f" for net in nets)


def analog_instance():
    return "xana " + " ".join(["ref_in"] + CONTROLS + FEEDBACK + ["clk_out", "ckv", "vdd", "vdd_dco", "0", "adpll_analog"])


def transistor_deck(stop, title):
    source = reference_source()
    period = 1 / 600e6
    body = [f".include {spicerun.STDCELLS}", supply_network(), source,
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


def in_place(folder, codes, trim):
    """Frequency of the DCO in the loop less that of the code table, at the table's trk for 600 MHz,
    and the delays of the transistor blocks that the settling run's stand-ins take.

    The run is the transistor run itself, cut short, with regT at zero so that trk holds its preset.
    A ring with only kit drivers on its code pins ran 1.2 MHz faster than in the loop at
    ss_1v14_125c, so nothing less than the whole deck serves."""
    folder.mkdir(parents=True, exist_ok=True)
    cosim.compile(folder)
    trk = trk_for(codes, FCW_FINAL * F_REF)
    preset(folder, codes, trim, FCW_FINAL, FCW_FINAL, 0, trk, FCW_FINAL * F_REF, regt=0.0)
    run_in(folder, "in_place", transistor_deck(IN_PLACE_NS[1] * 1e-9, "loop on transistors with trk held"))
    time_s, ref_in, ckv, _, _, _, tap_p, tap_n, ref_b, ckv8, smp = waves(folder)
    taps = edges.crossings(time_s, tap_p - tap_n, 0.0, "rise")
    measured = loop_measure.mean_frequency(taps, IN_PLACE_NS[0] * 1e-9, IN_PLACE_NS[1] * 1e-9)
    vdd = spicerun.supply()
    delays = loop_measure.stand_in_delays(rising(time_s, ref_in, vdd), rising(time_s, ref_b, vdd),
                                          rising(time_s, ckv, vdd), rising(time_s, ckv8, vdd),
                                          rising(time_s, smp, vdd), trim["window_s"])
    return measured - dco_table(codes)[round(trk)], delays


def settling_deck(cycles, trim, delays):
    """Stand-ins fitted to this corner's DCO and TDC runs and to the delays of the in-place run,
    joined by digital nodes; the logic as in the transistor runs, behind its kit cells; the reference
    phase steps by PHASE_STEP TDC steps."""
    source, stop = stepped_reference(cycles, PHASE_STEP * trim["step_s"])
    digital = ["d_" + flat(net) for net in FEEDBACK]
    analog = [flat(net) for net in FEEDBACK]
    body = [f".include {spicerun.STDCELLS}", ".include dco_table.inc", ideal_supplies(), source,
            f"xref ref_in smp d_ckv d_ref_b d_cks d_ckr vdd 0 ref_buf_behav_core delay={delays['ref_b_s']:.4e}",
            "xtdc d_ckv d_ref_b smp " + " ".join("d_" + flat(net) for net in TDC_Q)
            + f" tdc_behav_core tau={trim['step_s']:.4e} twin={trim['window_s']:.4e}"
            + f" settle={delays['smp_settle_s']:.4e}",
            "xdco b_dco_en " + " ".join("b_" + flat(net) for net in bus("trk", 6))
            + " d_ckv dco_behav_core",
            "xdiv d_ckv d_cks d_div_rst " + " ".join("d_" + flat(net) for net in bus("vpa_q", 3))
            + f" d_ckv8 vpa_div8_behav_core delay={delays['ckv8_s'] - STAND_IN_FLOP:.4e}",
            "ardr [" + " ".join(digital) + "] [" + " ".join(analog) + "] stand_in_drive",
            ".model stand_in_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p",
            "arst [b_div_rst] [d_div_rst] stand_in_sense",
            ".model stand_in_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p",
            "xlogic " + " ".join(analog + ["b_" + flat(net) for net in LOGIC_OUTPUTS]) + " vdd_logic 0 logic_io",
            SETTLING_OPTIONS,
            # the stand-ins are event models, so their edges do not depend on the time step
            f".tran 1n {stop:.4e}",
            ".control", "run",
            "eprvcd d_ckv d_ref_b > edges.vcd",
            "rusage", ".endc"]
    return spicerun.deck("loop settling run on stand-ins fitted to the corner",
                         "\n".join(body), ["spice/logic_io.sp"] + MODELS)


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


def settling_run(folder, codes, trim, delays):
    folder.mkdir(parents=True, exist_ok=True)
    cosim.compile(folder)
    table = dco_table(codes)
    (folder / cosim.DCO_TABLE).write_text("".join(f"{code} {freq:.9e}\n" for code, freq in table.items()))
    cosim.write_dco_model(folder)
    preset(folder, codes, trim, FCW_FINAL, FCW_FINAL, 0, codes["trk_exact"], FCW_FINAL * F_REF)
    return run_in(folder, "settling", settling_deck(SETTLE_CYCLES, trim, delays))


def transistor_presets(codes, trim):
    fcw = step_fcw(regt_of(codes["trk_gain_khz"]))
    return preset_values(codes, trim, FCW_FINAL, fcw, STEP_AT, codes["trk_exact"], FCW_FINAL * F_REF)


def transistor_run(folder, codes, trim):
    folder.mkdir(parents=True, exist_ok=True)
    cosim.compile(folder)
    cosim.write_preset(folder, **transistor_presets(codes, trim))
    return run_in(folder, "transistors", transistor_deck(TRANSISTOR_STOP, "loop on transistors, started in lock"))


def model_step_run(folder, codes, trim, offset, smp_settle, transistor_phe):
    """The transistor run's FCW step in the loop model, from the same presets, with the DCO's trk
    table shifted by offset (the transistors' over their locked cycles) and smp smp_settle after the
    window (the in-place run's); the model's reference and DCO edges, ckr times and trace.

    Where the DCO sits within a TDC step decides when the quantised PHE moves, so the model runs
    with its DCO started SHIFTS times, evenly within one step, and keeps the run whose PHE over the
    locked cycles matches the transistors' (transistor_phe, {ckr: PHE}): the transistors' sub-step
    phase as their own TDC read it. Where several match equally, those whose whole trace is the
    commonest among them, the likeliest outcome, and of those the middle of the longest run.
    Returns the kept run, its shift in steps and its PHE mismatch over the locked cycles."""
    folder.mkdir(parents=True, exist_ok=True)
    trk_codes = sorted(codes["trk_table_mhz"])
    table = {"pvt": codes["pvt"], "acq": codes["acq"], "trk_codes": trk_codes,
             "trk_hz": [codes["trk_table_mhz"][code] * 1e6 for code in trk_codes], "offset_hz": offset,
             "cs": trim["cs"], "va": trim["va"], "step_s": trim["step_s"], "window_s": trim["window_s"],
             "smp_delay_s": trim["window_s"] + smp_settle}
    data = {"preset": transistor_presets(codes, trim), "table": table,
            "first_reference_s": FIRST_REFERENCE, "stop_s": TRANSISTOR_STOP}
    runs, scores, histories = [], [], []
    for shift in range(SHIFTS):
        run = step_model_runner.run(folder / f"shift_{shift}",
                                    dict(data, dco_delay_s=shift * trim["step_s"] / SHIFTS))
        runs.append(run)
        scores.append(loop_measure.trace_mismatch({ckr: line["phe"] for ckr, line in run["trace"].items()},
                                                  transistor_phe, range(LOCKED_FROM, STEP_AT + 1)))
        histories.append(tuple((ckr, line["phe"], line["trk"]) for ckr, line in sorted(run["trace"].items())))
    chosen = loop_measure.typical_start(scores, histories)
    return runs[chosen], chosen / SHIFTS, scores[chosen]


def step_response(ref_edges, dco_edges, ckr_times):
    """DCO output phase after the FCW step against the locked cycles, in s, at every reference edge
    that has DCO edges after it; ckr_times maps a ckr cycle to its time."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    missing = [ckr for ckr in range(LOCKED_FROM, STEP_AT + 2) if ckr not in ckr_times]
    if missing:
        raise ValueError(f"no ckr {missing} to place the locked cycles")
    locked = [int(np.searchsorted(ref_edges, ckr_times[ckr])) - 1 for ckr in range(LOCKED_FROM, STEP_AT + 2)]
    last = int(np.searchsorted(ref_edges, dco_edges[-1])) - 1
    after = list(range(locked[-1] + 1, last + 1))
    return loop_measure.output_phase_deviation(ref_edges, dco_edges, locked, after)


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
    if checked < LAST - 2:
        raise spicerun.SimulationError(f"only {checked} cycles could be checked for the count")
    return errors


def analyse_settling(folder):
    """Lock wander over the last ten reference cycles, and the phase error left at the end."""
    events = cosim.vcd_edges(folder / "edges.vcd", ["d_ckv", "d_ref_b"])
    ref_edges, ckv_edges = np.array(events["d_ref_b"]["rise"]), np.array(events["d_ckv"]["rise"])
    records = cosim.read_trace(folder)
    final = records[-LAST:]
    return {"lock_wander_ps": f"{loop_measure.lock_wander_ps(ref_edges, ckv_edges, 12, LAST):.2f}",
            "final_phase_error_steps": f"{max(abs(record.phe) * record.t_v for record in final):.3f}",
            "settling_cycles": cosim.settling(records, STEP_CYCLE)}


def analyse_transistors(folder, vdd, preset_trk, trk_gain_hz, step_s):
    """Count over every cycle; wander, spur and power over the locked cycles; then the DCO's own
    frequency change per trk code after the FCW step, against the TRK gain of the code table."""
    time_s, ref_in, ckv, cks, i_vdd, i_dco, tap_p, tap_n, *_ = waves(folder)
    records = cosim.read_trace(folder)
    ckv_edges = rising(time_s, ckv, vdd)
    errors = count_errors(records, rising(time_s, cks, vdd), ckv_edges)
    ref_edges = rising(time_s, ref_in, vdd)
    taps = edges.crossings(time_s, tap_p - tap_n, 0.0, "rise")
    by_ckr = {record.ckr: record for record in records}
    missing = [ckr for ckr in (LOCKED_FROM, STEP_AT + 1) if ckr not in by_ckr]
    if missing:
        raise spicerun.SimulationError(f"transistor run has no ckr {missing}")

    # locked: from the reference edge read at ckr LOCKED_FROM, about 8 ns before it, until the stepped
    # FCW first moves trk at ckr STEP_AT + 1
    first = by_ckr[LOCKED_FROM].time_ns * 1e-9 - 15e-9
    last = by_ckr[STEP_AT + 1].time_ns * 1e-9
    ref_locked = ref_edges[(ref_edges >= first) & (ref_edges <= last)]
    if ref_locked.size < 4:
        raise spicerun.SimulationError(f"{ref_locked.size} reference edges in the locked span, 4 needed")
    ckv_locked = ckv_edges[(ckv_edges >= ref_locked[0]) & (ckv_edges <= ref_locked[-1])]
    start, stop = ref_locked[0], ref_locked[-1]
    power = (loop_measure.average_power_mw(time_s, i_vdd, vdd, start, stop)
             + loop_measure.average_power_mw(time_s, i_dco, vdd, start, stop))
    wander = loop_measure.lock_wander_ps(ref_locked, ckv_edges, 12, len(ref_locked))
    locked_phe = max(abs(by_ckr[ckr].phe) * by_ckr[ckr].t_v for ckr in range(LOCKED_FROM, STEP_AT))

    # correction: the last two reference cycles that have DCO edges after them
    ref_usable = ref_edges[ref_edges < taps[-1]]
    if ref_usable.size < 3 or ref_usable[-3] <= last:
        raise spicerun.SimulationError("transistor run ends before two cycles after the FCW step")
    after_start, after_stop = ref_usable[-3], ref_usable[-1]
    change_times = [record.time_ns * 1e-9 for record in records]
    codes = [record.trk for record in records]
    initial = round(preset_trk)
    f_locked = loop_measure.mean_frequency(taps, start, stop)
    f_after = loop_measure.mean_frequency(taps, after_start, after_stop)
    trk_locked = loop_measure.held_mean(change_times, codes, initial, start, stop)
    trk_after = loop_measure.held_mean(change_times, codes, initial, after_start, after_stop)
    gain = loop_measure.code_gain(f_locked, trk_locked, f_after, trk_after)
    response = step_response(ref_edges, ckv_edges, {record.ckr: record.time_ns * 1e-9 for record in records})
    locked = {"frequency_hz": f_locked, "trk": trk_locked,
              "phe": {record.ckr: record.phe for record in records}}
    return response, locked, {"transistor_count_errors": errors,
            "locked_cycles": ref_locked.size - 1,
            "transistor_wander_ps": f"{wander:.2f}",
            "locked_wander_steps": f"{wander * 1e-12 / step_s:.3f}",
            "locked_phe_steps": f"{locked_phe:.3f}",
            "ref_spur_dbc": f"{loop_measure.ref_spur_dbc(ckv_locked, F_REF)[0]:.1f}",
            "power_analog_mw": f"{power:.3f}",
            "locked_mhz": f"{f_locked / 1e6:.4f}",
            "trk_change_codes": f"{trk_after - trk_locked:.2f}",
            "correction_khz_per_code": f"{gain / 1e3:.2f}",
            "correction_gain_ratio": f"{gain / trk_gain_hz:.3f}"}


def main():
    folder = spicerun.workdir()
    vdd = spicerun.supply()
    begin = time.time()

    # blocks at this corner, measured in this folder; both runs start from the codes found for 600 MHz
    with ThreadPoolExecutor(2) as pool:
        codes = pool.submit(dco_codes.find_codes, FCW_FINAL * F_REF / 1e6, folder / "dco", 12, 2)
        trim = pool.submit(tdc.trim_search, folder / "tdc")
        codes, trim = codes.result(), trim.result()
    settle_codes = dict(codes, trk_exact=trk_for(codes, FCW_FINAL * F_REF))
    print(f"trim_cs = {trim['cs']}")
    print(f"trim_va = {trim['va']}")
    print(f"tdc_step_ps = {trim['step_s'] * 1e12:.2f}")
    print(f"trk_gain_khz = {codes['trk_gain_khz']:.2f}")
    print(f"preset_pvt = {codes['pvt']}")
    print(f"preset_acq = {codes['acq']}")
    print(f"fcw_step_lsb = {round((FCW_FINAL - step_fcw(regt_of(codes['trk_gain_khz']))) * 256)}")

    # the transistor run starts from the trk that gives 600 MHz in place, not on ideal supplies, and
    # the settling run's stand-ins take the delays of the same in-place run
    offset, delays = in_place(folder / "in_place", codes, trim)
    lock_codes = dict(codes, trk_exact=trk_for(codes, FCW_FINAL * F_REF - offset))
    print(f"dco_offset_khz = {offset / 1e3:.1f}")
    print(f"preset_trk = {lock_codes['trk_exact']:.3f}")
    for name, value in delays.items():
        print(f"stand_in_{name[:-2]}_ps = {value * 1e12:.1f}")

    # both runs side by side
    with ThreadPoolExecutor(2) as pool:
        settle = pool.submit(settling_run, folder / "settling", settle_codes, trim, delays)
        transistors = pool.submit(transistor_run, folder / "transistors", lock_codes, trim)
        settle_elapsed = settle.result()[1]
        _, transistor_elapsed = transistors.result()

    for name, value in analyse_settling(folder / "settling").items():
        print(f"{name} = {value}")
    print(f"settling_elapsed_s = {settle_elapsed:.0f}")
    response, locked, results = analyse_transistors(folder / "transistors", vdd, lock_codes["trk_exact"],
                                                    codes["trk_gain_khz"] * 1e3, trim["step_s"])
    for name, value in results.items():
        print(f"{name} = {value}")
    print(f"transistor_elapsed_s = {transistor_elapsed:.0f}")

    # the same step in the model, compared on the DCO's output phase
    # the model's DCO runs at the transistors' frequency over the locked cycles at their mean trk code
    known, values = trk_points(codes)
    model_offset = locked["frequency_hz"] - float(np.interp(locked["trk"], known, values))
    print(f"model_offset_khz = {model_offset / 1e3:.1f}")
    model, shift, mismatch = model_step_run(folder / "model_step", lock_codes, trim, model_offset,
                                            delays["smp_settle_s"], locked["phe"])
    print(f"model_shift_steps = {shift:.4f}")
    print(f"model_phe_mismatch = {mismatch:.4f}")
    model_response = step_response(model["reference"], model["dco"], model["ckr"])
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
