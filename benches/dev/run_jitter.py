#!/usr/bin/env python3
"""Runs model/jitter_case.py on the logic under Icarus for one corner table and prints the figures."""

import argparse
import contextlib
import json
import os
import resource
import sys
import warnings
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402


def run(corner, white, flicker, period, folder, seed=1, span=400e-6):
    """The jitter case's result dict, and the CPU seconds that the simulator took."""
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        from cocotb.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "jitter.json"
    if out.exists():
        out.unlink()
    settings = {"corner": corner, "white": white, "flicker": flicker, "period": period, "seed": seed,
                "span": span, "out": str(out)}
    for entry in (str(ROOT), str(Path(__file__).resolve().parent)):
        if entry not in sys.path:
            sys.path.insert(0, entry)
    runner = get_runner("icarus")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with contextlib.redirect_stdout(sys.stderr):
        runner.build(sources=logic.sources(), hdl_toplevel=logic.TOP, build_dir=folder / "build", always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
        runner.test(test_module="jitter_cocotb", hdl_toplevel=logic.TOP, build_dir=folder / "build",
                    test_dir=folder, results_xml=str(folder / "results.xml"), seed=seed,
                    extra_env={"JITTER_SETTINGS": json.dumps(settings)},
                    log_file=folder / "cocotb.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    failed = logic.read_results(folder / "results.xml", [("jitter_cocotb", "dco_jitter_at_fcw_12")])
    if failed or not out.exists():
        raise logic.BenchError(f"the jitter case failed: {failed or 'no result'} (see {folder})")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return json.loads(out.read_text()), cpu


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True, choices=("tt", "ss", "ff"))
    parser.add_argument("--white", type=float, required=True, help="DCO period jitter, s rms")
    parser.add_argument("--flicker", type=float, required=True, help="h of S_y(f) = h / f")
    parser.add_argument("--period", type=float, default=None)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", default=str(ROOT / "build" / "jitter"))
    args = parser.parse_args()
    result, cpu = run(args.corner, args.white, args.flicker, args.period, Path(args.folder) / args.corner,
                      args.seed)
    for name, value in result.items():
        print(f"model.{name} = {value:.4g}")
    print(f"model.cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (logic.BenchError, OSError) as error:
        print(f"jitter run failed: {error}", file=sys.stderr)
        sys.exit(1)
