import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import spicerun  # noqa: E402

WORKERS = 1

# The taps are loaded by the dco level itself, whole dco_buf and tap wires included, so a change
# to either reaches this bench with no copy to keep in step. A copy of the input pair alone would
# also miss the Miller load of its drains, which the buffer's latch swings.
LEVELS = ("build/cells/dco_buf.spice", "spice/dco.sp")


def band_range(bands):
    """Lowest band bottom and highest band top, from (bottom, top) pairs in MHz."""
    if not bands:
        raise ValueError("no bands")
    values = np.asarray(bands, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2:
        raise ValueError("every band needs a bottom and a top")
    if not np.all(np.isfinite(values)):
        raise ValueError("a band end is not a number")
    if np.any(values[:, 1] <= values[:, 0]):
        raise ValueError("a band top is not above its bottom")
    return float(values[:, 0].min()), float(values[:, 1].max())


def main():
    folder = spicerun.workdir()
    for path in LEVELS:
        if not (spicerun.ROOT / path).exists():
            raise spicerun.SimulationError(f"{path} is missing, and it loads the ring taps")

    _, _, model = dco.calibrate(folder, levels=LEVELS)
    _, bands = dco.band_ends(folder, model, workers=WORKERS, levels=LEVELS)
    low, high = band_range(bands)
    figures = {"fmin_mhz": low, "fmax_mhz": high, "band_overlap_pct": dco.band_overlap(bands)}

    for name, value in figures.items():
        if not np.isfinite(value):
            raise spicerun.SimulationError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
