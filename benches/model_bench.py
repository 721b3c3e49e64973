#!/usr/bin/env python3
"""Model bench: corner tables from the block decks, then the loop model with adpll_ctrl under cocotb."""

import json
import os
import resource
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
sys.path[:0] = [str(ROOT), str(BENCHES)]

import numpy as np  # noqa: E402

from model import make_cases  # noqa: E402
from model.tables import CornerTable  # noqa: E402
import dco  # noqa: E402
import logic  # noqa: E402
import model_measure  # noqa: E402
import noise  # noqa: E402
import spicerun  # noqa: E402
import tdc  # noqa: E402

# cold starts of the lock_time row, by FCW code. Each class window where the TRIM rule changes (within
# 4/256 of k + 1/16, k - 1/16, k + 3/32, k - 3/32 and k) gives one code, and the windows of a class take
# in turn, by k, the low end, the high end and a pick inside. The picks inside and six codes from outside
# every window were drawn once with numpy's default_rng(23) (tests/test_model_bench.py draws them again).
LOCK_CODES = {
    0x900: "FCW 9, bottom of the range",
    0x904: "9 window, high end (its low end is FCW 9)",
    0x90C: "9 + 1/16 window, low end",
    0x914: "9 + 3/32 window, low end",
    0x95A: "drawn from the rest",
    0x9E4: "10 - 3/32 window, low end",
    0x9EC: "10 - 1/16 window, low end",
    0xA04: "10 window, high end",
    0xA14: "10 + 1/16 window, high end",
    0xA1C: "10 + 3/32 window, high end",
    0xA49: "drawn from the rest",
    0xA6C: "drawn from the rest",
    0xA80: "FCW 10.5, middle of the range",
    0xAEC: "11 - 3/32 window, high end",
    0xAF4: "11 - 1/16 window, high end",
    0xB00: "11 window, inside",
    0xB0D: "11 + 1/16 window, inside",
    0xB19: "11 + 3/32 window, inside",
    0xB20: "drawn from the rest",
    0xB33: "drawn from the rest",
    0xB51: "drawn from the rest",
    0xBE6: "12 - 3/32 window, inside",
    0xBEE: "12 - 1/16 window, inside",
    0xBFC: "12 window, low end (its high end is FCW 12)",
    0xC00: "FCW 12, top of the range",
}
PLAN = {"frequencies_hz": [round(float(f), 1) for f in np.geomspace(50e3, 10e6, 16)],
        "amplitude_steps": 3.0, "settle_s": 6e-6, "measure_s": 36e-6, "min_periods": 12}
CASES = "model_cases.py"
JITTER_CASES = "model_jitter_cases.py"
# the jitter row holds at the slow corner only, and the noise decks cost about 10 CPU-minutes
JITTER_CORNERS = ("ss_1v14_125c",)


class BenchError(RuntimeError):
    pass


class LockError(BenchError):
    def __init__(self, message, times):
        super().__init__(message)
        self.times = times


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure_tables(folder, corner):
    """Corner table from the dco runs and the tdc trim and window decks, two ngspice processes at most."""
    with ThreadPoolExecutor(2) as pool:
        dco_job = pool.submit(dco.table_points, folder / "dco", workers=1)
        tdc_job = pool.submit(tdc.trim_codes, folder / "tdc", workers=1, smp=True)
        runs, timing = dco_job.result(), tdc_job.result()
    # the corner's DCO runs for `make cases` and the tuning plot
    dco.write_points(folder / "dco_points.csv", runs["points"])
    codes = {code: (value["step"], value["window"]) for code, value in timing.items()}
    trim = tdc.choose_code({code: step for code, (step, _) in codes.items()})
    return make_cases.corner_table(corner, make_cases.dco_points(runs["points"]), codes, trim,
                                   timing[trim]["smp"] * 1e9, source="the dco and tdc decks of the model bench")


