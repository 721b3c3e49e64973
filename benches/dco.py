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
# one ngspice process: CI runs the bench under nice beside the six processes of the transistor loop,
# and every process more that shares the cores then costs CPU time of its own and of theirs
WORKERS = 1
LEVELS = ("spice/dco.sp",)

# nominal 1/f sensitivities at tt (1/MHz per LSB), only used to size each transient
NOMINAL_TOP = 1.0 / 1120.0
NOMINAL_SLOPE = {"pvt": 7.9e-5, "acq": 3.4e-6, "trk": 4.2e-7}

ACQ_CODES = tuple(range(32))
TRK_CODES = tuple(range(64))
MIDDLE = (16, 32)

# the transistor loop deck's time step, 50 points a 600 MHz period
LOOP_STEP = 1 / (TARGET_MHZ * 1e6 * 50)

# codes stepped while the ring runs, each held one reference cycle as the loop holds it
HOLD = 20e-9
CODE_EDGE = 50e-12
READ_PERIODS = 3
# The last three whole periods before a change are read. They span about 5 ns at 600 MHz, and the
# window they are looked for in is 7.5 ns long, so that three whole periods fit down to 533 MHz.
READ_WINDOW = 7.5e-9

# A ring started from the operating point runs up to 5 TRK steps slow at first, and the plates of off PVT
# units take over 100 ns at ss_1v14_125c to come within a tenth of a step of their level. Every stepped
# run therefore holds its first code LEAD before it steps, and that first reading serves as a settled
# fresh start of its code.
LEAD = 200e-9

# a PVT move is read from where the sequencer's count window starts summing, about 38 ns after it; the
# carry's lower side runs near 330 MHz at ss_1v14_125c, so its settled reading looks for three periods
# in 20 ns
PVT_HOLD = 80e-9
PVT_READ_AFTER = 38e-9
PVT_WINDOW = 20e-9
PVT_CARRY = (15, 16)

# Running codes are held to settled fresh starts at both ends of a bank, from the leads of the sweeps
# that start there, and at both sides of its top carry, where the most units switch, from two runs that
# each settle on one side and cross the carry and back. A settled fresh start costs ten held codes, so no
# other code gets one.
TOP_CARRY = {"trk": 32, "acq": 16}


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


def held_frequency(rises, start, stop, periods=READ_PERIODS, last=True):
    """Mean frequency over `periods` whole periods whose rising edges lie from start to stop, the last
    such periods in the window or, with last False, the first; also the first and last edge used."""
    rises = np.asarray(rises, dtype=float)
    if periods < 1 or not stop > start:
        raise ValueError(f"bad window {start} to {stop} or period count {periods}")
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < periods + 1:
        raise ValueError(f"{max(inside.size - 1, 0)} whole periods from {start * 1e9:.3f} to "
                         f"{stop * 1e9:.3f} ns, {periods} needed")
    chosen = inside[-periods - 1:] if last else inside[:periods + 1]
    return periods / (chosen[-1] - chosen[0]), chosen[0], chosen[-1]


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


def mean_step(freqs):
    """Mean rise a code over a {code: frequency} map, from its lowest code to its highest."""
    low, high = min(freqs), max(freqs)
    if high == low:
        raise ValueError("a mean step needs two codes")
    return (freqs[high] - freqs[low]) / (high - low)


def sweep_steps(sweeps, spread=True):
    """Largest and least step, worst step spread and mean step over the sweeps of one bank (up and
    down), each a {code: frequency} map."""
    if not sweeps:
        raise ValueError("no sweep")
    steps = [largest_step(sweep) for sweep in sweeps]
    return {"largest": max(step[0] for step in steps),
            "least": min(step[1] for step in steps),
            "spread": max(step_spread(sweep) for sweep in sweeps) if spread else None,
            "mean": float(np.mean([mean_step(sweep) for sweep in sweeps]))}


def running_fresh(stepped, fresh, step):
    """Largest |stepped - fresh| over every code with a fresh start, in units of step, with its code
    and bank.

    stepped maps a bank name to its readings of codes reached while the ring runs, each a {code: MHz}
    map that need not hold every code, and fresh maps it to its fresh starts, {code: MHz}. Every fresh
    start must be compared at least once."""
    if not step > 0:
        raise ValueError(f"step {step} is not positive")
    worst = None
    for bank in sorted(fresh):
        if not fresh[bank]:
            raise ValueError(f"no fresh start in bank {bank}")
        for code, value in sorted(fresh[bank].items()):
            readings = [sweep[code] for sweep in stepped[bank] if code in sweep]
            if not readings:
                raise ValueError(f"{bank} code {code} has a fresh start but no stepped reading")
            for reading in readings:
                offset = abs(reading - value) / step
                if not np.isfinite(offset):
                    raise ValueError(f"{bank} code {code} is not a number")
                if worst is None or offset > worst[0]:
                    worst = (float(offset), code, bank)
    if worst is None:
        raise ValueError("no fresh start")
    return worst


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


