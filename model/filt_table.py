#!/usr/bin/env python3
"""FILT settings against the loop rows in the linear model of the tracking loop, and the constants
of the FCW step that TRK accepts."""

import argparse
import json
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import model_bench  # noqa: E402
import model_measure  # noqa: E402
from model import tracking  # noqa: E402
from model.loop import F_REF  # noqa: E402
from model.tables import CornerTable  # noqa: E402

CORNERS = ("tt", "ss", "ff")
GAINS = tuple(np.linspace(0.75, 1.25, 11))
# the DCO period at FCW 12 and 9, which sets where ckr falls after smp
PERIODS = (1 / (12 * F_REF), 1 / (9 * F_REF))

BANDWIDTH = (0.5e6, 2e6)
PEAKING_DB = 1.5
JITTER = 15e-12
LOCK_CYCLES = 10
BLANK_LEAST = 32
BLANK_MOST = 256
LOSS_STEPS = 4.0
# the blank ends a step below the loss threshold, because the reading dithers on the falling tail
RELEASE_STEPS = 3.0
STEP_CYCLES = BLANK_MOST + 16
# a reading can lie this far from the linear error
READING_SLACK = 0.5

# margins of the screen
BANDWIDTH_MARGIN = 0.05
PEAKING_MARGIN_DB = 0.4
JITTER_MARGIN = 0.10
# preset error at TRK entry in TDC steps a cycle: 1.5 times the largest of seven cold starts (0.041)
LOCK_RAMP = 0.06
# the accepted step is the largest the linear model holds, divided by this
STEP_MARGIN = 1.25
# an 8-cycle count check sees at most 2 periods of phase error change
COUNT_PERIODS = 2.0

# model bench at ss_1v14_125c, FCW 12, nominal FILT, one cycle of latency: 7.8 ps, 6.8 of it
# quantisation; the rest is the DCO's, split as its white and flicker runs were (2.96, 3.02 ps)
JITTER_PARTS = {"quantisation": 6.8e-12,
                "white": math.sqrt(7.8 ** 2 - 6.8 ** 2) * 2.96 / math.hypot(2.96, 3.02) * 1e-12,
                "flicker": math.sqrt(7.8 ** 2 - 6.8 ** 2) * 3.02 / math.hypot(2.96, 3.02) * 1e-12}
JITTER_TDC_STEP = 104.7e-12
JITTER_TRK_STEP = 257e3 / F_REF


def timings(corners=CORNERS):
    """(sample, update) of each corner with ckr at either end of its range, 1 to 2 periods after
    smp, over the FCW range."""
    from model.analog import APPLY_DELAY

    result = {}
    for corner in corners:
        table = CornerTable.load(corner)
        sample = table.window(*table.chosen_trim) * F_REF
        early = (table.smp_delay + min(PERIODS) + APPLY_DELAY) * F_REF
        late = (table.smp_delay + 2 * max(PERIODS) + APPLY_DELAY) * F_REF
        result[corner] = ((sample, early), (sample, late))
    return result


def loops(setting, timing, gains=GAINS, latency=2):
    return [tracking.Loop(setting, gain, latency, sample, update)
            for corner in timing.values() for sample, update in corner for gain in gains]


def bench_bandwidth(loop):
    """Bandwidth and peaking read as the model bench reads them, on its modulation frequencies."""
    grid = model_bench.PLAN["frequencies_hz"]
    response = loop.transfer(grid, read=0.0)
    try:
        bandwidth = model_measure.bandwidth(grid, response)
    except model_measure.MeasureError:
        bandwidth = math.inf
    return bandwidth, model_measure.peaking(grid, response)


