"""Loop runs from stand-ins towards transistors, one block at a time, tt only:
python3 benches/dev/swaps.py presets|1|2|3 [FOLDER]"""

import json
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import cosim  # noqa: E402
import dco_codes  # noqa: E402
import edges  # noqa: E402
import loop  # noqa: E402
import spicerun  # noqa: E402
import tdc  # noqa: E402

CYCLES = 12
HEADER = """* tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.option seed=1 num_threads=1
.temp 25
.param vdd=1.2
"""

# leaves run as transistors in each step
TRANSISTORS = {1: {"dco"}, 2: {"dco", "vpa_div8"}, 3: {"dco", "vpa_div8", "ref_buf"}}


def tt_environment(folder):
    """Header, cells and SIGNOFF_* variables as signoff sets them for tt."""
    folder.mkdir(parents=True, exist_ok=True)
    models = spicerun.KIT / "libs.tech/ngspice/models"
    (folder / "header.spice").write_text(HEADER.format(models=models))
    cells = sorted((spicerun.ROOT / "build/cells").glob("*.spice"))
    if len(cells) != 9:
        raise spicerun.SimulationError(f"{len(cells)} cell netlists in build/cells: run make netlist")
    (folder / "cells.spice").write_text("".join(path.read_text() for path in cells))
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_VDD="1.2", SIGNOFF_TEMP="25", SIGNOFF_CORNER="tt", SIGNOFF_DIR=str(folder))


def make_presets(folder):
    codes = dco_codes.find_codes(loop.FCW_FINAL * loop.F_REF / 1e6, folder / "dco_lock", 12, 2)
    trim = tdc.trim_search(folder / "tdc")
    codes["trk_exact"] = loop.trk_for(codes, loop.FCW_FINAL * loop.F_REF)
    (folder / "presets.json").write_text(json.dumps({"codes": codes, "trim": trim}, indent=1))


def load_presets(folder):
    path = folder / "presets.json"
    if not path.exists():
        raise spicerun.SimulationError(f"{path} is missing: run the presets first")
    saved = json.loads(path.read_text())
    codes = saved["codes"]
    codes["trk_table_mhz"] = {int(code): value for code, value in codes["trk_table_mhz"].items()}
    return codes, saved["trim"]


def flat(text):
    # bridge ports are arrays in brackets, so no net of the deck may carry a bus index
    return text.replace("[", "").replace("]", "")


def digital(net):
    return "d_" + flat(net)


def kit_load(net, name):
    return f"xload_{name} l_{name} {net} vdd 0 sg13g2_buf_1"


def stand_in_blocks(step, trim):
    """Event-model blocks of STEP and the bridges and kit cells between them and the transistor nets."""
    real = TRANSISTORS[step]
    sense, drive = ["ckv"], list(loop.TDC_Q)
    lines = [kit_load("ckv", "aligner"),
             "xtdc d_ckv d_ref_b d_smp " + " ".join(digital(net) for net in loop.TDC_Q)
             + f" tdc_behav_core tau={trim['step_s']:.4e} twin={trim['window_s']:.4e} settle=0.5n"]

    if "ref_buf" in real:
        sense.append("ref_b")
        lines += [kit_load("ref_b", "enabler"),
                  "xref ref_in smp ckv ref_b cks ckr vdd 0 ref_buf",
                  "cw_ana_ref_b ref_b 0 4.5f", "cw_ana_smp smp 0 3f", "cw_ana_cks cks 0 3f", "cw_ana_ckr ckr 0 3f",
                  "adrive_smp [d_smp] [a_smp] swap_drive", "xdrive_smp smp a_smp vdd 0 sg13g2_buf_1"]
    else:
        drive.append("ckr")
        lines += [kit_load("ckv", "retimer"),
                  "xref ref_in d_smp d_ckv d_ref_b d_cks d_ckr vdd 0 ref_buf_behav_core"]

    if "vpa_div8" in real:
        lines += ["xvpa ckv_d cks div_rst vpa_q2 vpa_q1 vpa_q0 ckv8 vdd 0 vpa_div8",
                  "cw_ana_ckv8 ckv8 0 3f", "cw_ana_vpa_q2 vpa_q2 0 1.5f", "cw_ana_vpa_q1 vpa_q1 0 1.5f",
                  "cw_ana_vpa_q0 vpa_q0 0 1.5f"]
        if "ref_buf" not in real:
            lines += ["cw_ana_cks cks 0 3f", "adrive_cks [d_cks] [a_cks] swap_drive",
                      "xdrive_cks cks a_cks vdd 0 sg13g2_buf_1"]
    else:
        sense += ["ckv_d", "div_rst"]
        drive += ["ckv8"] + loop.bus("vpa_q", 3)
        lines += [kit_load("ckv_d", "divider"), kit_load("div_rst", "divider_rst"),
                  "xdiv d_ckv_d d_cks d_div_rst " + " ".join(digital(net) for net in loop.bus("vpa_q", 3))
                  + " d_ckv8 vpa_div8_behav_core"]

    for net in sense:
        lines.append(f"asense_{flat(net)} [{flat(net)}] [{digital(net)}] swap_sense")
    for net in drive:
        lines.append(f"adrive_{flat(net)} [{digital(net)}] [{flat(net)}] swap_drive")
    lines += [".model swap_sense adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=20p fall_delay=20p",
              ".model swap_drive dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p"]
    return lines


