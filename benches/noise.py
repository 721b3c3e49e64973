import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco  # noqa: E402
import dco_codes  # noqa: E402
import edges  # noqa: E402
import spicerun  # noqa: E402

TARGET_MHZ = 600.0
STEPS = 200
WORKERS = 3

# the p chain only; each n node is the twin of its p node half a period later
ISF_NODES = ("p0", "p1", "p2", "p")
RING_NODES = ("p0", "p1", "p2", "p", "n0", "n1", "n2", "n")
TWIN = {"n0": "p0", "n1": "p1", "n2": "p2", "n": "p"}
KICKS = 24
STRIDE = 7
SPACING = 3
SETTLE = 8
CHARGE = 5e-15
LINEARITY_NODE = "p"
LINEARITY_KICKS = 8
KICK_WIDTH = 10e-12
# half periods from a kick to the first edge read, so the amplitude has recovered
SETTLE_EDGES = 3

BIAS_POINTS = 32
NOISE_SWEEP = "dec 10 1e3 1e10"
FLICKER_BAND = (1e3, 1e5)
GROUPS = ("main", "cross", "starving", "bank")
OFFSET_HZ = 1e6

CAVEAT = "estimate from simulated impulse sensitivity and .noise, not a measured or periodic noise result"


class NoiseError(RuntimeError):
    pass


# names

def ring_node(name):
    """Flattened ngspice name of a ring node of the dco instance."""
    return f"xdco.{name}" if name in ("p", "n") else f"xdco.xcore.{name}"


def core_devices(netlist):
    """MOS instance names of dco_core, lower case, from the subcircuit text."""
    names, inside = [], False
    for line in netlist.lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = words[1] == "dco_core"
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("xm") and any(w.startswith("sg13_lv_") for w in words):
            names.append((words[0], next(w for w in words if w.startswith("sg13_lv_"))))
    if not names:
        raise NoiseError("no MOS device of dco_core in the netlist")
    return names


def group_of(device):
    """Noise group of a dco_core MOS instance: main, cross, starving or bank (the bank's switches,
    PVT pull-downs, off-plate clamps and the clamps' NAND gates)."""
    name = device.lower()
    if name.startswith(("xmsp", "xmsa", "xmst", "xmpd", "xmcl", "xmnd")):
        return "bank"
    if name.startswith("xmx"):
        return "cross"
    if name.startswith(("xmp_", "xmn_")):
        return "main"
    if name.startswith(("xmhead", "xmfoot", "xmgate", "xmen", "xmhold")):
        return "starving"
    raise ValueError(f"{device} belongs to no noise group")


# deck

def fixture(codes, vdd):
    return [
        f"vdco vdd_dco 0 {vdd}",
        f"vdd vdd 0 {vdd} ac 1",
        *(f"{source} {node} 0 {vdd if high else 0}" for source, node, high in dco.code_levels(codes)),
        f"xdco en {dco.code_ports()} ckv ckv_d vdd_dco 0 dco",
        "xload_ckv ckv_y ckv vdd 0 sg13g2_inv_2",
        "xload_ckv_d ckv_d_y ckv_d vdd 0 sg13g2_inv_2",
    ]


def kick_source(node, times, charge, width=KICK_WIDTH):
    """Triangular current pulses of the given charge into node, one at each time."""
    peak = 2 * charge / width
    points = ["0 0"]
    for t in sorted(times):
        points += [f"{t:.6e} 0", f"{t + width / 2:.6e} {peak:.6e}", f"{t + width:.6e} 0"]
    return f"ikick 0 {ring_node(node)} pwl({' '.join(points)})"


def transient_deck(codes, vdd, period, cycles, saved, kick=None):
    step = period / STEPS
    body = fixture(codes, vdd) + [
        f"ven en_src 0 pulse(0 {vdd} 50p 50p 50p 1 2)",
        "ren en_src en 100",
    ]
    if kick is not None:
        body.append(kick)
    body += [
        ".option method=trap",
        ".control",
        f"tran {step:.4e} {cycles * period:.4e} 0 {step:.4e}",
        f"wrdata wave.dat {' '.join(saved)}",
        "quit",
        ".endc",
        f".include {spicerun.STDCELLS}",
    ]
    return "\n".join(body)


