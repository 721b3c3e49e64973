import math
import numbers
from typing import NamedTuple

import numpy as np


class PhaseTrend(NamedTuple):
    times: np.ndarray
    delays: np.ndarray
    phases: np.ndarray
    final: float
    slope: float


def _edges(name, values, minimum):
    edges = np.asarray(values, dtype=float)
    if edges.ndim != 1:
        raise ValueError(f"{name}: expected a flat list of edge times, got shape {edges.shape}")
    if edges.size < minimum:
        raise ValueError(f"{name}: {edges.size} edges, at least {minimum} needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError(f"{name}: edge times contain NaN or infinity")
    if np.any(np.diff(edges) <= 0):
        raise ValueError(f"{name}: edge times are not strictly increasing")
    return edges


def _count(name, value, minimum):
    integral = isinstance(value, numbers.Real) and float(value).is_integer()
    if isinstance(value, bool) or not integral:
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value!r}")
    return int(value)


def _pair(ref, dco, fcw):
    # pair by index from the first reference edge, so a delay that drifts across a
    # dco period stays continuous instead of jumping to the neighbouring edge
    first = int(np.searchsorted(dco, ref[0], side="left"))
    index = first + fcw * np.arange(ref.size)
    if index[-1] >= dco.size:
        raise ValueError(f"dco edges run out: reference edge {ref.size - 1} of the span needs dco "
                         f"edge {index[-1]}, only {dco.size} given (wrong fcw or short run?)")
    return dco[index], dco[index] - ref


def _usable(ref, dco):
    return ref[ref <= dco[-1]]


