#!/usr/bin/env python3
import argparse
import csv
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import cosim  # noqa: E402
import loop  # noqa: E402
import loop_measure  # noqa: E402
import spicerun  # noqa: E402
from model import jitter  # noqa: E402

# the model bench measures the fresh-start table of every ACQ and TRK code; the dco bench steps them
DCO_CSV = "model/tt/dco_points.csv"
LOOP = "loop/tt"
JITTER = "model/ss_1v14_125c/jitter.json"


def finished(folder, figure):
    log = folder / "command.log"
    lines = log.read_text().splitlines() if log.exists() else []
    if not any(line.startswith(f"{figure} = ") for line in lines):
        sys.exit(f"plots: {log} holds no {figure}, so the bench has not finished there")


def read_dco(path):
    """Band ends {pvt: (low, high)} and the trk sweep [(trk, MHz)] with its (pvt, acq)."""
    finished(path.parent, "table_cpu_s")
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


def read_phase(folder):
    """The settling run's DCO phase at each reference edge against the reference, in TDC steps, with
    its settled cycles, from its waves and the figures its bench printed."""
    finished(folder.parent, "model_error_pct")
    printed = {}
    for line in (folder.parent / "command.log").read_text().splitlines():
        name, _, value = line.partition(" = ")
        printed[name.strip()] = value.strip()
    try:
        step = float(printed["tdc_step_ps"]) * 1e-12
        schedule = loop.Schedule(int(printed["settle_cycles_allowed"]))
        time_s, ref_in, ckv, *_ = loop.waves(folder)
        vdd = float(np.max(ref_in))
        ref, dco = loop.rising(time_s, ref_in, vdd), loop.rising(time_s, ckv, vdd)
        ref = ref[(ref > dco[0]) & (ref < dco[-1])]
        excess, period = loop_measure.reference_phase(ref, dco, loop.FCW_FINAL)
    except (KeyError, ValueError, spicerun.SimulationError) as error:
        sys.exit(f"plots: {folder}: garbled or incomplete ({error!r})")
    error = excess * period / step
    # edges are numbered from the first at FIRST_REFERENCE; the ones before the DCO runs are dropped
    first = round((ref[0] - loop.FIRST_REFERENCE) * loop.F_REF)
    cycles = first + np.arange(ref.size)
    before = np.mean(error[(cycles >= loop.PHASE_EDGE - 2) & (cycles < loop.PHASE_EDGE)])
    return cycles, error - before, schedule


