import math

import numpy as np

from model.jitter import BAND
from model.loop import F_REF

ALPHA_CODES = range(1, 16)
RHO_SHIFTS = range(6, 15)
LAMBDA_CODES = range(4)


class Filt:
    """One FILT setting: alpha_T = a / 32, rho_T = 2^-r, lambda = (l + 1) / 4."""

    def __init__(self, a, r, l):
        if a not in ALPHA_CODES or r not in RHO_SHIFTS or l not in LAMBDA_CODES:
            raise ValueError(f"no FILT setting a = {a}, r = {r}, l = {l}")
        self.a, self.r, self.l = a, r, l

    @classmethod
    def from_word(cls, word):
        if not 0 <= word < 1 << 10:
            raise ValueError(f"FILT word {word:#x} has bits above 9")
        return cls(word & 15, (word >> 4) & 15, word >> 8)

    @property
    def word(self):
        return self.l << 8 | self.r << 4 | self.a

    @property
    def alpha(self):
        return self.a / 32

    @property
    def rho(self):
        return 2.0 ** -self.r

    @property
    def lam(self):
        return (self.l + 1) / 4

    def __eq__(self, other):
        return isinstance(other, Filt) and self.word == other.word

    def __hash__(self):
        return self.word

    def __repr__(self):
        return f"Filt({self.a}, {self.r}, {self.l})"


NOMINAL = Filt(3, 10, 2)
SETTINGS = tuple(Filt(a, r, l) for l in LAMBDA_CODES for r in RHO_SHIFTS for a in ALPHA_CODES)


class Loop:
    """Linear model of the tracking loop as the logic closes it, one sample a reference cycle.

    Phases are in DCO periods. The phase error of window n reaches the four IIR stages at the next
    ckr edge, and the trk code that it moves is registered `latency` edges after its window (2 with
    the pipeline cut, 1 before). A code acts on the DCO from `update` (a fraction of the reference
    period after the reference edge) and the TDC freezes at `sample`, so a new code runs for
    1 - (update - sample) of the first interval between samples. gain is regT * K_TRK / f_ref, 1 when
    regT matches the bank.
    """

    def __init__(self, filt=NOMINAL, gain=1.0, latency=2, sample=0.0, update=0.0):
        if latency not in (1, 2):
            raise ValueError("the trk code is registered one or two edges after its window")
        if not 0 <= sample <= update < sample + 1:
            raise ValueError("the code must change after the freeze and within one reference period of it")
        if not gain > 0:
            raise ValueError("the loop gain must be positive")
        self.filt = filt
        self.gain = gain
        self.latency = latency
        self.sample = sample
        self.update = update
        self.late = update - sample

    def _z(self, frequency):
        """z^-1 at frequency; a complex frequency leaves the unit circle."""
        return np.exp(-2j * np.pi * np.asarray(frequency, dtype=complex) / F_REF)

    def dco(self, frequency):
        """Sampled DCO phase for a code held from its ckr edge on, per unit of code (periods a cycle)."""
        zi = self._z(frequency)
        return zi * ((1 - self.late) + self.late * zi) / (1 - zi)

    def controller(self, frequency):
        zi = self._z(frequency)
        f = self.filt
        smoothing = (f.lam / (1 - (1 - f.lam) * zi)) ** 4
        return zi ** self.latency * (f.alpha + f.rho / (1 - zi)) * smoothing

    def open_loop(self, frequency):
        return self.gain * self.controller(frequency) * self.dco(frequency)

    def transfer(self, frequency, read=None):
        """Reference phase to DCO phase; read is where in the cycle the DCO phase is taken (fraction
        of the reference period after the edge), at the freeze unless given."""
        gain = self.open_loop(frequency)
        closed = gain / (1 + gain)
        if read is None:
            return closed
        if not read < self.update:
            raise ValueError("the DCO phase must be read before the code changes")
        zi = self._z(frequency)
        shift = read - self.sample
        return closed * ((1 - self.late + shift) + (self.late - shift) * zi) / ((1 - self.late) + self.late * zi)

    def error_transfer(self, frequency):
        """DCO phase noise to the output, the loop's high pass."""
        return 1 / (1 + self.open_loop(frequency))

    def code_transfer(self, frequency):
        """A trk code error in periods a cycle (code times K_TRK / f_ref) to the output phase."""
        return self.dco(frequency) / (1 + self.open_loop(frequency))

    def run(self, cycles, ramp=0.0):
        """Phase error of each window for a reference that gains `ramp` periods a cycle on the DCO
        from window 0 on (an FCW step, or the DCO's frequency error at its preset), loop at rest."""
        f = self.filt
        return ramp * ramp_errors(f.alpha, f.rho, f.lam, self.gain, self.late, self.latency, cycles)[:, 0]