def swap_deck(step, trim):
    source, stop = loop.reference_source(), 2e-9 + (CYCLES + 0.5) / loop.F_REF
    period = 1 / 600e6
    trk = " ".join(f"v({flat(net)})" for net in loop.bus("trk", 6))
    body = [f".include {spicerun.STDCELLS}", loop.supply_network(), source,
            flat("xdco " + " ".join(loop.CONTROLS[:1] + loop.CODES) + " ckv ckv_d vdd_dco 0 dco"),
            # the post_div input on ckv_d is a kit cell in every step
            "cw_ana_ckv ckv 0 7.5f", "cw_ana_ckv_d ckv_d 0 7.5f", kit_load("ckv_d", "post_div"),
            *stand_in_blocks(step, trim),
            flat(loop.logic_instance()), flat(loop.wire_loads(loop.CONTROLS + loop.FEEDBACK)),
            ".options method=trap",
            f".tran {period / 50:.4e} {stop:.4e} uic",
            ".control", "run",
            f"wrdata waves.txt v(ref_in) v(ckv) v(ckr) v(vdd_dco) {trk}",
            "rusage", ".endc"]
    includes = ["spice/dco.sp", "spice/logic_io.sp", "benches/models/tdc_behav.sp"]
    includes += [] if "ref_buf" in TRANSISTORS[step] else ["benches/models/ref_buf_behav.sp"]
    includes += [] if "vpa_div8" in TRANSISTORS[step] else ["benches/models/vpa_div8_behav.sp"]
    return spicerun.deck(f"loop swap step {step}, started in lock", "\n".join(body), includes)


