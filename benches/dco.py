import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edges  # noqa: E402
import spicerun  # noqa: E402

WIDTHS = (("pvt", 5), ("acq", 5), ("trk", 6))
TARGET_MHZ = 600.0
WORKERS = 2
LEVELS = ("spice/dco.sp",)

# nominal 1/f sensitivities at tt (1/MHz per LSB), only used to size each transient
NOMINAL_TOP = 1.0 / 1120.0
NOMINAL_SLOPE = {"pvt": 7.9e-5, "acq": 3.4e-6, "trk": 4.2e-7}

ACQ_CODES = tuple(range(32))
TRK_CODES = tuple(range(64))


# measurement

def frequency(rises, skip, periods):
    """Mean frequency over `periods` whole periods after the first `skip` rising edges."""
    rises = np.asarray(rises, dtype=float)
    if skip < 0 or periods < 1:
        raise ValueError("skip must be >= 0 and periods >= 1")
    if rises.size < skip + periods + 1:
        raise ValueError(f"{rises.size} rising edges, {skip + periods + 1} needed")
    first, last = rises[skip], rises[skip + periods]
    return periods / (last - first)


def duty(rises, falls, skip, periods):
    """Mean share of each period that the signal spends high, over the same periods."""
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if rises.size < skip + periods + 1:
        raise ValueError("too few rising edges for the duty cycle")
    start, stop = rises[skip], rises[skip + periods]
    high = falls[(falls > start) & (falls <= stop)]
    if high.size != periods:
        raise ValueError(f"{high.size} falling edges in {periods} periods")
    edges = rises[skip:skip + periods + 1]
    return float(np.mean((high - edges[:-1]) / np.diff(edges)))


