"""Loop bench: the DCO and TDC measured at the corner, then the loop in ngspice with the logic in d_cosim.

The whole transistor loop costs about 150 ms a time point, so a run until settled (330 reference
cycles) would take over half a day a corner. The bench therefore makes the two runs that stand in for
it: the settling run, on event stand-ins for the oscillator, dividers, TDC and ref_buf fitted to this
corner's DCO and TDC runs, with the logic behind its kit cells; and a run of thirteen reference cycles
with every block as transistors, started in lock at FCW 12 and stepped to 12 + 1/8 at ckr 8.
"""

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
import tdc  # noqa: E402

F_REF = 50e6
FCW_START = 12 - 1 / 16
FCW_FINAL = 12.0
STEP_CYCLE = 6
SETTLE_CYCLES = 330
LAST = 10
RELEASE_NS = 5.0
TEN_CYCLES = 13
STEP_FCW = 12 + 1 / 8
STEP_AT = 8
LOCKED_FROM = 3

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
FEEDBACK = ["ckr", "ckv8"] + bus("vpa_q", 3) + TDC_Q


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
        # supplies ramp up in 5 ns, since the run starts from zero (uic)
        lines += [f"vsup_{net} pad_{net} 0 pwl(0 0 5n {{vdd}})",
                  f"lpkg_{net} pad_{net} bond_{net} 1n",
                  f"rpkg_{net} bond_{net} {net} 0.5",
                  # 100 pF of MIM on each supply
                  f"xdecap_{net} {net} 0 cap_cmim w=25.8u l=25.8u m=100"]
    return "\n".join(lines)


def reference_source(cycles):
    stop = 2e-9 + (cycles + 0.5) / F_REF
    return ("vref ref_src 0 pulse(0 {vdd} 2n 1n 1n 9n 20n)\n"
            "rref ref_src ref_in 100\n"), stop


def wire_loads(nets):
    # 10 um between the analog top and the logic, 0.15 fF/um
    return "\n".join(f"cw_{net.replace('[', '_').replace(']', '')} {net} 0 1.5f" for net in nets)


def analog_instance():
    return "xana " + " ".join(["ref_in"] + CONTROLS + FEEDBACK + ["clk_out", "ckv", "vdd", "vdd_dco", "0", "adpll_analog"])


def transistor_deck(cycles, title):
    source, stop = reference_source(cycles)
    period = 1 / 600e6
    body = [f".include {spicerun.STDCELLS}", supply_network(), source,
            analog_instance(), logic_instance(), wire_loads(CONTROLS + FEEDBACK),
            # clk_out into 200 fF of MIM
            "xload clk_out 0 cap_cmim w=11.5u l=11.5u",
            ".options method=trap",
            f".tran {period / 50:.4e} {stop:.4e} uic",
            ".control", "run",
            "wrdata waves.txt v(ref_in) v(ckv) v(xana.cks) i(vsup_vdd) i(vsup_vdd_dco)",
            "rusage", ".endc"]
    return spicerun.deck(title, "\n".join(body), LEVELS)


