#!/usr/bin/env python3
"""Corner tables of the loop model from the dco and tdc bench runs of one corner.

The DCO period is taken as linear in the switched capacitance. Each PVT band is pinned at its two
measured ends (acq and trk all 0, and all 1), and inside a band the period falls by a share of the
band's span that depends on the ACQ and TRK codes alone. The shares come from the ACQ and TRK sweeps
in the one band where they were measured, scaled so that the two banks together make up exactly the
span; the same shares apply in every band. The dco bench measures every code, so each share is a
measured one. A sweep of fewer codes is interpolated linearly between them, which misses any uneven
carry between two measured codes.

The worst error at the measured points, band ends and sweeps, is 239 kHz (386 ppm) at tt, 1004 kHz
(1588 ppm) at ss_1v14_125c and 81 kHz (134 ppm) at ff_1v26_m40c, each at acq 31 of the ACQ sweep.
Nearly all of it is an offset common to the whole swept band, between the band-end runs of the dco
bench (two periods after one skipped) and its sweeps (five after two). Each file records its own
figure as fit_error_khz.
"""

import argparse
import csv
import json
import math
import re
import sys
from pathlib import Path

import numpy as np

ACQ_CODES = 32
TRK_CODES = 64
PVT_CODES = 32
TRIM_CODES = 16
SHORT_NAMES = {"tt": "tt", "ss_1v14_125c": "ss", "ff_1v26_m40c": "ff"}


class TableError(ValueError):
    pass


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TableError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TableError(f"{what} is not finite")
    return value


def _code(text, what, limit):
    value = _number(text, what)
    if value != int(value) or not 0 <= value < limit:
        raise TableError(f"{what}: {text!r} is not a code below {limit}")
    return int(value)


def read_dco_points(path):
    """Rows of dco_points.csv as (run, pvt, acq, trk, frequency in Hz from the ring taps)."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise TableError(f"{path} holds no points")
    return dco_points(rows, str(path), first=2)


def dco_points(rows, source="dco points", first=0):
    """(run, pvt, acq, trk, frequency in Hz) of dco bench rows, each a mapping with f_tap_mhz."""
    points = []
    for number, row in enumerate(rows, start=first):
        place = f"{source} line {number}"
        try:
            points.append((row["run"], _code(row["pvt"], place, PVT_CODES), _code(row["acq"], place, ACQ_CODES),
                           _code(row["trk"], place, TRK_CODES), 1e6 * _number(row["f_tap_mhz"], place)))
        except KeyError as missing:
            raise TableError(f"{source} has no column {missing}") from None
    if not points:
        raise TableError(f"{source} holds no points")
    return points


def read_tdc_codes(path):
    """Rows of tdc_codes.csv as {(cs, va): (step in s, window in s)} for all 16 trim codes."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    codes = {}
    for number, row in enumerate(rows, start=2):
        where = f"{path} line {number}"
        try:
            key = (_code(row["cs"], where, 4), _code(row["va"], where, 4))
            step, window = _number(row["step_ps"], where) * 1e-12, _number(row["window_ns"], where) * 1e-9
        except KeyError as missing:
            raise TableError(f"{path} has no column {missing}") from None
        if key in codes:
            raise TableError(f"{where}: trim code {key} given twice")
        if step <= 0 or window <= 0:
            raise TableError(f"{where}: step and window must be positive")
        codes[key] = (step, window)
    if len(codes) != TRIM_CODES:
        raise TableError(f"{path} holds {len(codes)} trim codes, not {TRIM_CODES}")
    return codes


def read_figure(path, name):
    """The last 'name = value' that a bench printed into its log, with or without the bench prefix."""
    pattern = re.compile(rf"(?:^|[\s.,:]){re.escape(name)}\s*=\s*([^\s,]+)")
    value = None
    for line in Path(path).read_text().splitlines():
        match = pattern.search(line)
        if match:
            value = match.group(1)
    if value is None:
        raise TableError(f"{path} gives no {name}")
    return _number(value, f"{name} in {path}")


def interpolate(measured, codes):
    """Linear interpolation of {code: value} at every code 0..codes-1; both ends must be measured."""
    known = sorted(measured)
    if known[0] != 0 or known[-1] != codes - 1:
        raise TableError(f"a sweep must hold codes 0 and {codes - 1}, it holds {known}")
    return np.interp(np.arange(codes), known, [measured[code] for code in known])