def _ratio(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def reference_phase(ref_edges, dco_edges, fcw):
    """DCO phase at each reference edge less fcw cycles a reference cycle, in cycles, and the DCO's
    mean period over the edges in s. A DCO locked at fcw times the reference holds it constant, at
    any fractional fcw; where it leads, the value rises."""
    fcw = _ratio("fcw", fcw)
    ref = _edges("reference", ref_edges, 2)
    dco = _edges("dco", dco_edges, 2)
    phase = dco_phase_at(dco, ref)
    if not phase[-1] > phase[0]:
        raise ValueError("the dco does not advance between the reference edges")
    period = (ref[-1] - ref[0]) / (phase[-1] - phase[0])
    return phase - fcw * np.arange(ref.size), period


def lock_wander_ps(ref_edges, dco_edges, fcw, cycles=10):
    """Peak-to-peak delay in ps from each of the last reference edges to the DCO, read as the DCO's
    phase at the edge less fcw cycles a reference cycle; at a whole fcw this is the delay to every
    fcw-th dco edge."""
    fcw = _ratio("fcw", fcw)
    cycles = _count("cycles", cycles, 2)
    ref = _edges("reference", ref_edges, cycles)
    dco = _edges("dco", dco_edges, 2)

    ref = _usable(ref, dco)
    ref = ref[ref >= dco[0]]
    if ref.size < cycles:
        raise ValueError(f"only {ref.size} reference edges lie within the dco edges, {cycles} needed")
    excess, period = reference_phase(ref[-cycles:], dco, fcw)
    return float(np.ptp(excess)) * period * 1e12


def settled_from(errors, tolerance):
    """Index of the first value from which every later one lies within +-tolerance; len(errors)
    where the last does not."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("settling needs a flat list of finite values")
    if not tolerance > 0:
        raise ValueError("the tolerance must be positive")
    outside = np.flatnonzero(np.abs(errors) >= tolerance)
    return int(outside[-1] + 1) if outside.size else 0


def phase_error_trend(ref_edges, dco_edges, fcw, t_start=-math.inf, t_stop=math.inf):
    """Delays of every reference edge in [t_start, t_stop], also in dco periods, with their trend.

    phases are the delays over the mean dco period of the span, final is the last of them and
    slope is their least-squares change per reference cycle.
    """
    fcw = _count("fcw", fcw, 1)
    ref = _edges("reference", ref_edges, 3)
    dco = _edges("dco", dco_edges, 2)
    if not t_stop > t_start:
        raise ValueError(f"empty span: t_start {t_start} is not before t_stop {t_stop}")

    ref = _usable(ref, dco)
    ref = ref[(ref >= t_start) & (ref <= t_stop)]
    if ref.size < 3:
        raise ValueError(f"{ref.size} reference edges with dco edges after them in the span, "
                         "at least 3 needed")
    paired, delays = _pair(ref, dco, fcw)

    period = (paired[-1] - paired[0]) / (fcw * (ref.size - 1))
    phases = delays / period
    slope = np.polyfit(np.arange(ref.size), phases, 1)[0]
    return PhaseTrend(ref, delays, phases, float(phases[-1]), float(slope))


def ref_spur_dbc(dco_edges, f_ref, harmonics=2):
    """Phase-modulation sidebands of the dco at k * f_ref (k = 1 .. harmonics) in dBc."""
    harmonics = _count("harmonics", harmonics, 1)
    if not (isinstance(f_ref, numbers.Real) and math.isfinite(f_ref) and f_ref > 0):
        raise ValueError(f"f_ref must be a positive frequency, got {f_ref!r}")
    dco = _edges("dco", dco_edges, 4 * (2 * harmonics + 2))

    # whole reference cycles from the first edge: the edges of n cycles end one dco
    # period before the cycles do, and a quarter period is left for wander
    count = np.arange(dco.size, dtype=float)
    period = np.polyfit(count, dco, 1)[0]
    cycles = math.floor((dco[-1] - dco[0] + 1.25 * period) * f_ref)
    if cycles < 4:
        raise ValueError(f"dco edges span {cycles} reference cycles, at least 4 needed")
    if harmonics * f_ref >= 0.5 / period:
        raise ValueError(f"{harmonics} x f_ref is above half the dco edge rate of "
                         f"{1e-6 / period:.1f} MHz")
    keep = dco - dco[0] < cycles / f_ref - period / 2
    dco, count = dco[keep], count[keep]

    # fit the line together with the tones: over whole cycles a tone is not orthogonal to a ramp
    error = dco - np.polyval(np.polyfit(count, dco, 1), count)
    time = dco - dco[0]
    columns = [np.ones_like(time), count / count[-1]]
    for k in range(1, harmonics + 1):
        angle = 2 * math.pi * k * f_ref * time
        columns += [np.cos(angle), np.sin(angle)]
    solution = np.linalg.lstsq(np.column_stack(columns), error, rcond=None)[0]

    spurs = []
    for k in range(harmonics):
        amplitude = math.hypot(solution[2 + 2 * k], solution[3 + 2 * k])
        beta = 2 * math.pi * amplitude / period
        spurs.append(20 * math.log10(beta / 2) if beta > 0 else -math.inf)
    return tuple(spurs)


def average_power_mw(time, current, volts, t_start, t_stop):
    """Mean supply power in mW over [t_start, t_stop] on a non-uniform time grid.

    current is the branch current of the supply source as ngspice reports it, i(vdd), which
    flows from the + node through the source and so is negative while the source delivers.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if volts.ndim == 0:
        volts = np.full(time.shape, float(volts))
    if time.ndim != 1 or time.size < 2:
        raise ValueError(f"time: expected a flat array of 2 points or more, got {time.shape}")
    if current.shape != time.shape or volts.shape != time.shape:
        raise ValueError(f"time, current and volts differ in shape: "
                         f"{time.shape}, {current.shape}, {volts.shape}")
    if not all(np.all(np.isfinite(values)) for values in (time, current, volts)):
        raise ValueError("time, current or volts contain NaN or infinity")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not sorted")
    if not t_stop > t_start:
        raise ValueError(f"empty span: t_start {t_start} is not before t_stop {t_stop}")
    if t_start < time[0] or t_stop > time[-1]:
        raise ValueError(f"span {t_start} to {t_stop} s is outside the data, "
                         f"{time[0]} to {time[-1]} s")

    power = -volts * current
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate(([t_start], time[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, time, power)], power[inside],
                             [np.interp(t_stop, time, power)]))
    mean = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (t_stop - t_start)
    if mean < 0:
        raise ValueError(f"supply absorbs {-mean * 1e3:.4g} mW on average: pass i(vdd) as ngspice "
                         "reports it, negative while the source delivers")
    return float(mean) * 1e3


def mean_frequency(edges, t_start, t_stop):
    """Mean frequency of the edges inside [t_start, t_stop], from the first of them to the last."""
    edges = _edges("edges", edges, 3)
    if not t_stop > t_start:
        raise ValueError(f"empty span: t_start {t_start} is not before t_stop {t_stop}")
    inside = edges[(edges >= t_start) & (edges <= t_stop)]
    if inside.size < 3:
        raise ValueError(f"{inside.size} edges in {t_start} to {t_stop} s, at least 3 needed")
    return float((inside.size - 1) / (inside[-1] - inside[0]))


