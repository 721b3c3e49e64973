#!/usr/bin/env python3
"""Runs the model bench's modulation case with FILT written through the register port, for chosen
settings, corners and loop gains, and prints the model's figures beside the linear model's."""

import argparse
import json
import resource
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BENCHES = ROOT / "benches"
sys.path[:0] = [str(ROOT), str(BENCHES)]

import logic  # noqa: E402
import model_bench  # noqa: E402
import model_measure  # noqa: E402
from model import tracking  # noqa: E402
from model.tables import CASES, CornerTable  # noqa: E402


def run(folder, corner, word, loop_gain, rtl=ROOT / "rtl"):
    plan = dict(model_bench.PLAN, filt=word, trk_start=True)
    if loop_gain != 1.0:
        plan["loop_gain"] = loop_gain
    results = folder / "results"
    failed = logic.run_cocotb(logic.sources(rtl), folder, ["model_cases"], [("model_cases", "transfer_fcw_12")],
                              paths=[ROOT / "tests" / "logic", BENCHES],
                              extra_env={"MODEL_TABLE": str(CASES / f"corner_{corner}.json"),
                                         "MODEL_RESULTS": str(results), "MODEL_PLAN": json.dumps(plan),
                                         "TESTCASE": "transfer_fcw_12"})
    if failed:
        return {"failed": failed[0][1]}
    data = model_bench.read_json(results / "transfer.json")
    frequencies, response = model_measure.transfer(model_bench.transfer_runs(data))
    return {"filt": data.get("filt"), "lock_us": data["lock_time_s"] * 1e6, "trk_start_us": data["trk_start_s"] * 1e6,
            "lock_after_trk_us": data["lock_after_trk_s"] * 1e6, "lol": data["lol"],
            "bandwidth_mhz": model_measure.bandwidth(frequencies, response) / 1e6,
            "peaking_db": model_measure.peaking(frequencies, response)}


def linear(corner, word, loop_gain):
    table = CornerTable.load(corner)
    sample, update = tracking.cycle_timing(table)
    loop = tracking.Loop(tracking.Filt.from_word(word), loop_gain, sample=sample, update=update)
    grid = model_bench.PLAN["frequencies_hz"]
    frequencies, response = grid, loop.transfer(grid, read=0.0)
    return {"bandwidth_mhz": model_measure.bandwidth(frequencies, response) / 1e6,
            "peaking_db": model_measure.peaking(frequencies, response)}


def one(job, folder, rtl):
    corner, word, gain = job
    folder = Path(folder).resolve() / f"{corner}_{word:03x}_{gain:g}"
    folder.mkdir(parents=True, exist_ok=True)
    return job, run(folder, *job, rtl=Path(rtl)), linear(*job)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="corner:filt:loop_gain, filt as a word (0x2a3)")
    parser.add_argument("--folder", default=str(ROOT / "build" / "filt"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic's sources")
    args = parser.parse_args()
    jobs = []
    for text in args.runs:
        corner, word, gain = text.split(":")
        jobs.append((corner, int(word, 0), float(gain)))

    with ProcessPoolExecutor(args.workers) as pool:
        for (corner, word, gain), model, line in pool.map(one, jobs, [args.folder] * len(jobs), [args.rtl] * len(jobs)):
            print(json.dumps({"corner": corner, "filt": f"{word:#05x}", "loop_gain": gain, "model": model,
                              "linear": line}), flush=True)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
