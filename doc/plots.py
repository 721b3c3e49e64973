#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import cosim  # noqa: E402

DCO_CSV = "signoff/adpll.sim.dco/spec/dco/tt/dco_points.csv"
LOOP = "signoff/adpll.sim.loop"


def finished(folder, figure):
    log = folder / "command.log"
    lines = log.read_text().splitlines() if log.exists() else []
    if not any(line.startswith(f"{figure} = ") for line in lines):
        sys.exit(f"plots: {log} holds no {figure}, so the bench has not finished there")


def read_dco(path):
    """Band ends {pvt: (low, high)} and the trk sweep [(trk, MHz)] with its (pvt, acq)."""
    finished(path.parent, "fmin_mhz")
    if not path.exists():
        sys.exit(f"plots: {path} is missing")
    points, sweep = {}, []
    try:
        for row in csv.DictReader(path.read_text().splitlines()):
            # the ring tap is the bench's own source for band ends and steps (less edge noise)
            codes = tuple(int(row[name]) for name in ("pvt", "acq", "trk"))
            mhz = float(row["f_tap_mhz"])
            if not (math.isfinite(mhz) and mhz > 0):
                raise ValueError(f"frequency {row['f_tap_mhz']}")
            if row["run"] == "band":
                points[codes] = mhz
            elif row["run"] == "trk":
                sweep.append((codes, mhz))
        ends = {pvt: (points[(pvt, 0, 0)], points[(pvt, 31, 63)]) for pvt in range(32)}
    except (KeyError, TypeError, ValueError) as error:
        sys.exit(f"plots: {path}: garbled or incomplete ({error!r})")
    where = {codes[:2] for codes, _ in sweep}
    if len(sweep) < 2 or len(where) != 1:
        sys.exit(f"plots: {path}: no single trk sweep")
    sweep = sorted((codes[2], mhz) for codes, mhz in sweep)
    return ends, sweep, where.pop()


def read_run(folder, figure):
    finished(folder.parent, figure)
    try:
        records = cosim.read_trace(folder)
    except cosim.CosimError as error:
        sys.exit(f"plots: {error}")
    if any(record.t_v <= 0 or not all(map(math.isfinite, record)) for record in records):
        sys.exit(f"plots: {folder}: a cycle without a valid period or with a value that is not finite")
    return records


def loop_figure(records, abscissa, xlabel, title, marker):
    fcw = [record.fcw for record in records]
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100, layout="tight")
    for panel in axes:
        panel.grid(alpha=0.3)
    axes[0].plot(abscissa, [record.phe * record.t_v for record in records], marker,
                 markersize=3, linewidth=1)
    for bound in (-1, 1):
        axes[0].axhline(bound, color="tab:red", linestyle="--", linewidth=0.8,
                        label="±1 TDC step" if bound > 0 else None)
    axes[0].set_ylabel("PHE (TDC steps)")
    axes[1].step(abscissa, [record.trk for record in records], marker, where="post", markersize=3,
                 linewidth=1, color="tab:green")
    axes[1].set_ylabel("trk code")
    axes[1].yaxis.set_major_locator(MaxNLocator(nbins=5, integer=True))
    axes[1].set_xlabel(xlabel)
    figure.suptitle(title, fontsize=9)

    # first FCW step, if the run has one
    step = next((i for i in range(1, len(fcw)) if fcw[i] != fcw[i - 1]), None)
    if step is not None:
        label = f"FCW {fcw[step - 1]:.10g} to {fcw[step]:.10g}"
        for panel in axes:
            panel.axvline(abscissa[step], color="grey", linestyle=":", linewidth=1, label=label)
    axes[0].legend(fontsize=7, loc="best")
    return figure


def dco_figure(ends, sweep, where):
    figure, (bands, fine) = plt.subplots(1, 2, figsize=(6, 4), dpi=100, layout="tight")
    for panel in (bands, fine):
        panel.set_ylabel("frequency (MHz)")
        panel.grid(alpha=0.3)
    bands.axhspan(450, 600, color="tab:orange", alpha=0.15, label="required 450 to 600 MHz")
    bands.vlines(list(ends), *zip(*ends.values()), linewidth=3)
    bands.set_xlabel("pvt code (acq, trk from 0 to full)")
    bands.set_title("PVT bands", fontsize=9)
    bands.legend(fontsize=7, loc="upper left")
    fine.plot(*zip(*sweep), "o-", markersize=3, linewidth=1)
    fine.set_xlabel(f"trk code (pvt {where[0]}, acq {where[1]})")
    fine.set_title("trk sweep", fontsize=9)
    figure.suptitle("DCO tuning, dco bench, tt, schematic", fontsize=9)
    return figure


def main():
    parser = argparse.ArgumentParser(description="Documentation plots from the signoff outputs")
    parser.add_argument("build", nargs="?", default=ROOT / "build", type=Path, help="build folder")
    parser.add_argument("--loop", type=Path, help="loop bench output folder (BUILD/" + LOOP + ")")
    parser.add_argument("--out", default=ROOT / "doc" / "plots", type=Path, help="plot folder (doc/plots)")
    options = parser.parse_args()

    # a trace grows while its run goes on, so no input is read before the bench has printed the
    # figures of its run, and every input is read before any file is written
    dco = read_dco(options.build / DCO_CSV)
    loop = (options.loop or options.build / LOOP) / "spec" / "loop" / "tt"
    settling = read_run(loop / "settling", "settling_cycles")
    transistors = read_run(loop / "transistors", "transistor_count_errors")

    figures = {
        "dco_tuning.png": dco_figure(*dco),
        "lock_transient.png": loop_figure(
            settling, [record.time_ns / 1e3 for record in settling], "time (µs)",
            "Reference phase step of four TDC steps, loop bench settling run on stand-ins, tt, schematic", "-"),
        "transistor_run.png": loop_figure(
            transistors, [record.ckr for record in transistors], "reference cycle (ckr count)",
            "Loop on transistors, loop bench transistor run, tt, schematic", "o-"),
    }
    options.out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        figure.savefig(options.out / name)
        plt.close(figure)
        print(options.out / name)


if __name__ == "__main__":
    main()