def code_of(bits, vdd):
    """Integer code of a bus sampled as voltages, most significant bit first."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or not np.all(np.isfinite(bits)):
        raise ValueError("bus samples must be a finite two-dimensional array")
    weights = 2 ** np.arange(bits.shape[0] - 1, -1, -1)
    return weights @ (bits > vdd / 2).astype(int)


def settle_times(time_s, codes, moments):
    """For each moment, the first time after it at which the code leaves its value at that moment
    (NaN if it never does)."""
    time_s, codes = np.asarray(time_s, dtype=float), np.asarray(codes)
    if time_s.shape != codes.shape or time_s.size < 2:
        raise ValueError("time and code samples must match")
    result = []
    for moment in moments:
        start = int(np.searchsorted(time_s, moment))
        if start >= time_s.size:
            raise ValueError(f"moment {moment} lies after the last sample")
        changed = np.flatnonzero(codes[start:] != codes[start])
        result.append(time_s[start + changed[0]] if changed.size else np.nan)
    return np.array(result)


def cycle_frequencies(ref_edges, ckv_edges):
    """Mean ckv frequency inside each interval between successive reference edges."""
    ref_edges, ckv_edges = np.asarray(ref_edges, dtype=float), np.asarray(ckv_edges, dtype=float)
    if ref_edges.size < 2:
        raise ValueError("fewer than two reference edges")
    result = []
    for start, stop in zip(ref_edges, ref_edges[1:]):
        inside = ckv_edges[(ckv_edges >= start) & (ckv_edges < stop)]
        if inside.size < 3:
            raise ValueError(f"{inside.size} ckv edges between {start:.4e} and {stop:.4e} s")
        result.append((inside.size - 1) / (inside[-1] - inside[0]))
    return np.array(result)


def report(folder, codes, trim, cpu):
    vdd = spicerun.supply()
    time_s, ref_in, ckv, ckr, vdd_dco, *trk_bits = spicerun.read_wrdata(folder / "waves.txt", 10)
    records = cosim.read_trace(folder)
    ref_edges = edges.crossings(time_s, ref_in, vdd / 2, "rise")
    ckv_edges = edges.crossings(time_s, ckv, vdd / 2, "rise")
    locked = [record for record in records if loop.LOCKED_FROM <= record.ckr < loop.STEP_AT]
    stepped = [record for record in records if record.ckr >= loop.STEP_AT]
    if len(locked) < 4 or len(stepped) < 3:
        raise spicerun.SimulationError(f"trace of {len(records)} cycles too short")

    # dco in lock, each reference cycle against the table at the trk code it ran on
    ckr_times = np.array([record.time_ns * 1e-9 for record in records])
    ref_before = edges.last_before(ref_edges, ckr_times)
    span = ref_edges[(ref_edges >= ref_before[locked[0].ckr - 1]) & (ref_edges <= ref_before[locked[-1].ckr - 1])]
    frequencies = cycle_frequencies(span, ckv_edges)
    trk_code = code_of(trk_bits, vdd)
    held = np.array([trk_code[np.searchsorted(time_s, np.linspace(start, stop, 64, endpoint=False))].mean()
                     for start, stop in zip(span, span[1:])])
    table = loop.dco_table(codes)
    offsets = frequencies - np.interp(held, list(table), list(table.values()))

    # reference edge to ckr and on to the trk pins
    moves = [index for index in range(1, len(records)) if records[index].trk != records[index - 1].trk]
    trk_pins = settle_times(time_s, trk_code, ckr_times[moves])
    advance = [(record.r_v - previous.r_v) % 256 for previous, record in zip(records, records[1:])]
    counted = cosim.edges_between(ckr_times, ckv_edges)
    positions = [record.delta_t_r for record in locked]
    t_v = np.mean([record.t_v for record in locked])
    f_lock = np.mean(frequencies)
    phe_slope = (stepped[-1].phe - stepped[0].phe) / (stepped[-1].ckr - stepped[0].ckr)

    print(f"f_ckv_locked_mhz = {f_lock / 1e6:.4f}")
    print(f"trk_locked_min = {held.min():.2f}")
    print(f"trk_locked_max = {held.max():.2f}")
    print(f"f_minus_table_mhz = {np.mean(offsets) / 1e6:.4f}")
    inside = (time_s >= span[0]) & (time_s <= span[-1])
    drop = vdd - np.trapezoid(vdd_dco[inside], time_s[inside]) / (span[-1] - span[0])
    print(f"vdd_dco_drop_mv = {drop * 1e3:.3f}")
    print(f"t_v_locked = {t_v:.4f}")
    print(f"tdc_step_seen_ps = {1e12 / (f_lock * t_v):.2f}")
    print(f"tdc_step_trim_ps = {trim['step_s'] * 1e12:.2f}")
    print(f"edge_position_min = {min(positions)}")
    print(f"edge_position_max = {max(positions)}")
    # last ckv edge before the window closes, counted from the reference crossing
    closing = span + trim["window_s"]
    print(f"ckv_before_window_end_ps = {np.mean(closing - edges.last_before(ckv_edges, closing)) * 1e12:.1f}")
    print(f"ref_to_ckr_min_ns = {np.min(ckr_times - ref_before) * 1e9:.3f}")
    print(f"ref_to_ckr_max_ns = {np.max(ckr_times - ref_before) * 1e9:.3f}")
    print(f"trk_changes = {len(moves)}")
    if moves and np.all(np.isfinite(trk_pins)):
        print(f"ckr_to_trk_pins_ns = {np.mean(trk_pins - ckr_times[moves]) * 1e9:.3f}")
    print(f"r_v_advance_min = {min(advance)}")
    print(f"r_v_advance_max = {max(advance)}")
    print(f"r_v_count_errors = {sum(int(a != c) for a, c in zip(advance, counted))}")
    print(f"phe_slope_after_step = {phe_slope:.5f}")
    print(f"trk_after_step = {stepped[-1].trk - locked[-1].trk}")
    print(f"cpu_s = {cpu:.0f}")


def run_step(step, folder):
    codes, trim = load_presets(folder)
    work = folder / f"step{step}"
    work.mkdir(parents=True, exist_ok=True)
    for stale in (cosim.TRACE, "waves.txt"):
        (work / stale).unlink(missing_ok=True)
    cosim.compile(work)
    fcw = loop.step_fcw(loop.regt_of(codes["trk_gain_khz"]), codes["trk_exact"])
    loop.preset(work, codes, trim, loop.FCW_FINAL, fcw, loop.STEP_AT, codes["trk_exact"],
                loop.FCW_FINAL * loop.F_REF)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = spicerun.run("swap", swap_deck(step, trim), work)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cosim.check_log(log)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    report(work, codes, trim, cpu)


def main():
    if len(sys.argv) < 2 or sys.argv[1] not in ("presets", "1", "2", "3"):
        raise SystemExit(__doc__)
    folder = Path(sys.argv[2]) if len(sys.argv) > 2 else spicerun.ROOT / "build/dev/swaps"
    tt_environment(folder.resolve())
    if sys.argv[1] == "presets":
        make_presets(folder.resolve())
    else:
        run_step(int(sys.argv[1]), folder.resolve())


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, cosim.CosimError, ValueError, OSError) as error:
        print(f"swap run failed: {error}", file=sys.stderr)
        sys.exit(1)