def held_mean(change_times, values, initial, t_start, t_stop):
    """Time average over [t_start, t_stop] of a code that holds INITIAL until the first change time
    and values[k] from change_times[k] on."""
    times = np.asarray(change_times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise ValueError(f"change times {times.shape} and values {values.shape} differ")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values)) and math.isfinite(initial)):
        raise ValueError("change times or values hold NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise ValueError("change times are not strictly increasing")
    if not t_stop > t_start:
        raise ValueError(f"empty span: t_start {t_start} is not before t_stop {t_stop}")

    inside = (times > t_start) & (times < t_stop)
    bounds = np.concatenate(([t_start], times[inside], [t_stop]))
    before = np.searchsorted(times, t_start, side="right") - 1
    levels = [values[before] if before >= 0 else initial] + list(values[inside])
    return float(np.sum(np.diff(bounds) * np.array(levels)) / (t_stop - t_start))


def code_gain(f_before, code_before, f_after, code_after, least_change=1.0):
    """Frequency change per code between two spans, refusing a code change below LEAST_CHANGE."""
    values = (f_before, code_before, f_after, code_after)
    if not all(isinstance(value, numbers.Real) and math.isfinite(value) for value in values):
        raise ValueError(f"frequencies and codes must be finite numbers, got {values!r}")
    change = code_after - code_before
    if abs(change) < least_change:
        raise ValueError(f"the code moved by {change:.3f}, less than {least_change} needed to judge its gain")
    return (f_after - f_before) / change


def dco_phase_at(dco_edges, times):
    """DCO phase in cycles at each time, counted from the first rising edge and linear between edges."""
    dco = _edges("dco", dco_edges, 2)
    times = np.asarray(times, dtype=float)
    if times.size == 0 or np.any(times < dco[0]) or np.any(times > dco[-1]):
        raise ValueError("a time lies outside the DCO's edges")
    index = np.clip(np.searchsorted(dco, times, side="right") - 1, 0, dco.size - 2)
    return index + (times - dco[index]) / (dco[index + 1] - dco[index])


def loop_phase_error(ref_edges, dco_edges, fcws, zero):
    """DCO phase against the reference at each edge, in s of the DCO's mean period over the zero
    edges, positive where the DCO leads. The reference gains fcws[k] DCO cycles from edge k to k + 1,
    and the mean over the zero edges (indices into ref_edges) is taken as zero."""
    ref = _edges("reference", ref_edges, 2)
    fcws = np.asarray(fcws, dtype=float)
    if fcws.shape != (ref.size - 1,):
        raise ValueError(f"{ref.size} reference edges need {ref.size - 1} FCW values, got {fcws.size}")
    if not np.all(np.isfinite(fcws)) or np.any(fcws <= 0):
        raise ValueError("an FCW value is not a positive number")
    zero = list(zero)
    if len(zero) < 2 or min(zero) < 0 or max(zero) >= ref.size:
        raise ValueError("the zero needs two reference edges or more within the span")
    phase = dco_phase_at(dco_edges, ref)
    error = phase - phase[0] - np.concatenate(([0.0], np.cumsum(fcws)))
    first, last = min(zero), max(zero)
    period = (ref[last] - ref[first]) / (phase[last] - phase[first])
    return (error - np.mean(error[zero])) * period


def peak_cycle(response, tolerance=0.0):
    """Index of a response's peak: the first value whose magnitude comes within tolerance of the
    largest, so that a flat top is placed where it begins rather than wherever noise puts its
    largest value."""
    response = np.asarray(response, dtype=float)
    if response.ndim != 1 or response.size == 0 or not np.all(np.isfinite(response)):
        raise ValueError("a response must be a nonempty row of finite values")
    if not (isinstance(tolerance, numbers.Real) and math.isfinite(tolerance) and tolerance >= 0):
        raise ValueError(f"the tolerance must be a finite number, not negative, got {tolerance!r}")
    magnitude = np.abs(response)
    return int(np.argmax(magnitude >= magnitude.max() - tolerance))


def worst_candidate(figures):
    """Index of the largest figure, the first where two are equal."""
    figures = np.asarray(figures, dtype=float)
    if figures.ndim != 1 or figures.size == 0 or not np.all(np.isfinite(figures)):
        raise ValueError("the candidates' figures must be a nonempty row of finite values")
    return int(np.argmax(figures))


def model_error_pct(transistor, model):
    """Largest difference of the model's deviation from the transistors', over the transistors' peak."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.size == 0 or transistor.shape != model.shape:
        raise ValueError("the two responses must have the same, nonzero length")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("a response holds a value that is not finite")
    peak = np.max(np.abs(transistor))
    if peak == 0:
        raise ValueError("the transistor response has no deviation to compare with")
    return float(np.max(np.abs(model - transistor)) / peak * 100)


def edge_delay(ref_edges, dco_edges):
    """Mean delay from the reference edges to the next DCO rising edge, its peak-to-peak spread and
    the DCO's mean period over the edges, in s. Delays are unwrapped about the first, so a DCO edge
    that wanders across a reference edge does not jump by a period."""
    ref = _edges("reference", ref_edges, 2)
    phase = dco_phase_at(dco_edges, ref)
    if not phase[-1] > phase[0]:
        raise ValueError("the dco does not advance between the reference edges")
    period = (ref[-1] - ref[0]) / (phase[-1] - phase[0])
    lag = np.ceil(phase) - phase
    lag -= np.round(lag - lag[0])
    return float(np.mean(lag) % 1.0 * period), float(np.ptp(lag) * period), float(period)


def tap_margin(delay, period, window, step):
    """Distance of a DCO edge, delay after the reference edge, from the nearest tap boundary of a
    line that freezes window after the reference edge and holds the newest rising edge, in s."""
    for name, value in (("period", period), ("window", window), ("step", step)):
        _ratio(name, value)
    if not (isinstance(delay, numbers.Real) and 0 <= delay < period):
        raise ValueError(f"the delay must lie within one period, got {delay!r}")
    remainder = (window - delay) % period % step
    return float(min(remainder, step - remainder))


def start_delays(target, probe, period, margin, spread):
    """Start delays of the model's DCO (s) that move its delay from probe (at no start delay) to
    target: one, or three spread apart where target lies within spread of a tap boundary."""
    for name, value in (("target", target), ("probe", probe), ("margin", margin), ("spread", spread)):
        if not (isinstance(value, numbers.Real) and math.isfinite(value) and value >= 0):
            raise ValueError(f"{name} must be a finite number, not negative, got {value!r}")
    period = _ratio("period", period)
    start = (target - probe) % period
    offsets = (-spread, 0.0, spread) if margin < spread else (0.0,)
    return [float((start + offset) % period) for offset in offsets]


def _delays(name, causes, effects, longest):
    """Delay from each effect to the latest cause before it, for every effect that has one."""
    causes, effects = np.sort(np.asarray(causes, dtype=float)), np.asarray(effects, dtype=float)
    if not (np.all(np.isfinite(causes)) and np.all(np.isfinite(effects))):
        raise ValueError(f"an edge time of the {name} delay is not finite")
    index = np.searchsorted(causes, effects, side="left") - 1
    delays = effects[index >= 0] - causes[index[index >= 0]]
    if delays.size == 0:
        raise ValueError(f"no edge to take the {name} delay from")
    if np.any(delays > longest):
        raise ValueError(f"the {name} delay reaches {delays.max() * 1e12:.0f} ps, beyond {longest * 1e12:.0f} ps")
    return float(np.mean(delays))


def block_delays(ref_in, ref_b, ckv, ckv8, smp, window):
    """Delays (s) of the transistor blocks in the loop, from rising edges:
    ref_in to ref_b (ref_buf), ckv to ckv8 (vpa_div8 and the ckv_d branch of dco_buf), and smp after
    the window, smp less ref_b less the window of the trim code (the TDC's settling)."""
    if not window > 0:
        raise ValueError("the window must be positive")
    ckv = np.asarray(ckv, dtype=float)
    if ckv.size < 3:
        raise ValueError("too few ckv edges for the ckv8 delay")
    period = float(np.median(np.diff(np.sort(ckv))))
    delays = {"ref_b_s": _delays("ref_b", ref_in, ref_b, 2e-9),
              "ckv8_s": _delays("ckv8", ckv, ckv8, 0.8 * period),
              "smp_settle_s": _delays("smp", ref_b, smp, 10e-9) - window}
    if delays["smp_settle_s"] <= 0:
        raise ValueError("smp rises before the window closes")
    return delays