def surroundings(settled=False):
    """Supplies, enable and loads of the DCO in every deck, the code sources excepted.

    vdd_dco enters through the package's 0.5 ohm with 100 pF of MIM, as in the loop, so the ring runs
    at the supply that the package leaves. A deck that reads the ring settled also has the package's
    1 nH, which raised the ring at ff_1v26_m40c by 0.33 MHz, 3.4 TRK steps. The fresh starts leave it
    out, because it rings for nanoseconds after the start and they read the ring within a few ns."""
    package = ["lpkg_dco pad_dco bond_dco 1n", "rpkg_dco bond_dco vdd_dco 0.5"] if settled else \
        ["rpkg_dco pad_dco vdd_dco 0.5"]
    return [
        "vdco pad_dco 0 {vdd}",
        *package,
        "xdecap_dco vdd_dco 0 cap_cmim w=25.8u l=25.8u m=100",
        "vdd vdd 0 {vdd}",
        "ven en_src 0 pulse(0 {vdd} 50p 50p 50p 1 2)",
        "ren en_src en 100",
        f"xdco en {code_ports()} ckv ckv_d vdd_dco 0 dco",
        "xload_ckv ckv_y ckv vdd 0 sg13g2_inv_2",
        "xload_ckv_d ckv_d_y ckv_d vdd 0 sg13g2_inv_2",
        ".option method=trap",
    ]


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
        *surroundings(),
        *(f"{source} {node} 0 {'{vdd}' if high else 0}"
          for source, node, high in code_levels(first)),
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
        f"tran {maxstep:.5g} {tstop:.4g} 0 {maxstep:.5g}",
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
            workers=WORKERS, levels=LEVELS, maxstep=None):
    """Frequency (MHz), duty and supply power (mW) of each code set, from rising edges of ckv.

    Each transient is sized from the 1/f model, long enough for a ring `margin` times slower
    and, unless maxstep is given, with at least 50 steps a period for one `margin` times faster.
    It ends at the last edge that the measurement uses.
    """
    vdd = spicerun.supply()
    jobs = []
    for index, codes in enumerate(codes_list):
        period = 1e-6 / estimate_mhz(codes, model)
        tstop = 100e-12 + (skip + periods + 1.6) * period * margin
        step = period / 50 / margin if maxstep is None else maxstep
        # end at the last edge used, with 50 points a period for a ring `margin` times faster
        stop = (skip + periods + 1, 50 * (skip + periods + 1), 50, 2)
        jobs.append((codes, tstop, step, f"{tag}_{index}.dat", stop))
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


def code_sources(changes):
    """PWL source and 100 ohm for every code bit, from (time, codes) changes that start at time 0."""
    vdd = spicerun.supply()
    if not changes or changes[0][0] != 0:
        raise ValueError("the first code must start at time 0")
    times = [time for time, _ in changes]
    if any(later - earlier <= CODE_EDGE for earlier, later in zip(times, times[1:])):
        raise ValueError("codes must change in time order, each held longer than an edge")
    lines = []
    levels = [code_levels(codes) for _, codes in changes]
    for bit, (source, node, high) in enumerate(levels[0]):
        points = [f"0 {vdd if high else 0}"]
        for time, level, previous in zip(times[1:], levels[1:], levels):
            if level[bit][2] != previous[bit][2]:
                points += [f"{time:.6g} {vdd if previous[bit][2] else 0}",
                           f"{time + CODE_EDGE:.6g} {vdd if level[bit][2] else 0}"]
        lines += [f"{source} {node}_src 0 pwl({' '.join(points)})", f"r{source[1:]} {node}_src {node} 100"]
    return lines


def stepped_deck(changes, tstop, windows, name):
    """One transient from the operating point whose codes step at the given (time, codes) changes
    while the ring runs, to a fixed stop, with the (start, stop) windows written to name."""
    body = [*surroundings(settled=True), *code_sources(changes), ".control", *window_lines(tstop, windows, name),
            "quit", ".endc", f".include {spicerun.STDCELLS}"]
    return "\n".join(body)


