import json
from pathlib import Path

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")


class CornerTable:
    """DCO and TDC tables of one corner, as written by make_cases.py."""

    def __init__(self, data):
        try:
            self.corner = data["corner"]
            dco, tdc = data["dco"], data["tdc"]
            self.bands = [(low * 1e6, high * 1e6) for low, high in dco["band_mhz"]]
            self.acq_share = [float(x) for x in dco["acq_share"]]
            self.trk_share = [float(x) for x in dco["trk_share"]]
            self.trim = {(c["cs"], c["va"]): (c["step_ps"] * 1e-12, c["window_ns"] * 1e-9) for c in tdc["codes"]}
            self.chosen_trim = (tdc["trim_cs"], tdc["trim_va"])
            self.smp_delay = tdc["smp_delay_ns"] * 1e-9
        except (KeyError, TypeError) as error:
            raise ValueError(f"corner table lacks {error}") from None
        if len(self.bands) != 32 or len(self.acq_share) != 32 or len(self.trk_share) != 64 or len(self.trim) != 16:
            raise ValueError("corner table has the wrong number of codes")
        if any(not high > low > 0 for low, high in self.bands):
            raise ValueError("corner table holds a band that does not rise")

    @classmethod
    def load(cls, corner):
        path = Path(corner) if str(corner).endswith(".json") else CASES / f"corner_{corner}.json"
        return cls(json.loads(path.read_text()))

    def period(self, pvt, acq, trk, acq_gain=1.0, trk_gain=1.0):
        """DCO period in s; the gains scale each bank's step about its mid code."""
        low, high = self.bands[pvt]
        slow, fast = 1 / low, 1 / high
        share = (self.acq_share[16] + acq_gain * (self.acq_share[acq] - self.acq_share[16])
                 + self.trk_share[32] + trk_gain * (self.trk_share[trk] - self.trk_share[32]))
        return slow - (slow - fast) * share

    def frequency(self, pvt, acq, trk):
        return 1 / self.period(pvt, acq, trk)

    def step(self, cs, va):
        return self.trim[(cs, va)][0]

    def window(self, cs, va):
        return self.trim[(cs, va)][1]