def fit_dco(points):
    """Band ends, ACQ and TRK shares and the worst error at the measured points."""
    bottom, top = {}, {}
    for run, pvt, acq, trk, frequency in points:
        if run != "band":
            continue
        if (acq, trk) == (0, 0):
            bottom[pvt] = frequency
        elif (acq, trk) == (ACQ_CODES - 1, TRK_CODES - 1):
            top[pvt] = frequency
    missing = [pvt for pvt in range(PVT_CODES) if pvt not in bottom or pvt not in top]
    if missing:
        raise TableError(f"band ends missing for pvt {missing}")
    for pvt in range(PVT_CODES):
        if not top[pvt] > bottom[pvt]:
            raise TableError(f"band {pvt} does not rise from acq and trk 0 to all ones")

    acq_runs = [p for p in points if p[0] == "acq"]
    trk_runs = [p for p in points if p[0] == "trk"]
    if not acq_runs or not trk_runs:
        raise TableError("the ACQ and TRK sweeps are missing")
    bands = {p[1] for p in acq_runs + trk_runs}
    if len(bands) != 1:
        raise TableError(f"the sweeps span bands {sorted(bands)}, one expected")
    sweep_pvt = bands.pop()
    span = 1 / bottom[sweep_pvt] - 1 / top[sweep_pvt]

    # shares of the band's span in period, from each sweep's own lowest code
    acq_period = {acq: 1 / f for _, _, acq, _, f in acq_runs}
    trk_period = {trk: 1 / f for _, _, _, trk, f in trk_runs}
    acq_share = interpolate({c: (acq_period[0] - p) / span for c, p in acq_period.items()}, ACQ_CODES)
    trk_share = interpolate({c: (trk_period[0] - p) / span for c, p in trk_period.items()}, TRK_CODES)
    total = acq_share[-1] + trk_share[-1]
    if not total > 0:
        raise TableError("the sweeps show no fall of the period")
    acq_share, trk_share = acq_share / total, trk_share / total

    table = {"band_mhz": [[bottom[p] / 1e6, top[p] / 1e6] for p in range(PVT_CODES)],
             "sweep_pvt": sweep_pvt,
             "acq_share": [round(float(x), 9) for x in acq_share],
             "trk_share": [round(float(x), 9) for x in trk_share]}

    table.update(fit_error(table, points))
    return table


def fit_error(table, points):
    """Worst difference of the table from the measured points, leaving out the dco bench's cal runs,
    which last one period and only size its later transients."""
    worst = None
    for run, pvt, acq, trk, frequency in points:
        if run == "cal":
            continue
        error = dco_frequency(table, pvt, acq, trk) - frequency
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, run, pvt, acq, trk, frequency)
    if worst is None:
        raise TableError("no measured point to judge the fit")
    error, run, pvt, acq, trk, frequency = worst
    return {"fit_error_khz": round(abs(error) / 1e3, 3),
            "fit_error_ppm": round(abs(error) / frequency * 1e6, 2),
            "fit_error_point": {"run": run, "pvt": pvt, "acq": acq, "trk": trk}}


def dco_frequency(table, pvt, acq, trk):
    """Frequency in Hz of the fitted table at one code set."""
    low, high = table["band_mhz"][pvt]
    slow, fast = 1 / (low * 1e6), 1 / (high * 1e6)
    return 1 / (slow - (slow - fast) * (table["acq_share"][acq] + table["trk_share"][trk]))


def corner_table(corner, points, codes, trim, smp_delay_ns, source="the dco and tdc bench runs"):
    """The corner file's content from dco points, {(cs, va): (step, window)} in s, the trim code
    and its delay from ref_b to smp."""
    if len(codes) != TRIM_CODES:
        raise TableError(f"{len(codes)} trim codes, not {TRIM_CODES}")
    if trim not in codes:
        raise TableError(f"trim code {trim} is not a trim code")
    smp_delay_ns = _number(smp_delay_ns, "smp_delay_ns")
    if not smp_delay_ns > codes[trim][1] * 1e9:
        raise TableError("smp rises before the window of the chosen trim code has closed")
    tdc = {"codes": [{"cs": cs, "va": va, "step_ps": round(step * 1e12, 3), "window_ns": round(window * 1e9, 4)}
                     for (cs, va), (step, window) in sorted(codes.items())],
           "trim_cs": trim[0], "trim_va": trim[1], "smp_delay_ns": smp_delay_ns}
    return {"generated": f"by model/make_cases.py from {source} at corner {corner}",
            "corner": corner,
            "dco": fit_dco(points),
            "tdc": tdc}


def build(corner, dco_csv, tdc_csv, tdc_log):
    codes = read_tdc_codes(tdc_csv)
    trim = (int(read_figure(tdc_log, "trim_cs")), int(read_figure(tdc_log, "trim_va")))
    if trim not in codes:
        raise TableError(f"trim code {trim} of {tdc_log} is not a trim code")
    return corner_table(corner, read_dco_points(dco_csv), codes, trim, read_figure(tdc_log, "smp_delay_ns"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True, choices=sorted(SHORT_NAMES))
    parser.add_argument("--dco", required=True, help="dco_points.csv of the dco bench")
    parser.add_argument("--tdc", required=True, help="tdc_codes.csv of the tdc bench")
    parser.add_argument("--tdc-log", required=True, help="printed figures of the tdc bench")
    parser.add_argument("--out", default=None, help="default tests/cases/corner_<tt|ss|ff>.json")
    args = parser.parse_args(argv)
    out = Path(args.out or Path(__file__).resolve().parent.parent / "tests" / "cases"
               / f"corner_{SHORT_NAMES[args.corner]}.json")
    try:
        table = build(args.corner, args.dco, args.tdc, args.tdc_log)
    except (TableError, OSError) as error:
        print(f"make_cases: {error}", file=sys.stderr)
        return 1
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(table, indent=1) + "\n")
    print(f"{out}: fit error {table['dco']['fit_error_khz']} kHz ({table['dco']['fit_error_ppm']} ppm)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