def settling_deck(cycles, trim):
    """Stand-ins fitted to this corner's DCO and TDC runs, joined by digital nodes; the logic as in the
    transistor runs, behind its kit cells."""
    source, stop = reference_source(cycles)
    digital = ["d_" + flat(net) for net in FEEDBACK]
    analog = [flat(net) for net in FEEDBACK]
    body = [f".include {spicerun.STDCELLS}", ".include dco_table.inc", ideal_supplies(), source,
            # a time point just after each reference crossing, so ref_b lands within a few ps
            "vmark mark 0 pulse(0 1 2.501n 1p 1p 9.999n 20n)", "rmark mark 0 1k",
            "xref ref_in smp d_ckv d_ref_b d_cks d_ckr vdd 0 ref_buf_behav_core",
            "xtdc d_ckv d_ref_b smp " + " ".join(digital[5:])
            + f" tdc_behav_core tau={trim['step_s']:.4e} twin={trim['window_s']:.4e} settle=0.5n",
            "xdco b_dco_en " + " ".join("b_" + flat(net) for net in bus("trk", 6))
            + " d_ckv dco_behav_core",
            "xdiv d_ckv d_cks d_div_rst " + " ".join(digital[2:5]) + " " + digital[1] + " vpa_div8_behav_core",
            "ardr [d_ckr " + " ".join(digital[1:]) + "] [" + " ".join(analog) + "] stand_in_drive",
            ".model stand_in_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p",
            "arst [b_div_rst] [d_div_rst] stand_in_sense",
            ".model stand_in_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p",
            "xlogic " + " ".join(analog + ["b_" + flat(net) for net in LOGIC_OUTPUTS]) + " vdd_logic 0 logic_io",
            ".options method=trap",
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
    return round(F_REF / (gain_khz * 1e3) * 64) / 64


def preset(folder, codes, trim, fcw_start, fcw_final, fcw_cycle, trk, frequency):
    cosim.write_preset(folder, release_ns=RELEASE_NS, pvt=codes["pvt"], acq=codes["acq"], trk=trk,
                       tv_steps=1 / (frequency * trim["step_s"]),
                       fcw_start=fcw_start, fcw_final=fcw_final, fcw_cycle=fcw_cycle,
                       regt=regt_of(codes["trk_gain_khz"]), dco_en=1, cs=trim["cs"], va=trim["va"],
                       gate=1, post_sel=0, realign=1)


def settling_run(folder, codes, trim):
    folder.mkdir(parents=True, exist_ok=True)
    cosim.compile(folder)
    table = dco_table(codes)
    (folder / cosim.DCO_TABLE).write_text("".join(f"{code} {freq:.9e}\n" for code, freq in table.items()))
    cosim.write_dco_model(folder)
    preset(folder, codes, trim, FCW_START, FCW_FINAL, STEP_CYCLE, codes["trk_exact"], FCW_START * F_REF)
    return run_in(folder, "settling", settling_deck(SETTLE_CYCLES, trim))


def transistor_run(folder, codes, trim):
    folder.mkdir(parents=True, exist_ok=True)
    cosim.compile(folder)
    preset(folder, codes, trim, FCW_FINAL, STEP_FCW, STEP_AT, codes["trk_exact"], FCW_FINAL * F_REF)
    return run_in(folder, "transistors", transistor_deck(TEN_CYCLES, "loop on transistors, started in lock"))


def waves(folder, columns):
    return spicerun.read_wrdata(folder / "waves.txt", columns)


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


def analyse_transistors(folder, vdd):
    """Count over every cycle; wander, spur and power while locked; then the correction after the step."""
    time_s, ref_in, ckv, cks, i_vdd, i_dco = waves(folder, 5)
    records = cosim.read_trace(folder)
    ckv_edges = rising(time_s, ckv, vdd)
    errors = count_errors(records, rising(time_s, cks, vdd), ckv_edges)
    ref_edges = rising(time_s, ref_in, vdd)
    locked = [record for record in records if LOCKED_FROM <= record.ckr < STEP_AT]
    after = [record.trk for record in records if record.ckr >= TEN_CYCLES - 2]
    if len(locked) < 4 or not after:
        raise spicerun.SimulationError("transistor run too short for the locked span and the correction")
    # reference edges of the windows read at ckr LOCKED_FROM to STEP_AT, each about 8 ns before its
    # ckr; the stepped FCW reaches trk only one cycle after STEP_AT
    step_ckr = [record for record in records if record.ckr == STEP_AT]
    if not step_ckr:
        raise spicerun.SimulationError(f"transistor run ends before ckr {STEP_AT}")
    first, last = locked[0].time_ns * 1e-9 - 15e-9, step_ckr[0].time_ns * 1e-9
    ref_locked = ref_edges[(ref_edges >= first) & (ref_edges <= last)]
    ckv_locked = ckv_edges[(ckv_edges >= ref_locked[0]) & (ckv_edges <= ref_locked[-1])]
    start, stop = ref_locked[0], ref_locked[-1]
    power = (loop_measure.average_power_mw(time_s, i_vdd, vdd, start, stop)
             + loop_measure.average_power_mw(time_s, i_dco, vdd, start, stop))
    before = [record.trk for record in locked]
    return {"transistor_count_errors": errors,
            "transistor_wander_ps": f"{loop_measure.lock_wander_ps(ref_locked, ckv_edges, 12, len(ref_locked)):.2f}",
            "ref_spur_dbc": f"{loop_measure.ref_spur_dbc(ckv_locked, F_REF)[0]:.1f}",
            "power_analog_mw": f"{power:.3f}",
            "correction_codes": f"{np.mean(after) - np.mean(before):.2f}"}


def main():
    folder = spicerun.workdir()
    vdd = spicerun.supply()
    begin = time.time()

    # blocks at this corner, measured in this folder; both runs share the codes found for 600 MHz,
    # so the settling run ends near mid-scale trk whatever the TRK gain
    with ThreadPoolExecutor(2) as pool:
        codes = pool.submit(dco_codes.find_codes, FCW_FINAL * F_REF / 1e6, folder / "dco", 12, 2)
        trim = pool.submit(tdc.trim_search, folder / "tdc")
        codes, trim = codes.result(), trim.result()
    lock_codes = dict(codes, trk_exact=trk_for(codes, FCW_FINAL * F_REF))
    settle_codes = dict(codes, trk_exact=trk_for(codes, FCW_START * F_REF))
    print(f"trim_cs = {trim['cs']}")
    print(f"trim_va = {trim['va']}")
    print(f"tdc_step_ps = {trim['step_s'] * 1e12:.2f}")
    print(f"trk_gain_khz = {settle_codes['trk_gain_khz']:.2f}")
    print(f"preset_pvt = {settle_codes['pvt']}")
    print(f"preset_acq = {settle_codes['acq']}")
    print(f"preset_trk = {settle_codes['trk_exact']:.3f}")

    # both runs side by side
    with ThreadPoolExecutor(2) as pool:
        settle = pool.submit(settling_run, folder / "settling", settle_codes, trim)
        transistors = pool.submit(transistor_run, folder / "transistors", lock_codes, trim)
        settle_elapsed = settle.result()[1]
        transistor_elapsed = transistors.result()[1]

    for name, value in analyse_settling(folder / "settling").items():
        print(f"{name} = {value}")
    print(f"settling_elapsed_s = {settle_elapsed:.0f}")
    for name, value in analyse_transistors(folder / "transistors", vdd).items():
        print(f"{name} = {value}")
    print(f"transistor_elapsed_s = {transistor_elapsed:.0f}")
    print(f"bench_wall_s = {time.time() - begin:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, cosim.CosimError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
