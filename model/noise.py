import math

import numpy as np

# first-order sources two a decade from 100 Hz to 316 MHz, so the 1/f level holds to within
# 0.3 dB from 10 kHz to 25 MHz
LOWEST_CORNER = 100.0
HIGHEST_CORNER = 10 ** 8.5
PER_DECADE = 2
BLOCK = 64


class PeriodNoise:
    """Seeded DCO period noise: white period jitter plus flicker of the fractional frequency.

    Cycle k lasts T + delta_k with delta_k = white * w_k + period * y_k, w_k unit normal and y the sum
    of first-order low-pass sources with corners spread evenly in log frequency. Each source has the
    variance h * ln(r), r the corner ratio, so the sum has S_y(f) = h / f (one-sided) between the
    corners.
    """

    def __init__(self, white=0.0, flicker=0.0, period=1 / 600e6, seed=1):
        if white < 0 or flicker < 0 or not period > 0:
            raise ValueError("noise levels must be non-negative and the period positive")
        self.white = white
        self.flicker = flicker
        self.period = period
        self._rng = np.random.default_rng(seed)
        count = int(round(PER_DECADE * math.log10(HIGHEST_CORNER / LOWEST_CORNER))) + 1
        self.corners = LOWEST_CORNER * 10 ** (np.arange(count) / PER_DECADE)
        ratio = 10 ** (1 / PER_DECADE)
        self._pole = np.exp(-2 * math.pi * self.corners * period)
        self._gain = math.sqrt(flicker * math.log(ratio)) * np.sqrt(1 - self._pole ** 2)
        # start each source in its stationary state, so there is no warm-up
        self._state = self._rng.normal(0.0, 1.0, count) * math.sqrt(flicker * math.log(ratio))

        # y[n] = pole * y[n - 1] + drive[n], run a block at a time as a matrix product
        lags = np.arange(BLOCK)[:, None] - np.arange(BLOCK)[None, :]
        self._kernel = np.where(lags[:, :, None] >= 0, self._pole ** np.maximum(lags, 0)[:, :, None], 0.0)
        self._powers = self._pole[None, :] ** np.arange(1, BLOCK + 1)[:, None]

    def __bool__(self):
        return self.white > 0 or self.flicker > 0

    def draw(self, cycles):
        """Period deviations (s) of the next cycles."""
        deltas = self._rng.normal(0.0, self.white, cycles) if self.white else np.zeros(cycles)
        if self.flicker:
            deltas += self.period * self._flicker(cycles)
        return deltas

    def _flicker(self, cycles):
        drive = self._rng.normal(0.0, 1.0, (cycles, self.corners.size)) * self._gain
        out = np.empty(cycles)
        state = self._state
        for start in range(0, cycles, BLOCK):
            piece = drive[start:start + BLOCK]
            size = piece.shape[0]
            filtered = np.einsum("nmk,mk->nk", self._kernel[:size, :size], piece) + self._powers[:size] * state
            out[start:start + size] = filtered.sum(axis=1)
            state = filtered[-1]
        self._state = state
        return out