def run_model(folder, table_path):
    expected = logic.case_names(BENCHES, CASES)
    results = folder / "results"
    failed = logic.run_cocotb(logic.sources(), folder, [Path(CASES).stem], expected,
                              paths=[ROOT / "tests" / "logic", BENCHES],
                              extra_env={"MODEL_TABLE": str(table_path), "MODEL_RESULTS": str(results),
                                         "MODEL_PLAN": json.dumps(PLAN),
                                         "MODEL_LOCK_CODES": json.dumps(list(LOCK_CODES))})
    return failed, results


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise BenchError(f"{path} is missing or unreadable: {error}") from None


def lock_times(results):
    """Model lock time in s at each code of LOCK_CODES, and the worst as (time, code); a code without a lock
    time stops the bench, with every such code named."""
    times, unlocked = {}, []
    for code in LOCK_CODES:
        data = read_json(results / f"lock_fcw_{code:03x}.json")
        locked = data.get("lock_time_s")
        if data.get("code") != code:
            raise BenchError(f"lock_fcw_{code:03x}.json holds code {data.get('code')}")
        if locked is None or not np.isfinite(locked) or locked <= 0:
            unlocked.append(f"0x{code:03x} ({locked})")
            continue
        times[code] = float(locked)
    if unlocked:
        raise LockError(f"no lock time at FCW {', '.join(unlocked)}", times)
    worst = max(times, key=lambda code: (times[code], -code))
    return times, (times[worst], worst)


def print_lock_times(times):
    for code, locked in sorted(times.items()):
        print(f"lock_time_fcw_{code:03x}_us = {locked * 1e6:.2f}")


def transfer_runs(data):
    """Checked runs of the modulation test as (frequency, time, reference delay, DCO delay)."""
    if data.get("state") != "TRK":
        raise BenchError(f"the loop left TRK during the modulation (state {data.get('state')})")
    runs = data.get("runs") or []
    if len(runs) != len(PLAN["frequencies_hz"]):
        raise BenchError(f"{len(runs)} modulation runs, {len(PLAN['frequencies_hz'])} planned")
    amplitude = PLAN["amplitude_steps"] * data["step_s"]
    # the hook must move the ref_b edges themselves, by the planned delay
    if data["edge_shift_error_s"] > 1e-15 or not 0.9 * amplitude < data["edge_shift_max_s"] < 1.1 * amplitude:
        raise BenchError(f"the reference edges moved by up to {data['edge_shift_max_s'] * 1e12:.1f} ps, "
                         f"{amplitude * 1e12:.1f} ps planned, {data['edge_shift_error_s'] * 1e12:.3f} ps off")
    return [(run["frequency_hz"], run["time_s"], run["reference_delay_s"], run["dco_delay_s"]) for run in runs]


def model_jitter(folder, table_path):
    """DCO noise from impulse sensitivity and .noise, then the model's jitter at FCW 12 with its
    sources; every figure is an estimate from simulated sensitivity and device noise."""
    measured = noise.measure(folder / "noise")
    settings = dict(noise.parameters(measured), table=str(table_path), out=str(folder / "jitter.json"))
    failed = logic.run_cocotb(logic.sources(), folder / "jitter", [Path(JITTER_CASES).stem],
                              logic.case_names(BENCHES, JITTER_CASES), paths=[ROOT / "tests" / "logic", BENCHES],
                              extra_env={"JITTER_SETTINGS": json.dumps(settings)})
    if failed:
        raise BenchError(f"the jitter case failed: {failed[0][1]}")
    result = read_json(folder / "jitter.json")
    figures = {"dco_white_jitter_fs": measured["white_jitter_fs"], "dco_flicker_h": measured["flicker_h"],
               "dco_l_1mhz_dbc": measured["l_1mhz_dbc"], "dco_flicker_corner_mhz": measured["flicker_corner_mhz"]}
    for group in noise.GROUPS:
        figures[f"dco_white_share_{group}_pct"] = measured[f"white_share_{group}_pct"]
        figures[f"dco_flicker_share_{group}_pct"] = measured[f"flicker_share_{group}_pct"]
    for name in ("quantisation_ps", "dco_white_ps", "dco_flicker_ps", "dco_in_total_ps", "rest_in_total_ps"):
        figures[f"jitter_{name}"] = result[name]
    figures["jitter_ps"] = result["jitter_ps"]
    return figures