def window_lines(tstop, windows, name):
    """Control lines of a transient at the loop deck's step that ends at tstop and writes only the
    windows, one after the other, each with a time point beyond either end."""
    bounds = [time for window in windows for time in window]
    if not windows or any(later <= earlier for earlier, later in zip(bounds, bounds[1:])):
        raise ValueError("windows must follow one another, none overlapping")
    if bounds[0] <= 0 or bounds[-1] > tstop:
        raise ValueError("windows must lie within the run")
    return [
        "set wr_singlescale",
        "set appendwrite",
        "save v(ckv) i(vdco) v(xdco.p) v(xdco.n)",
        f"tran {LOOP_STEP:.5g} {tstop:.6g} 0 {LOOP_STEP:.5g}",

        # slices of the run, copied into a plot of their own to give them their own scale
        "set run = $curplot",
        "setplot new",
        # an if condition does not expand {$run}, so the length goes into a vector first
        "let span = length({$run}.time)",
        # a vector of one value is a scalar that cannot be indexed, so each gets a spare value at its end
        f"compose starts values {' '.join(f'{start:.6g}' for start, _ in windows)} 0",
        f"compose stops values {' '.join(f'{stop:.6g}' for _, stop in windows)} 0",
        "let k = 0",
        f"while k lt {len(windows)}",
        "let first = floor(mean({$run}.time lt starts[k]) * span + 0.5) - 1",
        "let last = floor(mean({$run}.time le stops[k]) * span + 0.5)",
        "if last ge span",
        "let last = span - 1",
        "end",
        "let window = {$run}.time[first,last]",
        "let ckv = {$run}.v(ckv)[first,last]",
        "let current = {$run}.i(vdco)[first,last]",
        "let tap_p = {$run}.v(xdco.p)[first,last]",
        "let tap_n = {$run}.v(xdco.n)[first,last]",
        "setscale window",
        f"wrdata {name} ckv current tap_p tap_n",
        "let k = k + 1",
        "end",
    ]


def read_windows(path, windows):
    """(time, ckv, supply current, p, n) of each window from a stepped run's file, split half way
    between one window and the next."""
    path = Path(path)
    if not path.exists():
        raise spicerun.SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 5:
        raise spicerun.SimulationError(f"{path}: {data.shape[1]} columns, expected 5")
    bounds = [-np.inf] + [(stop + start) / 2 for (_, stop), (start, _) in zip(windows, windows[1:])] + [np.inf]
    parts = []
    for low, high in zip(bounds, bounds[1:]):
        rows = data[(data[:, 0] > low) & (data[:, 0] < high)]
        parts.append(tuple(rows[:, column] for column in range(5)))
    return parts


def read_held(wave, start, stop, vdd, last=True, periods=READ_PERIODS):
    """Frequencies (MHz), duty and supply power (mW) from one window of a stepped run."""
    time, ckv, current, tap_p, tap_n = wave
    tap = edges.crossings_cubic(time, tap_p - tap_n, 0.0, "rise")
    f_tap, begin, end = held_frequency(tap, start, stop, periods, last=last)
    rises = edges.crossings(time, ckv, vdd / 2, "rise")
    falls = edges.crossings(time, ckv, vdd / 2, "fall")
    f_ckv, ckv_begin, _ = held_frequency(rises, start, stop, periods, last=last)
    skip = int(np.searchsorted(rises, ckv_begin))
    return {"f_mhz": float(f_ckv / 1e6), "f_tap_mhz": float(f_tap / 1e6),
            "duty_pct": 100 * duty(rises, falls, skip, periods),
            "power_mw": -vdd * mean_between(time, current, begin, end) * 1e3}


def run_stepped(folder, tag, changes, windows, tstop, last=True, levels=LEVELS, periods=READ_PERIODS):
    """Readings of one stepped transient, one for each window, in its own folder."""
    folder = Path(folder) / tag
    folder.mkdir(parents=True, exist_ok=True)
    name = f"{tag}.dat"
    # the windows are appended, so a file left by an earlier run must go first
    (folder / name).unlink(missing_ok=True)
    spicerun.run(tag, spicerun.deck(f"dco {tag}", stepped_deck(changes, tstop, windows, name), includes=levels),
                 folder)
    readings = []
    for wave, (start, stop) in zip(read_windows(folder / name, windows), windows):
        try:
            readings.append(read_held(wave, start, stop, spicerun.supply(), last, periods))
        except ValueError as error:
            raise spicerun.SimulationError(f"{tag}, window {start * 1e9:.1f} to {stop * 1e9:.1f} ns: "
                                           f"{error}") from error
    return readings


