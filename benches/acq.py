"""ACQ bench: every ACQ code at trk 32, stepped up and down while the ring runs, in the band whose
middle code runs nearest 600 MHz."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import dco_codes  # noqa: E402
import spicerun  # noqa: E402

MIDDLE = dco.MIDDLE
WORKERS = 2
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


def main():
    folder = spicerun.workdir()
    pvt, measured, _ = find_band(folder / "band")
    largest, least = acq_steps(dco.stepped_sweeps(folder, pvt, banks=("acq",), workers=WORKERS)["acq"])
    dco.print_figures({"band_pvt": pvt, "f_middle_mhz": measured[pvt], "acq_step_mhz": largest,
                       "acq_step_min_mhz": least})


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"acq bench failed: {error}", file=sys.stderr)
        sys.exit(1)