def ramp_errors(alpha, rho, lam, gain, late, latency, cycles):
    """Phase errors (cycles by loops) of loops at rest for a reference ramp of one period a cycle,
    every argument but latency and cycles broadcast over the loops, as Loop describes them."""
    alpha, rho, lam, gain, late = (np.atleast_1d(np.asarray(x, dtype=float))
                                   for x in np.broadcast_arrays(alpha, rho, lam, gain, late))
    stages = np.zeros((4, alpha.size))
    held = np.zeros(alpha.size)
    integral = np.zeros(alpha.size)
    previous = np.zeros(alpha.size)
    latest = np.zeros(alpha.size)
    dco = np.zeros(alpha.size)
    error = np.zeros((cycles, alpha.size))
    for n in range(cycles):
        error[n] = n - dco

        # ckr edge n + 1
        target = error[n]
        for k in range(4):
            stages[k] += lam * (target - stages[k])
            target = stages[k]
        drive = held if latency == 2 else stages[3]
        held = stages[3].copy()
        integral += rho * drive
        code = integral + alpha * drive

        dco += gain * (late * previous + (1 - late) * latest)
        previous, latest = latest, code
    return error


def bandwidth(loop, read=None, low=10e3, high=20e6, points=4000):
    """-3 dB bandwidth of |H| against its value at low, on a log grid."""
    frequency = np.geomspace(low, high, points)
    level = 20 * np.log10(np.abs(loop.transfer(frequency, read)) / abs(loop.transfer(low, read)))
    below = np.nonzero(level < -10 * math.log10(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"no -3 dB crossing from {low:g} to {high:g} Hz")
    k = below[0]
    share = (level[k - 1] + 10 * math.log10(2)) / (level[k - 1] - level[k])
    return float(np.exp(np.log(frequency[k - 1]) + share * np.log(frequency[k] / frequency[k - 1])))


def peaking(loop, read=None, low=10e3, high=20e6, points=4000):
    """Largest |H| in dB against its value at low."""
    frequency = np.geomspace(low, high, points)
    magnitude = np.abs(loop.transfer(frequency, read))
    return float(20 * np.log10(magnitude.max() / magnitude[0]))


# one-sided shapes of the sources over the band; white sources are flat to f_ref / 2

def _integral(frequency, density):
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency)))


def noise_rms(loop, source, band=BAND, points=2000):
    """rms at the output over band of a unit source, up to a constant of the source: 'tdc' (white at
    the phase error), 'trk' (white at the code), 'white' (DCO white period jitter, phase as 1/f^2)
    or 'flicker' (phase as 1/f^3)."""
    frequency = np.geomspace(*band, points)
    if source == "tdc":
        gain = np.abs(loop.transfer(frequency)) ** 2
    elif source == "trk":
        gain = np.abs(loop.code_transfer(frequency)) ** 2
    elif source == "white":
        gain = np.abs(loop.error_transfer(frequency)) ** 2 / frequency ** 2
    elif source == "flicker":
        gain = np.abs(loop.error_transfer(frequency)) ** 2 / frequency ** 3
    else:
        raise ValueError(f"no noise source {source!r}")
    return math.sqrt(_integral(frequency, gain))