def phase_figure(cycles, error, schedule, label):
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100, layout="tight")
    axis.plot(cycles, error, "o-", markersize=3, linewidth=1)
    axis.axvspan(schedule.locked_from, schedule.locked_to, color="tab:green", alpha=0.12, label="ten settled cycles")
    axis.axvline(loop.PHASE_EDGE, color="tab:red", linestyle=":", linewidth=1,
                 label=f"reference {loop.PHASE_STEPS} TDC steps late")
    axis.set_xlabel("reference cycle (ckr count)")
    axis.set_ylabel("DCO phase lead (TDC steps)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="best")
    axis.set_title(f"Settling run on transistors, loop bench, tt, schematic\n{label}", fontsize=8)
    return figure


def dco_figure(ends, sweep, where, label):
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
    fine.set_title("trk sweep, fresh starts", fontsize=9)
    figure.suptitle(f"DCO tuning, table runs of the model bench, tt, schematic\n{label}", fontsize=8)
    return figure


def read_jitter(path):
    """Welch densities of the model's jitter runs at the slow corner, with the DCO's noise levels."""
    finished(path.parent, "jitter_ps")
    try:
        data = json.loads(path.read_text())
        spectra = {name: np.asarray(values, dtype=float) for name, values in data["spectra"].items()}
        carrier, white, flicker = float(data["carrier_hz"]), float(data["white_s"]), float(data["flicker_h"])
        frequency = spectra.pop("frequency_hz")
        if any(values.shape != frequency.shape for values in spectra.values()) or not carrier > 0:
            raise ValueError("spectra of unequal length")
    except (OSError, KeyError, TypeError, ValueError) as error:
        sys.exit(f"plots: {path}: missing, garbled or incomplete ({error!r})")
    return frequency, spectra, carrier, white, flicker, data["jitter_ps"]


def phase_noise_figure(frequency, spectra, carrier, white, flicker, jitter_ps, label):
    """L(f) of the locked loop by source, and of the free-running DCO from the same noise levels:
    white period jitter gives f0^2 sigma^2 / (T f^2), flicker S_y = h / f gives f0^2 h / (2 f^3)."""
    # densities averaged in power over bins of a tenth of a decade, so that each line reads
    low, high = jitter.BAND
    edges = 10 ** np.arange(math.log10(low), math.log10(high) + 0.05, 0.1)
    index = np.digitize(frequency, edges)
    kept = [k for k in range(1, edges.size) if np.any(index == k)]
    f = np.array([np.mean(frequency[index == k]) for k in kept])
    spectra = {name: np.array([np.mean(values[index == k]) for k in kept]) for name, values in spectra.items()}
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100, layout="tight")
    lines = [("total_run", "locked, all sources", "k", 1.2),
             ("quantisation_run", "locked, TDC and TRK quantisation alone", "tab:blue", 0.8),
             ("dco_white_coherent", "locked, DCO white noise (coherent part)", "tab:orange", 0.8),
             ("dco_flicker_coherent", "locked, DCO flicker noise (coherent part)", "tab:green", 0.8)]
    for name, label, colour, width in lines:
        axis.semilogx(f, jitter.ssb_dbc(f, spectra[name], carrier), color=colour, linewidth=width,
                      label=label)
    free = carrier ** 2 * (white ** 2 * carrier / f ** 2 + flicker / (2 * f ** 3))
    axis.semilogx(f, 10 * np.log10(free), "--", color="tab:red", linewidth=0.8, label="DCO free-running")
    axis.set_xlabel("offset from the carrier (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(-160, -60)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title(f"Phase noise by source, FCW 12, ss_1v14_125c: {jitter_ps:.2f} ps rms, 10 kHz to 25 MHz\n"
                   f"model bench, DCO noise estimated on the schematic, {label}", fontsize=8)
    return figure


def transistor_figure(records, label):
    return loop_figure(records, [record.ckr for record in records], "reference cycle (ckr count)",
                       f"Step run on transistors, logic trace, loop bench, tt, schematic\n{label}", "o-")


def main():
    parser = argparse.ArgumentParser(description="Documentation plots from one signoff run")
    parser.add_argument("run", type=Path, help="the run's bench folder, e.g. build/signoff/adpll/spec")
    parser.add_argument("label", help="the run named in every title, e.g. 'CI pass of revision 1a2b3c4'")
    parser.add_argument("--only", nargs="+", metavar="NAME", help="make only these plots, e.g. phase_noise_ss.png")
    parser.add_argument("--out", default=ROOT / "doc" / "plots", type=Path, help="plot folder (doc/plots)")
    options = parser.parse_args()

    # a trace grows while its run goes on, so no input is read before the bench has printed the
    # figures of its run, and every input is read before any file is written
    run, label = options.run, options.label
    makers = {
        "dco_tuning.png": lambda: dco_figure(*read_dco(run / DCO_CSV), label),
        "lock_transient.png": lambda: phase_figure(*read_phase(run / LOOP / "settling"), label),
        "transistor_run.png": lambda: transistor_figure(read_run(run / LOOP / "step", "model_error_pct"), label),
        "phase_noise_ss.png": lambda: phase_noise_figure(*read_jitter(run / JITTER), label),
    }
    unknown = set(options.only or []) - set(makers)
    if unknown:
        sys.exit(f"plots: no plot named {', '.join(sorted(unknown))}")
    figures = {name: make() for name, make in makers.items() if not options.only or name in options.only}
    options.out.mkdir(parents=True, exist_ok=True)
    for name, figure in figures.items():
        figure.savefig(options.out / name)
        plt.close(figure)
        print(options.out / name)


if __name__ == "__main__":
    main()