def run_transient(folder, name, codes, vdd, period, cycles, kick=None):
    """Transient of the DCO; returns time, ckv and the voltage of every ring node."""
    saved = ["v(ckv)"] + [f"v({ring_node(node)})" for node in RING_NODES]
    folder = Path(folder) / name
    text = spicerun.deck(f"dco noise {name}", transient_deck(codes, vdd, period, cycles, saved, kick),
                         includes=dco.LEVELS)
    spicerun.run(name, text, folder)
    columns = spicerun.read_wrdata(folder / "wave.dat", len(saved))
    time, ckv = columns[0], columns[1]
    nodes = dict(zip(RING_NODES, columns[2:]))
    return time, ckv, nodes


# impulse sensitivity

def kick_plan(period, kicks, start_cycle=SETTLE, spacing=SPACING, stride=STRIDE):
    """Kick times on a nominal grid: kick k lands spacing cycles after kick k - 1, at phase
    (k * stride mod kicks) / kicks, so any leading subset is spread over the period."""
    if math.gcd(stride, kicks) != 1:
        raise ValueError("the stride must be prime to the number of kicks")
    phases = (np.arange(kicks) * stride % kicks + 0.5) / kicks
    return (start_cycle + spacing * np.arange(kicks) + phases) * period


def kick_phases(times, rises):
    """Phase in cycles of each kick after the last rising edge of the reference node before it."""
    rises = np.asarray(rises, dtype=float)
    times = np.asarray(times, dtype=float)
    index = np.searchsorted(rises, times, side="right") - 1
    if np.any(index < 0) or np.any(index + 1 >= rises.size):
        raise ValueError("a kick lies outside the rising edges of the reference node")
    return (times - rises[index]) / (rises[index + 1] - rises[index])


def tap_edges(time, nodes):
    """Both crossings of the ring tap p - n through zero, in time order.

    The tap is read rather than ckv because its slow edges interpolate to about 0.01 ps, where the
    sharp ckv edges carry 0.1 ps of step noise from run to run."""
    tap = nodes["p"] - nodes["n"]
    return np.sort(np.concatenate((edges.crossings(time, tap, 0.0, "rise"),
                                   edges.crossings(time, tap, 0.0, "fall"))))


def kick_delays(reference, kicked, times, settle_edges=SETTLE_EDGES):
    """Delay of the edges (s) caused by each kick, from the edges of a kick-free and a kicked run.

    The accumulated shift is read on the edges from the settle_edges-th after a kick up to the next
    kick, and each kick is credited with the change of that shift."""
    reference = np.asarray(reference, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    times = np.asarray(times, dtype=float)
    if reference.size < 4 or kicked.size < 4:
        raise ValueError("too few rising edges")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(kicked) <= 0) or np.any(np.diff(times) <= 0):
        raise ValueError("edges and kicks must rise strictly")
    count = min(reference.size, kicked.size)
    period = np.median(np.diff(reference))
    shift = kicked[:count] - reference[:count]
    if np.any(np.abs(shift) > period / 4):
        raise ValueError("the kicked run slipped against the reference by more than a quarter of an edge spacing")
    bounds = list(times[1:]) + [kicked[count - 1] + period / 2]
    accumulated = []
    for start, stop in zip(times, bounds):
        first = np.searchsorted(kicked[:count], start, side="right") + settle_edges - 1
        last = np.searchsorted(kicked[:count], stop, side="left")
        if first >= last:
            raise ValueError("no settled edge between two kicks")
        accumulated.append(np.mean(shift[first:last]))
    return np.diff(np.concatenate(([0.0], accumulated)))


