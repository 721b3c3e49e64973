import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import spicerun  # noqa: E402

TRK_LIST = (0, 16, 32, 48, 63)


class Search:
    """Runs single code sets in `folder` and counts them against `max_runs`."""

    def __init__(self, folder, max_runs, workers):
        self.folder = Path(folder)
        self.max_runs = max_runs
        self.workers = workers
        self.runs = 0
        self.seen = {}
        self.model = None

    def measure(self, codes_list):
        fresh = [codes for codes in dict.fromkeys(codes_list) if codes not in self.seen]
        if self.runs + len(fresh) > self.max_runs:
            raise spicerun.SimulationError(f"code search needs more than {self.max_runs} runs")
        if fresh:
            # until the model is fitted, size the runs for a ring 1.6 times off either way
            sizing = {"margin": 1.6} if self.model is None else {"model": self.model}
            for result in dco.measure(fresh, self.folder, f"codes{self.runs}_", skip=2, periods=5,
                                      workers=self.workers, maxstep=dco.LOOP_STEP, **sizing):
                self.seen[(result["pvt"], result["acq"], result["trk"])] = result["f_tap_mhz"]
            self.runs += len(fresh)
        return [self.seen[codes] for codes in codes_list]

    def fit(self, codes_a, codes_b):
        """Scale the nominal 1/f model through two measured code sets."""
        load_a, load_b = (1.0 / dco.estimate_mhz(c, (0.0, 1.0)) for c in (codes_a, codes_b))
        f_a, f_b = self.seen[codes_a], self.seen[codes_b]
        scale = (1.0 / f_a - 1.0 / f_b) / (load_a - load_b)
        self.model = (1.0 / f_a - scale * load_a, scale)


def inverse_slope(code_a, f_a, code_b, f_b):
    """Change of 1/f (1/MHz) per LSB between two codes of one bank."""
    if code_a == code_b:
        raise ValueError("slope needs two different codes")
    return (1.0 / f_b - 1.0 / f_a) / (code_b - code_a)


def solve_code(code, f_mhz, slope, target_mhz, top):
    """Nearest code of a bank, from a known point and its 1/f slope, clamped to 0..top."""
    if slope >= 0:
        raise ValueError("frequency must rise with the code")
    wanted = code + (1.0 / target_mhz - 1.0 / f_mhz) / slope
    return int(min(max(round(wanted), 0), top))


def find_codes(target_mhz=596.875, folder=None, max_runs=12, workers=2):
    """Return pvt, acq, trk near the target with trk close to 32, the measured frequency (MHz),
    the TRK gain (kHz per LSB, from trk 16, 32 and 48) and the frequencies at TRK_LIST.

    Frequencies come from the differential ring tap, the same oscillator as ckv with less
    interpolation noise.
    """
    search = Search(folder or spicerun.workdir(), max_runs, workers)

    # pvt from two points at mid acq and trk
    low, high = search.measure([(12, 16, 32), (24, 16, 32)])
    search.fit((12, 16, 32), (24, 16, 32))
    pvt_slope = inverse_slope(12, low, 24, high)
    pvt = solve_code(24, high, pvt_slope, target_mhz, 31)
    (at_pvt,) = search.measure([(pvt, 16, 32)])

    # acq from the nominal ratio of the bank weights, then from the measured acq slope
    acq_slope = pvt_slope * dco.NOMINAL_SLOPE["acq"] / dco.NOMINAL_SLOPE["pvt"]
    acq = solve_code(16, at_pvt, acq_slope, target_mhz, 31)
    if acq in (0, 31):
        step = 1 if acq == 31 else -1
        pvt = min(max(pvt + step, 0), 31)
        (at_pvt,) = search.measure([(pvt, 16, 32)])
        acq = solve_code(16, at_pvt, acq_slope, target_mhz, 31)
    (at_acq,) = search.measure([(pvt, acq, 32)])
    if acq != 16:
        acq_slope = inverse_slope(16, at_pvt, acq, at_acq)
        acq = solve_code(acq, at_acq, acq_slope, target_mhz, 31)

    # trk table and gain at the chosen pvt and acq, trk 32 included
    table = dict(zip(TRK_LIST, search.measure([(pvt, acq, code) for code in TRK_LIST])))
    trk = int(min(max(round(32 + (target_mhz - table[32]) / trk_gain(table)), 0), 63))

    # The fresh starts read the ring while it is still speeding up, so the code found and the table are
    # taken again on a running ring: settled at the code for LEAD, then stepped through the table's codes.
    changes, tstop = dco.sweep_changes("trk", (trk, *TRK_LIST), (pvt, acq, trk))
    ends = [time for time, _ in changes[1:]] + [tstop]
    readings = dco.run_stepped(search.folder, "codes_running", changes,
                               [(end - dco.READ_WINDOW, end) for end in ends], tstop)
    f_mhz = readings[0]["f_tap_mhz"]
    table = {code: reading["f_tap_mhz"] for code, reading in zip(TRK_LIST, readings[1:])}

    return {"pvt": pvt, "acq": acq, "trk": trk, "f_mhz": float(f_mhz),
            "trk_gain_khz": trk_gain(table) * 1e3, "runs": search.runs,
            "trk_table_mhz": {code: float(value) for code, value in table.items()}}


def trk_gain(table):
    """TRK gain (MHz a code) fitted at trk 16, 32 and 48 of a {trk: MHz} table."""
    codes = np.array([16, 32, 48])
    gain_mhz = float(np.polyfit(codes, [table[c] for c in codes], 1)[0])
    if gain_mhz <= 0:
        raise spicerun.SimulationError("trk does not raise the frequency")
    return gain_mhz


if __name__ == "__main__":
    try:
        result = find_codes()
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"dco code search failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name in ("pvt", "acq", "trk", "f_mhz", "trk_gain_khz", "runs"):
        print(f"{name} = {result[name]:.6g}")
    for code, value in result["trk_table_mhz"].items():
        print(f"f_trk{code}_mhz = {value:.6g}")