def largest_ramp(error, least=BLANK_LEAST, most=BLANK_MOST, threshold=LOSS_STEPS, release=RELEASE_STEPS,
                 resolution=0.01, top=8.0):
    """Largest ramp (TDC steps a cycle) of a unit-ramp error for which it and every smaller ramp leave
    no loss of lock after the blank."""
    ramps = np.arange(1, round(top / resolution) + 1) * resolution
    free = tracking.lol_free(ramps[:, None] * np.asarray(error)[None, :], least, most, threshold, release,
                             READING_SLACK)
    if free.all():
        return float(ramps[-1])
    first = int(np.argmin(free))
    return float(ramps[first - 1]) if first else 0.0


def screen(setting, timing, jitter_model, ss_timing):
    """Every row figure of one setting, worst over corners and gains."""
    group = loops(setting, timing)
    fine = [(tracking.bandwidth(loop), tracking.peaking(loop)) for loop in group]
    grid = [bench_bandwidth(loop) for loop in group]

    alphas = [loop.filt.alpha for loop in group]
    rhos = [loop.filt.rho for loop in group]
    lams = [loop.filt.lam for loop in group]
    gains = [loop.gain for loop in group]
    lates = [loop.late for loop in group]
    errors = tracking.ramp_errors(alphas, rhos, lams, gains, lates, 2, STEP_CYCLES)
    lock = max(tracking.settled(LOCK_RAMP * errors[:, k], 1.0) for k in range(len(group)))
    jitter = max(jitter_model.total(loop) for loop in loops(setting, ss_timing))
    row = {"bandwidth_low": min(fine)[0], "bandwidth_high": max(fine)[0], "bench_low": min(grid)[0],
           "bench_high": max(grid)[0], "peaking_db": max(p for _, p in fine), "lock_cycles": lock, "jitter": jitter}

    # the step only matters where FILT can be written
    if passes(row):
        row["step_ramp"] = min(largest_ramp(errors[:, k]) for k in range(len(group)))
        row["count_swing"] = max(tracking.count_swing(errors[:, k]) for k in range(len(group)))
    return row


def passes(row):
    """The true -3 dB point within the limits, and the bench's reading of it within them by the margin."""
    low, high = BANDWIDTH
    return (low <= row["bandwidth_low"] and row["bandwidth_high"] <= high
            and row["bench_low"] >= low * (1 + BANDWIDTH_MARGIN) and row["bench_high"] <= high * (1 - BANDWIDTH_MARGIN)
            and row["peaking_db"] <= PEAKING_DB - PEAKING_MARGIN_DB and row["lock_cycles"] <= LOCK_CYCLES
            and row["jitter"] <= JITTER * (1 - JITTER_MARGIN))


def step_constant(row):
    """C of the accepted step, floor(C / tv256) in 1/256 of the FCW, tv256 being T_V in 1/256 step."""
    return math.floor(row["step_ramp"] / STEP_MARGIN * 65536)


def count_limit(row):
    """Largest step in 1/256 of the FCW that the 8-cycle count check always passes, with the margin."""
    return math.floor(COUNT_PERIODS / row["count_swing"] / STEP_MARGIN * 256)


def reference_jitter():
    timing = timings(("ss",))["ss"][0]
    reference = tracking.Loop(tracking.NOMINAL, 1.0, 1, *timing)
    return tracking.Jitter(reference, JITTER_PARTS, JITTER_TDC_STEP, JITTER_TRK_STEP, PERIODS[0])


def rectangles(passing):
    """For each l, the largest block of a codes by r codes inside the passing set, as
    (a_low, a_high, r_low, r_high), preferring the one that holds the nominal."""
    rules = {}
    for l in tracking.LAMBDA_CODES:
        best = None
        for a_low in tracking.ALPHA_CODES:
            for a_high in range(a_low, 16):
                for r_low in tracking.RHO_SHIFTS:
                    for r_high in range(r_low, 15):
                        if all(tracking.Filt(a, r, l) in passing
                               for a in range(a_low, a_high + 1) for r in range(r_low, r_high + 1)):
                            holds = a_low <= tracking.NOMINAL.a <= a_high and r_low <= tracking.NOMINAL.r <= r_high \
                                and l == tracking.NOMINAL.l
                            key = (holds, (a_high - a_low + 1) * (r_high - r_low + 1), a_high - a_low, -r_low)
                            if best is None or key > best[0]:
                                best = (key, (a_low, a_high, r_low, r_high))
        rules[l] = best[1] if best else None
    return rules