def sweep_changes(bank, order, fixed):
    """(time, codes) of a sweep: the first code held LEAD, then a code each HOLD; and the run's end."""
    changes = []
    for index, code in enumerate(order):
        codes = dict(zip(("pvt", "acq", "trk"), fixed), **{bank: code})
        start = 0.0 if index == 0 else LEAD + (index - 1) * HOLD
        changes.append((start, (codes["pvt"], codes["acq"], codes["trk"])))
    return changes, LEAD + (len(order) - 1) * HOLD


def stepped_sweep(folder, tag, bank, order, fixed):
    """One transient that steps a bank through `order` at the fixed codes, the first held LEAD and then a
    code each HOLD; a row for each code, read over the last periods before the next change."""
    changes, tstop = sweep_changes(bank, order, fixed)
    ends = [time for time, _ in changes[1:]] + [tstop]
    windows = [(end - READ_WINDOW, end) for end in ends]
    readings = run_stepped(folder, tag, changes, windows, tstop)
    return [{"run": tag, "pvt": codes[0], "acq": codes[1], "trk": codes[2], **reading}
            for (_, codes), reading in zip(changes, readings)]


def carry_runs(folder, bank, carry, fixed):
    """Two runs about a carry of a bank, each settled LEAD on one side, then across the carry and back a
    code each HOLD. Returns the settled reading of each side ({code: MHz}) and the readings of codes
    reached while the ring runs, as a list of {code: MHz}."""
    settled, reached = {}, []
    for first, second in ((carry - 1, carry), (carry, carry - 1)):
        changes, tstop = sweep_changes(bank, (first, second, first), fixed)
        ends = [time for time, _ in changes[1:]] + [tstop]
        readings = run_stepped(folder, f"{bank}_carry_{first}", changes, [(end - READ_WINDOW, end) for end in ends],
                               tstop)
        settled[first] = readings[0]["f_tap_mhz"]
        reached += [{second: readings[1]["f_tap_mhz"]}, {first: readings[2]["f_tap_mhz"]}]
    return settled, reached


def bank_comparison(bank, width, fixed, folder, pool):
    """Up and down sweeps of a bank and the runs about its top carry, each a job of pool.

    Returns the sweeps as (up, down) lists of rows, and the running readings and settled fresh starts
    that running_fresh compares: the down sweep's reading of code 0 against the up sweep's lead, the up
    sweep's of the top code against the down sweep's lead, and the sweeps' and carry runs' readings of
    both sides of the top carry against the carry runs' leads."""
    top = 2 ** width - 1
    codes = tuple(range(top + 1))
    up = pool.submit(stepped_sweep, folder, f"{bank}_up", bank, codes, fixed)
    down = pool.submit(stepped_sweep, folder, f"{bank}_down", bank, codes[::-1], fixed)
    carry = pool.submit(carry_runs, folder, bank, TOP_CARRY[bank], fixed)
    up, down = (sorted(sweep.result(), key=lambda row: row[bank]) for sweep in (up, down))
    settled, reached = carry.result()
    up_map, down_map = ({row[bank]: row["f_tap_mhz"] for row in sweep} for sweep in (up, down))
    fresh = {0: up_map[0], top: down_map[top], **settled}
    running = [{code: value for code, value in up_map.items() if code != 0},
               {code: value for code, value in down_map.items() if code != top}] + reached
    return (up, down), running, fresh


def pvt_move(folder, acq=MIDDLE[0], trk=MIDDLE[1]):
    """Tap frequency (MHz) of the lower side of pvt's largest carry, settled LEAD from a fresh start, and
    again once pvt has moved across the carry and back, each move held PVT_HOLD and read over the first
    periods from PVT_READ_AFTER."""
    low, high = PVT_CARRY
    changes = [(0.0, (low, acq, trk)), (LEAD, (high, acq, trk)), (LEAD + PVT_HOLD, (low, acq, trk))]
    windows = [(LEAD - PVT_WINDOW, LEAD)] + [(time + PVT_READ_AFTER, time + PVT_HOLD) for time, _ in changes[1:]]
    settled, _, back = run_stepped(folder, "pvt_move", changes, windows, LEAD + 2 * PVT_HOLD, last=False)
    return settled["f_tap_mhz"], back["f_tap_mhz"]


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