def periodic(phases, values, grid):
    """Periodic linear interpolation of values given at phases (cycles) onto grid."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    order = np.argsort(phases)
    phases, values = phases[order], np.asarray(values, dtype=float)[order]
    return np.interp(np.mod(grid, 1.0), phases, values, period=1.0)


# device noise

def hold_lines(levels):
    lines = []
    for node in RING_NODES:
        lines += [f"vhold_{node} {ring_node(node)} held_{node} {levels[node]:.6f}",
                  f"vsense_{node} held_{node} 0 0",
                  f"hsense_{node} sense_{node} 0 vsense_{node} 1"]
    return lines


def noise_deck(codes, vdd, bias, devices, prefix):
    """Every ring node held at each bias point; .noise of the short-circuit current into each node.

    The ring nodes are held by voltage sources and the current into each is read through a 1 ohm
    transresistance, so each device's onoise there is its current noise into that node (A/rtHz)."""
    body = fixture(codes, vdd) + [f"ven en 0 {vdd}"] + hold_lines(bias[0])
    vectors = " ".join(f"onoise_n.xdco.xcore.{name}.n{model}" for name, model in devices)
    body += [".control"]
    for point, levels in enumerate(bias):
        body += [f"alter vhold_{node} dc = {levels[node]:.6f}" for node in RING_NODES]
        body.append("op")
        for node in RING_NODES:
            body += [f"noise v(sense_{node}) vdd {NOISE_SWEEP} 1",
                     "setplot previous",
                     f"wrdata {prefix}{point}_{node}.dat {vectors}",
                     "destroy all"]
    body += ["quit", ".endc", f".include {spicerun.STDCELLS}"]
    return "\n".join(body)


def read_noise(path, devices):
    """Frequency and the current noise density (A^2/Hz) of each device, from a wrdata file."""
    columns = spicerun.read_wrdata(path, len(devices))
    frequency = columns[0]
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError(f"{path}: frequencies do not rise")
    density = {name: np.square(values) for (name, _), values in zip(devices, columns[1:])}
    return frequency, density


