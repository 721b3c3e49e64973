"""ACQ bench: every ACQ code at trk 32, stepped up and down while the ring runs, in the band whose
middle code runs nearest 600 MHz."""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import dco_codes  # noqa: E402
import spicerun  # noqa: E402

MIDDLE = dco.MIDDLE
# one ngspice process, as in the dco bench
WORKERS = 1
# two points to place the band, three about it, and a neighbour more where the nearest is at an end
SEARCH_RUNS = 6


def nearest_band(measured, target_mhz):
    """pvt whose middle code runs nearest the target, from {pvt: MHz}; the lower pvt on a tie."""
    if not measured:
        raise ValueError("no band measured")
    if not all(np.isfinite(value) for value in measured.values()):
        raise ValueError("a band's frequency is not a number")
    return min(sorted(measured), key=lambda pvt: abs(measured[pvt] - target_mhz))


def find_band(folder, target_mhz=dco.TARGET_MHZ, workers=WORKERS):
    """pvt of the band for the sweep, the middle frequencies measured, and the sizing model."""
    search = dco_codes.Search(folder, SEARCH_RUNS, workers)
    low, high = (12, *MIDDLE), (24, *MIDDLE)
    f_low, f_high = search.measure([low, high])
    search.fit(low, high)
    guess = dco_codes.solve_code(24, f_high, dco_codes.inverse_slope(12, f_low, 24, f_high), target_mhz, 31)
    candidates = sorted({min(max(guess + shift, 0), 31) for shift in (-1, 0, 1)})
    measured = dict(zip(candidates, search.measure([(pvt, *MIDDLE) for pvt in candidates])))
    pvt = nearest_band(measured, target_mhz)
    # a nearest band at the edge of the three looks one further
    if pvt in (candidates[0], candidates[-1]) and 0 < pvt < 31:
        further = pvt - 1 if pvt == candidates[0] else pvt + 1
        (measured[further],) = search.measure([(further, *MIDDLE)])
        pvt = nearest_band(measured, target_mhz)
    return pvt, measured, search.model


def acq_steps(sweeps):
    """Largest and least ACQ step (MHz) over the stepped sweeps, each a list of rows."""
    steps = dco.sweep_steps([{row["acq"]: row["f_tap_mhz"] for row in sweep} for sweep in sweeps], spread=False)
    return steps["largest"], steps["least"]


def trk_step_mhz(low, high):
    """Mean TRK step (MHz) from fresh starts at trk 0 and 63, whose start-up offsets nearly cancel."""
    if low["trk"] != 0 or high["trk"] != 63:
        raise ValueError("the TRK step needs fresh starts at trk 0 and 63")
    step = (high["f_tap_mhz"] - low["f_tap_mhz"]) / 63
    if not step > 0:
        raise ValueError("trk does not raise the frequency")
    return step


def main():
    folder = spicerun.workdir()
    pvt, measured, model = find_band(folder / "band")
    fixed = (pvt, *MIDDLE)

    # ACQ codes stepped while the ring runs, and the TRK step that their departure from fresh starts
    # is counted in
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        ends = pool.submit(dco.measure, [(pvt, MIDDLE[0], 0), (pvt, MIDDLE[0], 63)], folder, "trk_ends", skip=1,
                           periods=3, model=model, workers=1, maxstep=dco.LOOP_STEP)
        sweeps, running, fresh = dco.bank_comparison("acq", 5, fixed, folder, pool)
        step = trk_step_mhz(*ends.result())
    largest, least = acq_steps(sweeps)
    worst, code, _ = dco.running_fresh({"acq": running}, {"acq": fresh}, step)
    dco.print_figures({"band_pvt": pvt, "f_middle_mhz": measured[pvt], "acq_step_mhz": largest,
                       "acq_step_min_mhz": least, "trk_step_khz": step * 1e3, "running_fresh_trk_steps": worst,
                       "running_fresh_code": code})


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"acq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
