#!/usr/bin/env python3
"""Cold start of the loop model at every FCW code from 0x900 to 0xC00, at each corner."""

import argparse
import csv
import json
import math
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
sys.path[:0] = [str(ROOT), str(BENCHES), str(ROOT / "tests" / "logic")]

import logic  # noqa: E402
from harness import LOCK_LIMIT  # noqa: E402
from model.make_cases import SHORT_NAMES  # noqa: E402

CORNERS = ("tt", "ss_1v14_125c", "ff_1v26_m40c")
CODES = range(0x900, 0xC01)
SWEEP_CASES = "fcw_sweep_cases.py"

# codes where the TRIM rule changes: within CLASS_WIDTH/256 of a whole number k plus each offset
CLASS_OFFSETS = (("+ 1/16", 16), ("- 1/16", -16), ("+ 3/32", 24), ("- 3/32", -24), ("", 0))
CLASS_WIDTH = 4


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Result:
    corner: str
    code: int
    lock_time: float | None
    state: str
    cal_fail: int
    lock_output: int | None
    row: dict = field(default_factory=dict, compare=False, repr=False)

    def misses(self):
        found = []
        if self.lock_time is None:
            found.append("no lock")
        elif not self.lock_time < LOCK_LIMIT:
            found.append(f"lock after {self.lock_time * 1e6:.2f} us")
        if self.cal_fail:
            found.append("cal_fail")
        if self.lock_output != 1:
            found.append("lock output low" if self.lock_output == 0 else "lock output unknown")
        return found


@dataclass
class Summary:
    corner: str
    count: int
    failures: list
    worst: tuple | None
    cpu_s: float | None = None


def class_windows(codes=CODES):
    """Every class window inside the code range as (name, low code, high code), both ends included."""
    windows = []
    for k in range(codes[0] // 256, codes[-1] // 256 + 1):
        for label, offset in CLASS_OFFSETS:
            centre = 256 * k + offset
            low, high = max(centre - CLASS_WIDTH, codes[0]), min(centre + CLASS_WIDTH, codes[-1])
            if low <= high:
                windows.append((f"{k} {label}".strip(), low, high))
    return windows


def fcw_classes(code, windows=None):
    return [name for name, low, high in windows or class_windows() if low <= code <= high]


# per-code results

def parse_row(row, where="row"):
    try:
        code = int(row["code"], 16)
        if abs(float(row["fcw"]) - code / 256) > 1e-6:
            raise SweepError(f"{where}: FCW {row['fcw']} does not match code {row['code']}")
        lock_time = float(row["lock_time_s"]) if row["lock_time_s"] != "" else None
        if lock_time is not None and not (math.isfinite(lock_time) and lock_time > 0):
            raise SweepError(f"{where}: lock time {row['lock_time_s']} is not a positive time")
        cal_fail = int(row["cal_fail"])
        lock_output = int(row["lock_output"]) if row["lock_output"] != "" else None
        state = row["state"]
    except (KeyError, TypeError, ValueError) as error:
        raise SweepError(f"{where} is garbled: {error!r}") from None
    if not state or cal_fail not in (0, 1) or lock_output not in (0, 1, None) or not row["corner"]:
        raise SweepError(f"{where} is garbled: {dict(row)}")
    return Result(row["corner"], code, lock_time, state, cal_fail, lock_output, dict(row))


def read_results(path):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} was not written")
    with open(path, newline="") as handle:
        return [parse_row(row, f"{path} line {number + 2}") for number, row in enumerate(csv.DictReader(handle))]


def code_list(codes, shown=24):
    text = " ".join(f"{code:03x}" for code in codes[:shown])
    return text + (f" and {len(codes) - shown} more" if len(codes) > shown else "")


def summarise(corner, results, codes=None):
    """Failures by code and the worst lock time with its code; every code must have exactly one result."""
    codes = CODES if codes is None else codes
    by_code = {}
    for result in results:
        if result.corner != corner:
            raise SweepError(f"a result of corner {result.corner} among those of {corner}")
        if result.code in by_code:
            raise SweepError(f"{corner}: code {result.code:03x} has two results")
        by_code[result.code] = result
    missing = sorted(set(codes) - set(by_code))
    if missing:
        raise SweepError(f"{corner}: {len(missing)} codes have no result: {code_list(missing)}")
    extra = sorted(set(by_code) - set(codes))
    if extra:
        raise SweepError(f"{corner}: results for codes outside the sweep: {code_list(extra)}")

    failures, worst = [], None
    for code in sorted(by_code):
        result = by_code[code]
        if result.misses():
            failures.append(result)
        if result.lock_time is not None and (worst is None or result.lock_time > worst[0]):
            worst = (result.lock_time, code)
    return Summary(corner, len(by_code), failures, worst)


# report

def revision():
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def microseconds(t):
    return "none" if t is None else f"{t * 1e6:.2f} µs"