def mean_between(time, value, start, stop):
    """Time average of a sampled waveform from start to stop, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("averaging window lies outside the waveform")
    inner = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inner], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))


def band_overlap(bands):
    """Least overlap of each band with the next, in % of the lower band's own span.

    The bisection over PVT needs bands that rise, so a band whose ends do not both lie above
    those of the band below counts as -100 %, however far the two spans cross."""
    if len(bands) < 2:
        raise ValueError("overlap needs at least two bands")
    worst = None
    for (low, high), (next_low, next_high) in zip(bands, bands[1:]):
        span = high - low
        if not span > 0:
            raise ValueError(f"band {low}..{high} has no positive span")
        if next_low > low and next_high > high:
            share = 100.0 * (min(high, next_high) - max(low, next_low)) / span
        else:
            share = -100.0
        worst = share if worst is None else min(worst, share)
    return worst


def largest_step(freqs):
    """Largest and smallest rise between codes one apart, from a {code: frequency} map."""
    pairs = [(code, code + 1) for code in sorted(freqs) if code + 1 in freqs]
    if not pairs:
        raise ValueError("no pair of codes one apart")
    steps = [freqs[b] - freqs[a] for a, b in pairs]
    return max(steps), min(steps)


def step_spread(freqs):
    """Largest departure of a step from the mean step, in mean steps, over a {code: frequency}
    map that holds every code from its lowest to its highest."""
    codes = sorted(freqs)
    if len(codes) < 3:
        raise ValueError("a step spread needs at least three codes")
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"codes {codes[0]} to {codes[-1]} are not all present")
    values = np.array([freqs[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError("a frequency is not finite")
    steps = np.diff(values)
    mean = steps.mean()
    if not mean > 0:
        raise ValueError("the mean step does not rise")
    return float(np.max(np.abs(steps - mean)) / mean)


def bank_capacitance(netlist, prefix):
    """Drawn capacitance (pF) of the cap_cmim instances whose names start with prefix,
    at the nominal 1.5 fF/um2 and 0.04 fF/um of edge."""
    total = 0.0
    for line in netlist.lower().splitlines():
        words = line.split()
        if not words or not words[0].startswith(prefix) or "cap_cmim" not in words:
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        width, length = float(values["w"]) * 1e6, float(values["l"]) * 1e6
        total += float(values.get("m", 1)) * (1.5 * width * length + 0.04 * 2 * (width + length))
    if total == 0:
        raise ValueError(f"no cap_cmim named {prefix}* in the netlist")
    return total * 1e-3


# simulation

def code_levels(codes):
    """(source, node, high) for every bit of a (pvt, acq, trk) code set."""
    levels = []
    for (bank, width), value in zip(WIDTHS, codes):
        if not 0 <= value < 2 ** width:
            raise ValueError(f"{bank} code {value} out of range")
        for bit in range(width):
            levels.append((f"v{bank}{bit}", f"{bank}{bit}", bool((value >> bit) & 1)))
    return levels


def code_ports():
    return " ".join(f"{bank}{bit}" for bank, width in WIDTHS for bit in reversed(range(width)))


def estimate_mhz(codes, model=(NOMINAL_TOP, 1.0)):
    top, scale = model
    inverse = top
    for (bank, width), value in zip(WIDTHS, codes):
        inverse += scale * NOMINAL_SLOPE[bank] * (2 ** width - 1 - value)
    return 1.0 / inverse


def batch_deck(points):
    """One deck that runs a transient per point; points are (codes, tstop, maxstep, file, stop).

    stop is (rises, first, period, check), all in time points but rises. The transient pauses at
    point first and jumps ahead by the last tap period (period until two tap edges are in) for each
    tap edge still missing, and then in steps of check points, until ckv and the tap have each risen
    rises times.
    """
    first = points[0][0]
    vdd = spicerun.supply()
    body = [
        "vdco vdd_dco 0 {vdd}",
        "vdd vdd 0 {vdd}",
        "ven en_src 0 pulse(0 {vdd} 50p 50p 50p 1 2)",
        "ren en_src en 100",
        *(f"{source} {node} 0 {'{vdd}' if high else 0}"
          for source, node, high in code_levels(first)),
        f"xdco en {code_ports()} ckv ckv_d vdd_dco 0 dco",
        "xload_ckv ckv_y ckv vdd 0 sg13g2_inv_2",
        "xload_ckv_d ckv_d_y ckv_d vdd 0 sg13g2_inv_2",
        ".option method=trap",
        ".control",
        "set wr_singlescale",
    ]
    for codes, tstop, maxstep, name, stop in points:
        body += [f"alter {source} dc = {vdd if high else 0}"
                 for source, _, high in code_levels(codes)]
        body += stop_lines(stop, tstop, maxstep, vdd)
        body.append(f"wrdata {name} v(ckv) i(vdco) v(xdco.p) v(xdco.n)")
        body.append("destroy all")
    body += ["quit", ".endc", f".include {spicerun.STDCELLS}"]
    return "\n".join(body)


def stop_lines(stop, tstop, maxstep, vdd):
    """Control lines of a transient that ends once ckv and the tap have each risen enough times.

    A stop at a time would add a breakpoint there, so the stops count time points. tstop stays as
    it is without them, and so every time step is that of the whole run. A pause costs about as
    much as two time points.
    """
    rises, first, period, check = stop
    if not (isinstance(rises, int) and isinstance(first, int) and isinstance(check, int)):
        raise ValueError("rises, first and check must be whole numbers")
    if rises < 1 or first < 1 or check < 1 or not period > 0:
        raise ValueError(f"bad stop {stop}")
    count = [
        "let span = length(time) - 1",
        "let index = vector(span)",
        f"let high = v(ckv) ge {vdd / 2}",
        "let ckv_rises = mean(pos(high[1,span] - high[0,span-1])) * span + 0.5",
        "let high = (v(xdco.p) - v(xdco.n)) ge 0",
        "let rising = pos(high[1,span] - high[0,span-1])",
        "let tap_rises = mean(rising) * span + 0.5",
        "let tap_last = vecmax(rising * index)",
        "let tap_prev = vecmax(rising * index * (index lt tap_last))",
    ]
    return [
        f"stop after {first}",
        f"tran {maxstep:.4g} {tstop:.4g} 0 {maxstep:.4g}",
        *count,
        f"while (ckv_rises lt {rises} or tap_rises lt {rises}) and vecmax(time) lt {tstop:.4g}",
        "delete all",
        f"let period = {period}",
        "if tap_rises gt 2",
        "let period = tap_last - tap_prev",
        "end",
        # a point short a period, because the period is read to a whole point
        f"let jump = floor(tap_last + ({rises} + 0.5 - tap_rises) * (period - 1))",
        f"let next = length(time) + {check}",
        "if jump gt next",
        "let next = jump",
        "end",
        "stop after $&next",
        "resume",
        *count,
        "end",
        "delete all",
    ]


def simulate(points, folder, tag, levels=LEVELS):
    """Run the points in one ngspice process; return (time, ckv, supply current, p, n) for each."""
    text = spicerun.deck(f"dco {tag}", batch_deck(points), includes=levels)
    spicerun.run(tag, text, folder)
    waves = []
    for point in points:
        path = Path(folder) / point[3]
        if not path.exists():
            raise spicerun.SimulationError(f"{path} was not written")
        data = np.loadtxt(path, ndmin=2)
        if data.shape[1] != 5:
            raise spicerun.SimulationError(f"{path}: {data.shape[1]} columns, expected 5")
        waves.append(tuple(data[:, column] for column in range(5)))
    return waves


def measure(codes_list, folder, tag, skip, periods, model=(NOMINAL_TOP, 1.0), margin=1.15,
            workers=WORKERS, levels=LEVELS):
    """Frequency (MHz), duty and supply power (mW) of each code set, from rising edges of ckv.

    Each transient is sized from the 1/f model, long enough for a ring `margin` times slower
    and with at least 50 steps a period for one `margin` times faster, and it ends at the last
    edge that the measurement uses.
    """
    vdd = spicerun.supply()
    jobs = []
    for index, codes in enumerate(codes_list):
        period = 1e-6 / estimate_mhz(codes, model)
        tstop = 100e-12 + (skip + periods + 1.6) * period * margin
        maxstep = period / 50 / margin
        # end at the last edge used, with 50 points a period for a ring `margin` times faster
        stop = (skip + periods + 1, 50 * (skip + periods + 1), 50, 2)
        jobs.append((codes, tstop, maxstep, f"{tag}_{index}.dat", stop))
    # every process gets its own folder, because spicerun rewrites .spiceinit on each run
    chunks = [jobs[i::workers] for i in range(workers) if jobs[i::workers]]
    with ThreadPoolExecutor(max_workers=len(chunks)) as pool:
        futures = [pool.submit(simulate, chunk, Path(folder) / f"{tag}{i}", f"{tag}{i}", levels)
                   for i, chunk in enumerate(chunks)]
        waves = {}
        for chunk, future in zip(chunks, futures):
            for job, wave in zip(chunk, future.result()):
                waves[job[3]] = wave
    out = []
    for codes, _, _, name, _ in jobs:
        time, ckv, current, tap_p, tap_n = waves[name]
        rises = edges.crossings(time, ckv, vdd / 2, "rise")
        falls = edges.crossings(time, ckv, vdd / 2, "fall")
        tap = edges.crossings(time, tap_p - tap_n, 0.0, "rise")
        try:
            freq = frequency(rises, skip, periods) / 1e6
            freq_tap = frequency(tap, skip, periods) / 1e6
        except ValueError as error:
            raise spicerun.SimulationError(f"codes {codes}: {error}") from error
        high = duty(rises, falls, skip, periods)
        power = -vdd * mean_between(time, current, rises[skip], rises[skip + periods]) * 1e3
        out.append({"run": tag, "pvt": codes[0], "acq": codes[1], "trk": codes[2], "f_mhz": freq,
                    "f_tap_mhz": freq_tap, "duty_pct": 100 * high, "power_mw": power})
    return out


def calibrate(folder, levels=LEVELS):
    """Fit the 1/f estimate to the two extreme codes, so later runs are sized right."""
    low, high = measure([(0, 0, 0), (31, 31, 63)], folder, "cal", skip=2, periods=1, margin=1.6,
                        workers=2, levels=levels)
    span = sum(NOMINAL_SLOPE[bank] * (2 ** width - 1) for bank, width in WIDTHS)
    top = 1.0 / high["f_mhz"]
    return low, high, (top, (1.0 / low["f_mhz"] - top) / span)


def band_ends(folder, model, workers=WORKERS, levels=LEVELS):
    """Runs at acq and trk all 0 and all 1 for every pvt, and the (bottom, top) of each band.

    ckv edges are two or three time steps long, so a ckv crossing carries up to a few ps of
    interpolation noise at the bottom of the range. Overlaps and steps are differences of near
    frequencies, so the bands come from the slower differential tap of the same runs.
    """
    ends = [(pvt, 0, 0) for pvt in range(32)] + [(pvt, 31, 63) for pvt in range(32)]
    runs = measure(ends, folder, "band", skip=1, periods=2, model=model, workers=workers,
                   levels=levels)
    bottom = {r["pvt"]: r["f_tap_mhz"] for r in runs if r["acq"] == 0}
    ceiling = {r["pvt"]: r["f_tap_mhz"] for r in runs if r["acq"] == 31}
    return runs, [(bottom[p], ceiling[p]) for p in range(32)]


def sweep_band(bands):
    """Band for the ACQ and TRK sweeps: the one holding 600 MHz nearest its centre.

    A corner whose range misses 600 MHz takes the steps in the nearest band instead, and
    f_nominal_mhz shows where they were measured."""
    return min(range(len(bands)), key=lambda p: (max(bands[p][0] - TARGET_MHZ, TARGET_MHZ - bands[p][1], 0),
                                                 abs((bands[p][0] + bands[p][1]) / 2 - TARGET_MHZ)))


def table_points(folder, workers=WORKERS):
    """Calibration, band-end, ACQ and TRK runs of the corner, as the rows of dco_points.csv."""
    low, high, model = calibrate(folder)
    band_runs, bands = band_ends(folder, model, workers=workers)
    pvt = sweep_band(bands)

    # every code of both banks
    # Over two periods the tap's timing noise is about 1 % of an ACQ step. TRK takes three, which
    # keeps it near 0.05 of a step rms, because the spread is the worst of 63 steps.
    acq_runs = measure([(pvt, code, 32) for code in ACQ_CODES], folder, "acq", skip=1, periods=2, model=model,
                       workers=workers)
    trk_runs = measure([(pvt, 16, code) for code in TRK_CODES], folder, "trk", skip=1, periods=3, model=model,
                       workers=workers)
    return {"points": [low, high] + band_runs + acq_runs + trk_runs, "bands": bands, "pvt": pvt,
            "acq": acq_runs, "trk": trk_runs}


def main():
    folder = spicerun.workdir()
    runs = table_points(folder)
    points, bands, pvt = runs["points"], runs["bands"], runs["pvt"]
    bottom = {code: band[0] for code, band in enumerate(bands)}
    overlap = band_overlap(bands)

    acq_max, acq_min = largest_step({r["acq"]: r["f_tap_mhz"] for r in runs["acq"]})
    trk_freqs = {r["trk"]: r["f_tap_mhz"] for r in runs["trk"]}
    trk_max, trk_min = largest_step(trk_freqs)
    trk_spread = step_spread(trk_freqs)
    trk_range = trk_freqs[63] - trk_freqs[0]
    nominal = [r for r in runs["trk"] if r["trk"] == 32][0]

    # ring capacitance from the drawn PVT bank and its frequency ratio, 1/f taken linear in C
    drawn = bank_capacitance(Path(spicerun.signoff_env("SIGNOFF_NETLIST")).read_text(), "xcpvt")
    ring_cap = drawn / (1.0 / bottom[0] - 1.0 / bottom[31]) / nominal["f_tap_mhz"]

    with open(folder / "dco_points.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(points[0]))
        writer.writeheader()
        writer.writerows(points)

    figures = {
        "fmin_mhz": min(r["f_mhz"] for r in points),
        "fmax_mhz": max(r["f_mhz"] for r in points),
        "band_overlap_pct": overlap,
        "band_pvt": pvt,
        "acq_step_mhz": acq_max,
        "acq_step_min_mhz": acq_min,
        "trk_step_khz": trk_max * 1e3,
        "trk_step_min_khz": trk_min * 1e3,
        "trk_step_spread_lsb": trk_spread,
        "trk_range_acq_steps": trk_range / acq_max,
        "ring_cap_pf": ring_cap,
        "f_nominal_mhz": nominal["f_mhz"],
        "power_mw": nominal["power_mw"],
        "duty_pct": nominal["duty_pct"],
    }
    print_figures(figures)


def print_figures(figures):
    """Each figure as 'name = value', stopping at the first that is not finite."""
    for name, value in figures.items():
        if not np.isfinite(value):
            raise spicerun.SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, ValueError, OSError) as error:
        print(f"dco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