class Jitter:
    """Jitter of a loop scaled from a measured one, each term with its own noise transfer.

    parts holds the measured terms in s: quantisation (TDC and TRK steps together, split between
    them as the white-noise model of the reference loop splits it, from the TDC step tdc_step and
    the TRK step trk_step, in periods a cycle), white and flicker (the DCO's).
    """

    def __init__(self, reference, parts, tdc_step, trk_step, period):
        missing = {"quantisation", "white", "flicker"} - set(parts)
        if missing:
            raise ValueError(f"jitter terms missing: {', '.join(sorted(missing))}")
        if not (tdc_step > 0 and trk_step > 0 and period > 0):
            raise ValueError("steps and period must be positive")
        self.parts = dict(parts)
        self.tdc_step = tdc_step
        self.trk_step = trk_step * period
        self.reference = {source: noise_rms(reference, source) for source in ("white", "flicker")}
        self.quantisation = self._quantisation(reference)

    def _quantisation(self, loop):
        return math.hypot(self.tdc_step * noise_rms(loop, "tdc"), self.trk_step * noise_rms(loop, "trk"))

    def terms(self, loop):
        scaled = {"quantisation": self.parts["quantisation"] * self._quantisation(loop) / self.quantisation}
        for source in ("white", "flicker"):
            scaled[source] = self.parts[source] * noise_rms(loop, source) / self.reference[source]
        return scaled

    def total(self, loop):
        return math.sqrt(sum(value ** 2 for value in self.terms(loop).values()))


def settled(error, limit):
    """First cycle from which |error| stays below limit, len(error) if it never does."""
    outside = np.nonzero(np.abs(error) >= limit)[0]
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def lol_free(error, least=25, most=256, threshold=4.0, release=None, slack=0.0, run=4):
    """True when a blank after an FCW step leaves no loss of lock. The blank ends at the first cycle
    from least on with |error| below release (the threshold unless given), or at most, and loss of
    lock then needs run cycles in a row above the threshold. A reading may lie slack from the
    error, so the blank can end once the error is below release + slack, and a cycle counts once
    it is above threshold - slack. error may hold one response a row."""
    release = threshold if release is None else release
    error = np.abs(np.asarray(error, dtype=float))
    single = error.ndim == 1
    error = np.atleast_2d(error)
    cycles = error.shape[1]
    if cycles < most + run:
        raise ValueError(f"{cycles} cycles, at least {most + run} needed")
    index = np.arange(cycles)
    ending = (error < release + slack) & (index >= least) & (index < most)
    end = np.where(ending.any(axis=1), np.argmax(ending, axis=1), most)
    above = (error > threshold - slack) & (index[None, :] >= end[:, None])
    runs = above.copy()
    for shift in range(1, run):
        runs[:, :cycles - shift] &= above[:, shift:]
        runs[:, cycles - shift:] = False
    free = ~runs.any(axis=1)
    return bool(free[0]) if single else free


def count_swing(error, window=8):
    """Largest change of the error over window cycles, which the TRK count check sees."""
    error = np.asarray(error, dtype=float)
    if error.size <= window:
        raise ValueError(f"{error.size} cycles, more than {window} needed")
    return float(np.max(np.abs(error[window:] - error[:-window])))


def cycle_timing(table, trim=None, period=1 / 600e6):
    """(sample, update) of a corner table: the freeze at the window's end, and the code change an
    apply delay after ckr, which lies 1 to 2 DCO periods after smp, 1.5 taken."""
    from model.analog import APPLY_DELAY

    trim = trim or table.chosen_trim
    update = table.smp_delay + 1.5 * period + APPLY_DELAY
    return table.window(*trim) * F_REF, update * F_REF