def main():
    folder = Path(spicerun.workdir())
    corner = spicerun.signoff_env("SIGNOFF_CORNER")

    table = measure_tables(folder, corner)
    CornerTable(table)
    table_path = folder / f"corner_{corner}.json"
    table_path.write_text(json.dumps(table, indent=1) + "\n")
    table_cpu = cpu_seconds()
    print(f"fit_error_khz = {table['dco']['fit_error_khz']:.1f}")
    print(f"fit_error_ppm = {table['dco']['fit_error_ppm']:.0f}")
    print(f"sweep_pvt = {table['dco']['sweep_pvt']}")
    print(f"trim_cs = {table['tdc']['trim_cs']}")
    print(f"trim_va = {table['tdc']['trim_va']}")
    print(f"smp_delay_ns = {table['tdc']['smp_delay_ns']:.3f}")
    print(f"table_cpu_s = {table_cpu:.0f}")

    # the model cases and the jitter side by side, in processes, since the cocotb runner swaps sys.stdout
    with ProcessPoolExecutor(2) as pool:
        model_job = pool.submit(run_model, folder / "model", table_path)
        jitter_job = pool.submit(model_jitter, folder, table_path) if corner in JITTER_CORNERS else None
        failed, results = model_job.result()
        try:
            jitter = jitter_job.result() if jitter_job else None
            jitter_error = None
        except (noise.NoiseError, logic.BenchError, BenchError, KeyError) as error:
            jitter, jitter_error = None, error
    for name, message in failed:
        print(f"model case failed: {name}: {message}", file=sys.stderr)
    errors = [f"{len(failed)} cocotb cases failed"] if failed else []

    try:
        times, (worst, _) = lock_times(results)
        print_lock_times(times)
        print(f"lock_time_us = {worst * 1e6:.2f}")
    except LockError as error:
        # the codes that did lock are still printed, but no lock_time_us
        print_lock_times(error.times)
        errors.append(str(error))
    except BenchError as error:
        errors.append(str(error))

    try:
        data = read_json(results / "transfer.json")
        frequencies, response = model_measure.transfer(transfer_runs(data))
        _, level = model_measure.normalised_db(frequencies, response)
        with open(folder / "transfer.csv", "w") as handle:
            handle.write("frequency_hz,magnitude,phase_deg,level_db\n")
            for frequency, value, db in zip(frequencies, response, level):
                handle.write(f"{frequency:.1f},{abs(value):.5f},{np.degrees(np.angle(value)):.2f},{db:.3f}\n")
                print(f"transfer_{frequency / 1e3:.0f}khz_db = {db:.3f}")
        print(f"modulation_ps = {PLAN['amplitude_steps'] * data['step_s'] * 1e12:.1f}")
        print(f"recentring_moves = {len(data['recentring'])}")
        print(f"loss_of_lock = {data['lol']}")
        print(f"bandwidth_mhz = {model_measure.bandwidth(frequencies, response) / 1e6:.3f}")
        print(f"peaking_db = {model_measure.peaking(frequencies, response):.3f}")
    except (BenchError, model_measure.MeasureError, KeyError, TypeError) as error:
        errors.append(f"transfer: {error}")

    if jitter is not None:
        for name, value in jitter.items():
            print(f"{name} = {value:.6g}")
    if jitter_error is not None:
        errors.append(f"jitter: {jitter_error}")

    print(f"model_cpu_s = {cpu_seconds():.0f}")
    if errors:
        raise BenchError("; ".join(errors))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, logic.BenchError, spicerun.SimulationError, make_cases.TableError, ValueError,
            OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
