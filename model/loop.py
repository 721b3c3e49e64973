import bisect
import math

import numpy as np

F_REF = 50e6
TAPS = 30
WORD_VALID = 0.3e-9


class Dco:
    """Ring DCO as a phase in cycles, piecewise linear in time between code changes.

    phi(t) = phi0 + (t - t0) / T within a segment, where T is the table's period for the codes
    in use, divided by the frequency scale and by 1 + drift(t). A rising edge of ckv lies at every
    whole phase and a falling edge at every half. With period jitter, cycle k lasts T + delta_k,
    delta_k white and seeded, so an edge is late by the sum of the delta before it. A PeriodNoise
    given as noise adds its white and flicker deviations to delta_k.
    """

    def __init__(self, table, frequency_scale=1.0, acq_gain=1.0, trk_gain=1.0, drift=None,
                 jitter=0.0, seed=1, noise=None, start_delay=0.0):
        if start_delay < 0:
            raise ValueError("the start delay cannot be negative")
        self.table = table
        self.start_delay = start_delay
        self.frequency_scale = frequency_scale
        self.acq_gain = acq_gain
        self.trk_gain = trk_gain
        self.drift = drift
        self.jitter = jitter
        self.noise = noise
        self._noisy = bool(jitter) or bool(noise)
        self.codes = (16, 16, 32)
        self.running = False
        self.starts = [-math.inf]
        self.phases = [0.5]
        self.periods = [math.inf]
        self._rng = np.random.default_rng(seed)
        self._delta = np.zeros(0)
        self._delay = np.zeros(1)

    # period from the table

    def period_at(self, t, codes=None):
        pvt, acq, trk = codes or self.codes
        period = self.table.period(pvt, acq, trk, self.acq_gain, self.trk_gain) / self.frequency_scale
        if self.drift is not None:
            period /= 1 + self.drift(t)
        return period

    # accumulated jitter J(phi), the delay of phase phi caused by the delta of earlier cycles

    def _grow(self, cycles):
        if cycles < self._delta.size:
            return
        extra = max(cycles + 1 - self._delta.size, 65536)
        fresh = self._rng.normal(0.0, self.jitter, extra)
        if self.noise:
            fresh += self.noise.draw(extra)
        self._delta = np.concatenate((self._delta, fresh))
        self._delay = np.concatenate(([0.0], np.cumsum(self._delta)))

    def lag(self, phase):
        """Delay (s) of the edge at phase caused by the period noise of the cycles before it."""
        return self._lag(phase)

    def _lag(self, phase):
        if not self._noisy:
            return 0.0
        cycle = math.floor(phase)
        self._grow(cycle)
        return self._delay[cycle] + (phase - cycle) * self._delta[cycle]

    # segments

    def _segment(self, t):
        return bisect.bisect_right(self.starts, t) - 1

    def _append(self, t, phase, period):
        if t <= self.starts[-1]:
            self.starts.pop()
            self.phases.pop()
            self.periods.pop()
        self.starts.append(t)
        self.phases.append(phase)
        self.periods.append(period)

    def phase(self, t):
        i = self._segment(t)
        t0, phi0, period = self.starts[i], self.phases[i], self.periods[i]
        if period == math.inf:
            return phi0
        phase = phi0 + (t - t0) / period
        if self._noisy:
            lag0 = self._lag(phi0)
            for _ in range(3):
                phase = phi0 + (t - t0 - self._lag(phase) + lag0) / period
        return phase

    def time_of(self, phase):
        """Time at which the present segment reaches phase, inf while stopped."""
        t0, phi0, period = self.starts[-1], self.phases[-1], self.periods[-1]
        if period == math.inf:
            return math.inf
        return t0 + (phase - phi0) * period + self._lag(phase) - self._lag(phi0)

    def level(self, t):
        phase = self.phase(t)
        return 1 if phase - math.floor(phase) < 0.5 else 0

    # control

    def set_codes(self, t, codes):
        self.codes = tuple(codes)
        self.retime(t)

    def retime(self, t):
        if not self.running:
            return
        period = self.period_at(t)
        if t < self.starts[-1]:
            self.periods[-1] = period
        elif period != self.periods[-1]:
            self._append(t, self.phase(t), period)

    def enable(self, t):
        """The ring starts low and rises about one period after en, and start_delay later."""
        if self.running:
            return
        self.running = True
        period = self.period_at(t)
        self._append(t + self.start_delay + period / 2, math.floor(self.phase(t)) + 0.5, period)

    def disable(self, t):
        """The ring stops low; a high half is cut short."""
        if not self.running:
            return
        self.running = False
        if t < self.starts[-1]:
            self.starts.pop()
            self.phases.pop()
            self.periods.pop()
            return
        phase = self.phase(t)
        if phase - math.floor(phase) < 0.5:
            phase = math.floor(phase) + 0.5
        self._append(t, phase, math.inf)

    # truth

    def rising_edges(self, start, stop):
        """Times of the rising edges of ckv in [start, stop)."""
        edges = []
        first = self._segment(start)
        for i in range(first, len(self.starts)):
            t0, phi0, period = self.starts[i], self.phases[i], self.periods[i]
            if t0 >= stop:
                break
            if period == math.inf:
                continue
            end = min(stop, self.starts[i + 1] if i + 1 < len(self.starts) else math.inf)
            low, high = self.phase(max(start, t0)), self.phase(end)
            for k in range(math.ceil(low), math.ceil(high)):
                edges.append(t0 + (k - phi0) * period + self._lag(k) - self._lag(phi0))
        times = np.array(edges)
        return times[(times >= start) & (times < stop)]

    def frequency(self, start, stop):
        """Mean frequency over [start, stop] from the phase advance."""
        return (self.phase(stop) - self.phase(start)) / (stop - start)