def report(summaries, generator, revision_text):
    windows = class_windows()
    lines = [f"Generated by {generator} at revision {revision_text}, on the loop model with the corner tables "
             "of tests/cases.", "", "# FCW sweep from cold", "",
             f"Every FCW code from 0x{CODES[0]:03x} to 0x{CODES[-1]:03x} was started cold in the loop model, one "
             "reset each, and run for 8 µs from reset release. A code fails when the model lock time (every "
             "later reference edge within one TDC step) is missing or not under 5 µs, when cal_fail is set, or "
             "when the lock output is low at the end. Classes name the windows of ±4/256 around k ± 1/16, "
             "k ± 3/32 and k where the TRIM rule changes.", "",
             "| Corner | Codes run | Failed | Worst lock time | At code | CPU |", "|---|---|---|---|---|---|"]
    for summary in summaries:
        time, code = summary.worst if summary.worst else (None, None)
        cpu = "" if summary.cpu_s is None else f"{summary.cpu_s / 60:.1f} min"
        lines.append(f"| {summary.corner} | {summary.count} | {len(summary.failures)} | {microseconds(time)} | "
                     f"{'' if code is None else f'0x{code:03x}'} | {cpu} |")
    for summary in summaries:
        lines += ["", f"## {summary.corner}", ""]
        if not summary.failures:
            lines.append("Every code locked within 5 µs with the lock output high and no cal_fail.")
            continue
        lines += ["| Code | FCW | Class | Lock time | Final state | cal_fail | Lock output | Miss |",
                  "|---|---|---|---|---|---|---|---|"]
        for result in summary.failures:
            output = "" if result.lock_output is None else result.lock_output
            classes = ", ".join(fcw_classes(result.code, windows)) or "none"
            lines.append(f"| 0x{result.code:03x} | {result.code / 256:.6g} | {classes} | "
                         f"{microseconds(result.lock_time)} | {result.state} | {result.cal_fail} | {output} | "
                         f"{', '.join(result.misses())} |")
    return "\n".join(lines) + "\n"


# workers

def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def table_path(corner):
    return CASES / f"corner_{SHORT_NAMES[corner]}.json"


def run_share(corner, codes, folder):
    """One Icarus run over a share of the codes; its CPU time in s."""
    start = cpu_seconds()
    folder.mkdir(parents=True, exist_ok=True)
    # a share that dies before its first row must not leave an earlier run's rows to be read
    (folder / "codes.csv").unlink(missing_ok=True)
    settings = {"corner": corner, "table": str(table_path(corner)), "codes": list(codes),
                "out": str(folder / "codes.csv")}
    failed = logic.run_cocotb(logic.sources(), folder, [Path(SWEEP_CASES).stem],
                              logic.case_names(BENCHES, SWEEP_CASES), paths=[ROOT / "tests" / "logic", BENCHES],
                              extra_env={"FCW_SWEEP": json.dumps(settings)})
    if failed:
        raise SweepError(f"{folder}: {failed[0][1]}")
    return cpu_seconds() - start


def sweep(corners, workers, build):
    """Every share of every corner on a pool of workers; per corner the results and its CPU time."""
    shares = [(corner, index) for corner in corners for index in range(workers)]
    cpu = dict.fromkeys(corners, 0.0)
    errors = []
    with ProcessPoolExecutor(workers) as pool:
        jobs = {pool.submit(run_share, corner, CODES[index::workers], build / f"{corner}_{index}"): (corner, index)
                for corner, index in shares}
        for job in as_completed(jobs):
            corner, index = jobs[job]
            try:
                cpu[corner] += job.result()
            except Exception as error:  # a dead worker process must fail the sweep like any other
                errors.append(f"{corner} share {index}: {error}")

    results = {corner: [] for corner in corners}
    for corner, index in shares:
        try:
            results[corner] += read_results(build / f"{corner}_{index}" / "codes.csv")
        except SweepError as error:
            errors.append(str(error))
    return results, cpu, errors


def write_csv(path, results):
    """Every row of the shares as the worker wrote it, by corner and code, with its misses."""
    rows = [dict(result.row, miss="; ".join(result.misses()))
            for corner in results for result in sorted(results[corner], key=lambda r: r.code)]
    names = list(dict.fromkeys(name for row in rows for name in row)) or ["corner", "code", "miss"]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, names)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--workers", type=int, default=3)
    parser.add_argument("--build", default=str(ROOT / "build" / "fcw_sweep"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "fcw_sweep.md"))
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("at least one worker is needed")

    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)
    text = revision()
    results, cpu, errors = sweep(args.corners, args.workers, build)
    write_csv(build / "results.csv", results)

    summaries = []
    for corner in args.corners:
        try:
            summary = summarise(corner, results[corner])
        except SweepError as error:
            errors.append(str(error))
            continue
        summary.cpu_s = cpu[corner]
        summaries.append(summary)
        time, code = summary.worst if summary.worst else (None, None)
        print(f"{corner}: {summary.count} codes, {len(summary.failures)} failed, worst lock time "
              f"{microseconds(time)}{'' if code is None else f' at 0x{code:03x}'}, CPU {cpu[corner]:.0f} s")
        for result in summary.failures:
            print(f"  0x{result.code:03x}: {', '.join(result.misses())} (state {result.state})")
    if errors:
        for error in errors:
            print(f"fcw sweep: {error}", file=sys.stderr)
        print(f"fcw sweep failed, {args.out} not written; the results so far are in {build / 'results.csv'}",
              file=sys.stderr)
        return 1
    Path(args.out).write_text(report(summaries, "benches/fcw_sweep.py (make fcw-sweep)", text))
    print(f"wrote {args.out} and {build / 'results.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