def white_and_flicker(frequency, density, f_white, band=FLICKER_BAND):
    """White density at f_white and flicker coefficient K of S(f) = W + K / f, fitted in band."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 3:
        raise ValueError("a spectrum needs matching frequencies and densities")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise ValueError("a noise density is negative or not finite")
    if not frequency[0] <= band[0] < band[1] <= f_white <= frequency[-1]:
        raise ValueError("the spectrum does not cover the flicker band and the white frequency")
    white = float(np.exp(np.interp(np.log(f_white), np.log(frequency), np.log(np.maximum(density, 1e-60)))))
    inside = (frequency >= band[0]) & (frequency <= band[1])
    flicker = float(np.median(frequency[inside] * (density[inside] - white)))
    return white, max(flicker, 0.0)


def bias_levels(time, nodes, rises, points):
    """Ring node voltages at points phases of the last whole period of the kick-free run."""
    start, stop = rises[-2], rises[-1]
    phases = np.arange(points) / points
    moments = start + phases * (stop - start)
    return phases, [{node: float(np.interp(t, time, nodes[node])) for node in RING_NODES} for t in moments]


# combination

def jitter_parameters(period, sensitivity, white, flicker, shared=()):
    """Per-period white jitter and flicker coefficient from the delay sensitivity and the noise.

    sensitivity[node] is g(x), the edge delay per charge (s/C) on the phase grid; white[device][node]
    and flicker[device][node] are W(x) (A^2/Hz) and K(x) (A^2) of S = W + K/f on the same grid.
    The current of a shared device enters every node with one sign and adds coherently, as the
    starving devices' does through vdd_r and vss_r. Any other device's parts at several nodes add
    in power, since all but a few per cent of its current enters the node that it drives.
    Returns the white period jitter (s rms), h of S_y(f) = h / f, and the edge diffusion (s^2/s)
    and h of each device.
    """
    if not period > 0:
        raise ValueError("the period must be positive")
    diffusion, coefficient = {}, {}
    for device in white:
        white_parts = [sensitivity[node] * np.sqrt(white[device][node]) for node in white[device]]
        flicker_parts = [float(np.mean(sensitivity[node] * np.sqrt(flicker[device][node])))
                         for node in flicker[device]]
        if device in shared:
            diffusion[device] = float(np.mean(np.square(sum(white_parts)))) / 2
            coefficient[device] = sum(flicker_parts) ** 2
        else:
            diffusion[device] = sum(float(np.mean(np.square(part))) for part in white_parts) / 2
            coefficient[device] = sum(part ** 2 for part in flicker_parts)
    total_diffusion = sum(diffusion.values())
    total_flicker = sum(coefficient.values())
    if not (np.isfinite(total_diffusion) and np.isfinite(total_flicker)):
        raise ValueError("the jitter parameters are not finite")
    return math.sqrt(total_diffusion * period), total_flicker, diffusion, coefficient


def phase_noise(frequency, diffusion, flicker, offset):
    """L(offset) in dBc/Hz of a free-running oscillator at frequency, from the white edge diffusion
    (s^2/s) and the flicker coefficient h of S_y = h / f."""
    if not (frequency > 0 and offset > 0 and diffusion >= 0 and flicker >= 0):
        raise ValueError("phase noise needs positive frequencies and non-negative noise")
    level = diffusion * frequency ** 2 / offset ** 2 + flicker * frequency ** 2 / (2 * offset ** 3)
    if level <= 0:
        raise ValueError("no noise to express in dBc/Hz")
    return 10 * math.log10(level)


# bench steps

def impulse_sensitivity(folder, codes, vdd, period):
    """Edge delay per charge against phase for each node of ISF_NODES, and the linearity check."""
    cycles = SETTLE + SPACING * KICKS + 3
    times = kick_plan(period, KICKS)
    runs = {"reference": None}
    runs.update({node: kick_source(node, times, CHARGE) for node in ISF_NODES})
    half = kick_source(LINEARITY_NODE, times[:LINEARITY_KICKS], CHARGE / 2)
    short = SETTLE + SPACING * LINEARITY_KICKS + 3

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_transient, folder, f"isf_{name}", codes, vdd, period, cycles, kick)
                   for name, kick in runs.items()}
        futures["half"] = pool.submit(run_transient, folder, "isf_half", codes, vdd, period, short, half)
        waves = {name: future.result() for name, future in futures.items()}

    level = vdd / 2
    time, _, nodes = waves["reference"]
    reference = tap_edges(time, nodes)
    tap_rises = edges.crossings(time, nodes["p"], level, "rise")
    if reference.size < 2 * (cycles - 2):
        raise NoiseError(f"the kick-free run gave {reference.size} tap edges, expected {2 * (cycles - 2)}")

    sensitivity, rows = {}, []
    for node in ISF_NODES:
        kicked_time, _, kicked_nodes = waves[node]
        kicked = tap_edges(kicked_time, kicked_nodes)
        phases = kick_phases(times, edges.crossings(kicked_time, kicked_nodes["p"], level, "rise"))
        delays = kick_delays(reference, kicked, times)
        sensitivity[node] = (phases, delays / CHARGE)
        rows += [{"node": node, "charge_fc": CHARGE * 1e15, "phase": x, "delay_ps": d * 1e12}
                 for x, d in zip(phases, delays)]

    half_time, _, half_nodes = waves["half"]
    halved = kick_delays(reference[:2 * (short - 2)], tap_edges(half_time, half_nodes), times[:LINEARITY_KICKS])
    full = sensitivity[LINEARITY_NODE][1][:LINEARITY_KICKS] * CHARGE
    linearity = float(np.max(np.abs(2 * halved - full)) / np.max(np.abs(full)))
    rows += [{"node": LINEARITY_NODE, "charge_fc": CHARGE / 2 * 1e15, "phase": x, "delay_ps": d * 1e12}
             for x, d in zip(sensitivity[LINEARITY_NODE][0][:LINEARITY_KICKS], halved)]
    with open(Path(folder) / "isf.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return sensitivity, linearity, (time, nodes, tap_rises)


def device_noise(folder, codes, vdd, bias, devices):
    """Current noise spectra of every core device into every held ring node at each bias point."""
    chunks = [list(range(len(bias)))[i::WORKERS] for i in range(WORKERS)]

    def run(index, points):
        sub = Path(folder) / f"noise{index}"
        text = spicerun.deck(f"dco noise bias {index}", noise_deck(codes, vdd, [bias[p] for p in points],
                                                                    devices, "point"),
                             includes=dco.LEVELS)
        spicerun.run(f"noise{index}", text, sub)
        spectra = {}
        for local, point in enumerate(points):
            for node in RING_NODES:
                spectra[(point, node)] = read_noise(sub / f"point{local}_{node}.dat", devices)
        return spectra

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run, index, points) for index, points in enumerate(chunks) if points]
        spectra = {}
        for future in futures:
            spectra.update(future.result())
    return spectra


def measure(folder, vdd=None, target_mhz=TARGET_MHZ):
    """Codes for the target, ISF, device noise and the jitter parameters of the DCO at this corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = spicerun.supply() if vdd is None else vdd
    found = dco_codes.find_codes(target_mhz, folder / "codes", workers=WORKERS)
    codes = (found["pvt"], found["acq"], found["trk"])
    period = 1e-6 / found["f_mhz"]

    sensitivity, linearity, (time, nodes, tap_rises) = impulse_sensitivity(folder, codes, vdd, period)
    period = float(np.mean(np.diff(tap_rises[-KICKS:])))
    phases, bias = bias_levels(time, nodes, tap_rises, BIAS_POINTS)

    devices = core_devices(Path(spicerun.signoff_env("SIGNOFF_NETLIST")).read_text())
    spectra = device_noise(folder, codes, vdd, bias, devices)

    # every ring node's sensitivity on the bias grid, the n nodes from their twins
    grid = {}
    for node in RING_NODES:
        source, shift = (TWIN[node], 0.5) if node in TWIN else (node, 0.0)
        x, g = sensitivity[source]
        grid[node] = periodic(x, g, phases - shift)

    white = {name: {} for name, _ in devices}
    flicker = {name: {} for name, _ in devices}
    for name, _ in devices:
        for node in RING_NODES:
            levels = [white_and_flicker(*_spectrum(spectra[(point, node)], name), 1 / period)
                      for point in range(BIAS_POINTS)]
            white[name][node] = np.array([w for w, _ in levels])
            flicker[name][node] = np.array([k for _, k in levels])

    shared = {name for name, _ in devices if group_of(name) == "starving"}
    jitter, h_flicker, diffusion, coefficient = jitter_parameters(period, grid, white, flicker, shared)
    total_diffusion = sum(diffusion.values())
    result = {
        "codes": codes,
        "f_mhz": 1e-6 / period,
        "white_jitter_fs": jitter * 1e15,
        "flicker_h": h_flicker,
        "l_1mhz_dbc": phase_noise(1 / period, total_diffusion, h_flicker, OFFSET_HZ),
        "flicker_corner_mhz": h_flicker / (2 * total_diffusion) / 1e6,
        "isf_linearity_pct": 100 * linearity,
    }
    for node in ISF_NODES:
        values = grid[node] * 1e-3
        result[f"isf_{node}_rms_ps_per_fc"] = float(np.sqrt(np.mean(np.square(values))))
        result[f"isf_{node}_dc_ps_per_fc"] = float(np.mean(values))
    for group in GROUPS:
        members = [name for name, _ in devices if group_of(name) == group]
        result[f"white_share_{group}_pct"] = 100 * sum(diffusion[m] for m in members) / total_diffusion
        result[f"flicker_share_{group}_pct"] = 100 * sum(coefficient[m] for m in members) / h_flicker
        # the bank switches reach the ring through their capacitors, so they have no flicker corner
        if group != "bank":
            corner = (sum(np.mean(flicker[m][n]) for m in members for n in RING_NODES)
                      / sum(np.mean(white[m][n]) for m in members for n in RING_NODES))
            result[f"device_corner_{group}_mhz"] = float(corner) / 1e6
    for name, value in result.items():
        if name != "codes" and not np.isfinite(value):
            raise NoiseError(f"{name} is not finite")
    return result


def _spectrum(spectrum, name):
    frequency, density = spectrum
    return frequency, density[name]


def parameters(result):
    """The model's DCO noise options from a measure() result."""
    return {"white": result["white_jitter_fs"] * 1e-15, "flicker": result["flicker_h"],
            "period": 1e-6 / result["f_mhz"]}


def report(result, stream=sys.stdout):
    """Figures as name = value, each an estimate from simulated sensitivity and device noise."""
    print(f"# DCO noise at {result['f_mhz']:.2f} MHz, codes {result['codes']}: {CAVEAT}", file=stream)
    for name, value in result.items():
        if name != "codes":
            print(f"dco_noise.{name} = {value:.6g}", file=stream)
