import math

import numpy as np
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer

from model.analog import Analog
from model.jitter import BAND, coherent_density, coherent_rms, jitter, phase_error, welch_density
from model.loop import F_REF
from model.noise import PeriodNoise

FCW = 12.0
USABLE = 400e-6
LOCK_LIMIT = 10e-6
# the integral path of the tracking loop settles within a few microseconds of the lock output
SETTLE = 20e-6
RESET_CYCLES = 4


class JitterCaseError(RuntimeError):
    pass


async def locked_edges(dut, table, noise=None, span=USABLE, seed=1):
    """Reset the logic, lock at FCW 12 and return the true rising edges of ckv over span after lock."""
    dut.rst_n.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    analog = Analog(dut, table, noise=noise, seed=seed).start()
    for _ in range(RESET_CYCLES):
        await FallingEdge(dut.ref_b)
    dut.rst_n.value = 1
    release = analog.time()

    await First(RisingEdge(dut.lock), Timer(round(LOCK_LIMIT * 1e12), "ps"))
    if str(dut.lock.value) != "1":
        analog.stop()
        raise JitterCaseError(f"no lock within {LOCK_LIMIT * 1e6:.0f} us of reset release")
    locked = analog.time()
    start = locked + SETTLE
    await Timer(round((start + span - analog.time()) * 1e12), "ps")
    analog.stop()

    falls = [t for t, value in analog.lock_changes if t > locked and value != 1]
    if falls:
        raise JitterCaseError(f"lock fell {(falls[0] - locked) * 1e6:.2f} us after it was asserted")
    dco = analog.dco
    edges = dco.rising_edges(start, start + span)
    first = math.ceil(dco.phase(start))
    if round(dco.phase(edges[-1])) - first != edges.size - 1:
        raise JitterCaseError("the DCO stopped or skipped an edge in the usable span")
    lags = np.array([dco.lag(first + n) for n in range(edges.size)])
    return edges, lags, locked - release


async def jitter_case(dut, table, white, flicker, period=None, seed=1, span=USABLE):
    """rms jitter of the DCO over BAND at FCW 12, locked, and the share of each source.

    white is the DCO period jitter (s rms a period) and flicker the h of S_y(f) = h / f. Four runs
    are made: DCO noise off (the loop's own TDC and TRK quantisation, deterministic), white only,
    flicker only and both. A DCO share is the part of its run's phase error that is coherent with
    the DCO's own noise, because the noise dithers the quantisation and the runs do not add in power.
    """
    ideal = 1 / (FCW * F_REF)
    period = ideal if period is None else period
    runs = {
        "quantisation": None,
        "dco_white": PeriodNoise(white=white, period=period, seed=seed),
        "dco_flicker": PeriodNoise(flicker=flicker, period=period, seed=seed),
        "total": PeriodNoise(white=white, flicker=flicker, period=period, seed=seed),
    }
    runs_ps, coherent_ps, lock_us = {}, {}, {}
    # Welch densities (s^2/Hz) for the phase-noise plot: each run whole, and the DCO's coherent part
    spectra = {}
    for name, noise in runs.items():
        edges, lags, lock_time = await locked_edges(dut, table, noise, span, seed)
        runs_ps[name] = jitter(edges, ideal, BAND) * 1e12
        lock_us[name] = lock_time * 1e6
        error = phase_error(edges, ideal)
        spectra["frequency_hz"], spectra[f"{name}_run"] = welch_density(error, 1 / ideal)
        if noise is not None:
            coherent_ps[name] = coherent_rms(error, lags, 1 / ideal, BAND) * 1e12
            spectra[f"{name}_coherent"] = coherent_density(error, lags, 1 / ideal)[1]
    return {
        "jitter_ps": runs_ps["total"],
        "quantisation_ps": runs_ps["quantisation"],
        "dco_white_ps": coherent_ps["dco_white"],
        "dco_flicker_ps": coherent_ps["dco_flicker"],
        "dco_in_total_ps": coherent_ps["total"],
        "rest_in_total_ps": math.sqrt(max(runs_ps["total"] ** 2 - coherent_ps["total"] ** 2, 0.0)),
        "white_run_ps": runs_ps["dco_white"],
        "flicker_run_ps": runs_ps["dco_flicker"],
        "lock_us": max(lock_us.values()),
        "carrier_hz": 1 / ideal,
        "white_s": white,
        "flicker_h": flicker,
        "spectra": {name: [float(value) for value in values] for name, values in spectra.items()},
    }