def _screen_one(setting):
    timing = timings()
    return screen(setting, timing, reference_jitter(), {"ss": timing["ss"]})


def run_screen(settings=tracking.SETTINGS, workers=1):
    if workers == 1:
        return {setting: _screen_one(setting) for setting in settings}
    with ProcessPoolExecutor(workers) as pool:
        return dict(zip(settings, pool.map(_screen_one, settings, chunksize=8)))


def table(rows):
    """The accepted settings with their figures and the step constant that the logic uses, and the rule."""
    passing = {setting for setting, row in rows.items() if passes(row)}
    # one constant for each r, the least over l, so that the logic indexes it by r alone
    constants = {}
    for setting in passing:
        constants[setting.r] = min(constants.get(setting.r, math.inf), step_constant(rows[setting]))
    accepted = []
    for setting in sorted(passing, key=lambda item: item.word):
        row = rows[setting]
        accepted.append({"word": setting.word, "a": setting.a, "r": setting.r, "l": setting.l,
                         "bandwidth_mhz": [round(row["bandwidth_low"] / 1e6, 3), round(row["bandwidth_high"] / 1e6, 3)],
                         "bench_bandwidth_mhz": [round(row["bench_low"] / 1e6, 3), round(row["bench_high"] / 1e6, 3)],
                         "peaking_db": round(row["peaking_db"], 2), "lock_cycles": row["lock_cycles"],
                         "jitter_ps": round(row["jitter"] * 1e12, 2), "step_ramp": round(row["step_ramp"], 3),
                         "step_constant": constants[setting.r], "count_limit": count_limit(row)})
    return {"generated": "by model/filt_table.py --write, from the linear model of the tracking loop",
            "blank_least": BLANK_LEAST, "blank_most": BLANK_MOST, "release_steps": RELEASE_STEPS,
            "step_margin": STEP_MARGIN,
            "count_limit": min((entry["count_limit"] for entry in accepted), default=0),
            "rule": {str(l): rule for l, rule in rectangles(passing).items()}, "accepted": accepted}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", nargs="*", help="FILT words to screen, every setting unless given")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--write", help="JSON file for the accepted settings, after a screen of every setting")
    args = parser.parse_args()
    if args.write and args.only:
        parser.error("--write needs the screen of every setting")
    settings = [tracking.Filt.from_word(int(word, 0)) for word in args.only] if args.only else tracking.SETTINGS
    rows = run_screen(settings, args.workers)
    passing = {setting for setting, row in rows.items() if passes(row)}
    for setting, row in rows.items():
        step = (f"step {row['step_ramp']:.3f} C {step_constant(row)} count {count_limit(row)}"
                if setting in passing else "")
        print(f"{setting.word:#05x} a={setting.a:2d} r={setting.r:2d} l={setting.l} "
              f"bw {row['bandwidth_low'] / 1e6:.3f}-{row['bandwidth_high'] / 1e6:.3f} MHz "
              f"bench {row['bench_low'] / 1e6:.3f}-{row['bench_high'] / 1e6:.3f} MHz "
              f"peak {row['peaking_db']:.2f} dB lock {row['lock_cycles']:3d} jitter {row['jitter'] * 1e12:.2f} ps "
              f"{'pass' if setting in passing else 'fail'} {step}")
    print(f"passing = {len(passing)} of {len(rows)}")
    if not args.only:
        result = table(rows)
        for l, rule in result["rule"].items():
            print(f"l = {l}: a, a, r, r = {rule}")
        if args.write:
            Path(args.write).write_text(json.dumps(result, indent=1) + "\n")


if __name__ == "__main__":
    main()