class Reference:
    """ref_b, rising every period from first, with an optional stop and phase modulation.

    modulation(t) is the delay in s of the edge due at t. Edges due in [stop, resume) are missing,
    so a returning reference keeps its original grid.
    """

    def __init__(self, period=1 / F_REF, first=20e-9, stop=None, resume=None, modulation=None):
        if (stop is None) != (resume is None) or (stop is not None and resume <= stop):
            raise ValueError("a reference stop needs a stop time and a later return time")
        self.period = period
        self.first = first
        self.stop = stop
        self.resume = resume
        self.modulation = modulation

    def due(self, n):
        return self.first + n * self.period

    def running(self, n):
        return self.stop is None or not self.stop <= self.due(n) < self.resume

    def rise(self, n):
        due = self.due(n)
        return due + (self.modulation(due) if self.modulation else 0.0)

    def next_index(self, n):
        while not self.running(n):
            n += 1
        return n


class Tdc:
    """Gated delay line: at the freeze, tap k holds ckv of (k + 1) steps earlier.

    tdc_q[k] is the tap level inverted on even taps, the convention of rtl/tdc_decode.sv. The window
    replica follows the line, so a step scale scales the window too, and smp follows the freeze by
    the delay measured at the bench's own trim code.
    """

    def __init__(self, table, step_scale=1.0):
        self.table = table
        self.step_scale = step_scale

    def step(self, cs, va):
        return self.table.step(cs, va) * self.step_scale

    def window(self, cs, va):
        return self.table.window(cs, va) * self.step_scale

    def smp(self, cs, va):
        return self.table.smp_delay + self.window(cs, va) - self.table.window(*self.table.chosen_trim)

    def word(self, dco, freeze, cs, va):
        step = self.step(cs, va)
        word = 0
        for k in range(TAPS):
            if dco.level(freeze - (k + 1) * step) ^ (k % 2 == 0):
                word |= 1 << k
        return word


def phase_error(records, fcw, settle=32):
    """Phase error in s at each reference edge: the DCO phase against n * FCW plus a constant.

    records are (n, t, phase) of successive reference edges. The constant is the mean over the last
    `settle` edges, and a cycle of the DCO counts as 1 / (FCW * f_ref).
    """
    if len(records) < settle:
        raise ValueError(f"{len(records)} reference edges, at least {settle} needed")
    n = np.array([r[0] for r in records], dtype=float)
    phase = np.array([r[2] for r in records], dtype=float)
    if not np.all(np.isfinite(phase)):
        raise ValueError("a DCO phase is missing")
    error = phase - n * fcw
    error -= np.mean(error[-settle:])
    return error / (fcw * F_REF)


def lock_time(records, fcw, step, start, settle=32):
    """Time from start to the first reference edge after which every edge stays within one TDC step,
    None when the last edges are not within it."""
    records = [r for r in records if r[1] >= start]
    error = np.abs(phase_error(records, fcw, settle))
    outside = np.nonzero(error >= step)[0]
    if outside.size == 0:
        return records[0][1] - start
    last = outside[-1]
    if last == len(records) - 1:
        return None
    return records[last + 1][1] - start