def band_points(folder, workers=WORKERS):
    """Calibration and band-end runs of the corner, its bands, the band for the sweeps and the sizing
    model."""
    low, high, model = calibrate(folder)
    band_runs, bands = band_ends(folder, model, workers=workers)
    return {"points": [low, high] + band_runs, "bands": bands, "pvt": sweep_band(bands), "model": model}


def table_points(folder, workers=WORKERS):
    """Calibration, band-end, ACQ and TRK runs of the corner, as the rows of the model bench's
    dco_points.csv.

    The ACQ and TRK runs are fresh starts of every code, read from the second tap period on. The ring is
    still speeding up then (up to 5 TRK steps below its settled frequency, nearly alike at every code),
    so the table holds the steps and the bands, and the loop bench takes its presets from runs in place."""
    ends = band_points(folder, workers=workers)
    pvt, model = ends["pvt"], ends["model"]

    # every code of both banks
    # Over two periods the tap's timing noise is about 1 % of an ACQ step. TRK takes three, which
    # keeps it near 0.05 of a step rms, because the spread is the worst of 63 steps.
    acq_runs = measure([(pvt, code, 32) for code in ACQ_CODES], folder, "acq", skip=1, periods=2, model=model,
                       workers=workers, maxstep=LOOP_STEP)
    trk_runs = measure([(pvt, 16, code) for code in TRK_CODES], folder, "trk", skip=1, periods=3, model=model,
                       workers=workers, maxstep=LOOP_STEP)
    return {"points": ends["points"] + acq_runs + trk_runs, "bands": ends["bands"], "pvt": pvt,
            "acq": acq_runs, "trk": trk_runs}


def write_points(path, points):
    """The rows of table_points as a csv file, one row a run."""
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(points[0]))
        writer.writeheader()
        writer.writerows(points)


def stepped_figures(sweeps, running, fresh, pvt_settled, pvt_back):
    """TRK step figures of the stepped sweeps (up, down; each {code: MHz}), the departure of running TRK
    codes from settled fresh starts, and that of pvt after a move and back, all in mean TRK steps."""
    trk = sweep_steps(sweeps)
    worst, code, _ = running_fresh({"trk": running}, {"trk": fresh}, trk["mean"])
    return {
        "trk_step_khz": trk["largest"] * 1e3,
        "trk_step_min_khz": trk["least"] * 1e3,
        "trk_step_spread_lsb": trk["spread"],
        "running_fresh_trk_steps": worst,
        "running_fresh_code": code,
        "pvt_running_fresh_trk_steps": abs(pvt_back - pvt_settled) / trk["mean"],
        "trk_mean_khz": trk["mean"] * 1e3,
    }


def main():
    folder = spicerun.workdir()
    # the band ends here; the ACQ steps are the acq bench's, and the fresh-start ACQ and TRK table of
    # the model is the model bench's
    runs = band_points(folder)
    points, bands, pvt = runs["points"], runs["bands"], runs["pvt"]
    bottom = {code: band[0] for code, band in enumerate(bands)}

    # TRK codes stepped while the ring runs against settled fresh starts, and a PVT move
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        moved = pool.submit(pvt_move, folder)
        sweeps, running, fresh = bank_comparison("trk", 6, (pvt, *MIDDLE), folder, pool)
        pvt_settled, pvt_back = moved.result()
    maps = [{row["trk"]: row["f_tap_mhz"] for row in sweep} for sweep in sweeps]
    steps = stepped_figures(maps, running, fresh, pvt_settled, pvt_back)
    stepped_table = {code: float(np.mean([sweep[code] for sweep in maps])) for code in TRK_CODES}
    # the middle code as the up sweep reaches it, one reference cycle after it was set
    nominal = next(row for row in sweeps[0] if row["trk"] == MIDDLE[1])

    # ring capacitance from the drawn PVT bank and its frequency ratio, 1/f taken linear in C
    drawn = bank_capacitance(Path(spicerun.signoff_env("SIGNOFF_NETLIST")).read_text(), "xcpvt")
    ring_cap = drawn / (1.0 / bottom[0] - 1.0 / bottom[31]) / nominal["f_tap_mhz"]

    figures = {
        "fmin_mhz": min(run["f_mhz"] for run in points),
        "fmax_mhz": max(run["f_mhz"] for run in points),
        "band_overlap_pct": band_overlap(bands),
        "band_pvt": pvt,
        **steps,
        "trk_range_mhz": stepped_table[63] - stepped_table[0],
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
