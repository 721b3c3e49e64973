"""Logic co-simulation in ngspice: compiling the wrapper, its preset file and its trace."""

import bisect
import math
import subprocess
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VVP = "adpll_cosim.vvp"
PRESET = "cosim_preset.txt"
TRACE = "cosim_trace.txt"
DCO_TABLE = "dco_table.txt"
DCO_MODEL = "dco_table.inc"

# name, scale to a code, largest code; None marks a real value
PRESET_FIELDS = (
    ("release_ns", None, None),
    ("pvt", 1, 31),
    ("acq", 1, 31),
    ("trk", None, None),
    ("tv_steps", None, None),
    ("fcw_start", 256, 4095),
    ("fcw_final", 256, 4095),
    ("fcw_cycle", 1, 2**30),
    ("regt", 16, 65535),
    ("dco_en", 1, 1),
    ("cs", 1, 3),
    ("va", 1, 3),
    ("gate", 1, 1),
    ("post_sel", 1, 3),
    ("realign", 1, 1),
)

TRACE_COLUMNS = ("ckr", "time_ns", "r_v", "delta_t_r", "t_v", "phe", "trk", "fcw")
TraceRecord = namedtuple("TraceRecord", TRACE_COLUMNS)
TRACE_TYPES = (int, float, int, int, float, float, int, float)


class CosimError(RuntimeError):
    pass


def compile(folder):
    """Compile rtl/*.sv with the wrapper on top into FOLDER/adpll_cosim.vvp."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    target = folder / VVP
    result = subprocess.run(["iverilog", "-g2012", "-s", "adpll_cosim", "-o", str(target)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0 or not target.exists():
        raise CosimError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return target


def write_preset(folder, **values):
    """Write FOLDER/cosim_preset.txt; every field must be given and fit its register."""
    missing = [name for name, _, _ in PRESET_FIELDS if name not in values]
    unknown = sorted(set(values) - {name for name, _, _ in PRESET_FIELDS})
    if missing or unknown:
        raise CosimError(f"preset: missing {missing}, unknown {unknown}")
    lines = []
    for name, scale, limit in PRESET_FIELDS:
        value = float(values[name])
        if not math.isfinite(value):
            raise CosimError(f"preset: {name} = {value}")
        if scale is not None:
            code = value * scale
            if code != round(code) or not 0 <= code <= limit:
                raise CosimError(f"preset: {name} = {value} is not a code of 0 to {limit} steps of {1 / scale}")
        lines.append(f"{name} {value!r}")
    if not 0 <= float(values["trk"]) <= 63:
        raise CosimError(f"preset: trk {values['trk']} is outside 0 to 63")
    if not 1 <= float(values["tv_steps"]) <= 31:
        raise CosimError(f"preset: tv_steps {values['tv_steps']} is outside 1 to 31")
    if float(values["release_ns"]) <= 0:
        raise CosimError("preset: release_ns must be positive")
    path = Path(folder) / PRESET
    path.write_text("\n".join(lines) + "\n")
    return path


def read_trace(folder):
    """Records of FOLDER/cosim_trace.txt, one for each ckr after reset release."""
    path = Path(folder) / TRACE
    if not path.exists():
        raise CosimError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["#"] + list(TRACE_COLUMNS):
        raise CosimError(f"{path}: no trace header")
    records = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(TRACE_COLUMNS):
            raise CosimError(f"{path} line {number}: {len(fields)} fields")
        try:
            record = TraceRecord(*(kind(field) for kind, field in zip(TRACE_TYPES, fields)))
        except ValueError as error:
            raise CosimError(f"{path} line {number}: {error}") from None
        if records and record.ckr != records[-1].ckr + 1:
            raise CosimError(f"{path} line {number}: ckr {record.ckr} follows {records[-1].ckr}")
        records.append(record)
    if not records:
        raise CosimError(f"{path} holds no cycle")
    return records


def check_log(log):
    """Raise if the logic stopped on an error, since ngspice runs on without it."""
    for line in log.splitlines():
        if line.startswith(("FATAL", "ERROR")) or "Icarus shim failed" in line:
            raise CosimError(f"logic simulation failed: {line}")


def write_dco_model(folder, name="dco_table"):
    """Turn FOLDER/dco_table.txt (64 lines of trk code and frequency in Hz) into a d_osc model."""
    path = Path(folder) / DCO_TABLE
    if not path.exists():
        raise CosimError(f"{path} is missing")
    frequencies = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        try:
            code, frequency = int(fields[0]), float(fields[1])
        except (ValueError, IndexError):
            raise CosimError(f"{path} line {number}: not 'code frequency'") from None
        if len(fields) != 2 or not 0 <= code <= 63 or code in frequencies or not frequency > 0:
            raise CosimError(f"{path} line {number}: bad entry")
        frequencies[code] = frequency
    if sorted(frequencies) != list(range(64)):
        raise CosimError(f"{path}: needs exactly the codes 0 to 63")
    codes = " ".join(str(code) for code in range(64))
    values = " ".join(f"{frequencies[code]:.9e}" for code in range(64))
    text = (f".model {name} d_osc cntl_array=[{codes}]\n"
            f"+ freq_array=[{values}]\n"
            "+ duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p\n")
    (Path(folder) / DCO_MODEL).write_text(text)
    return frequencies


def vcd_edges(path, names):
    """Rising and falling edge times in seconds of the named one-bit signals of an ngspice VCD."""
    path = Path(path)
    if not path.exists():
        raise CosimError(f"{path} is missing")
    scale = None
    codes = {}
    edges = None
    last = {}
    time = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if edges is None:
            if words[0] == "$timescale":
                scale = _timescale("".join(words[1:]).replace("$end", ""))
            elif words[0] == "$var" and len(words) >= 5 and words[4] in names:
                codes[words[3]] = words[4]
            elif words[0] == "$enddefinitions":
                if scale is None or sorted(set(codes.values())) != sorted(names):
                    raise CosimError(f"{path}: timescale or signals {names} missing")
                edges = {name: {"rise": [], "fall": []} for name in names}
            continue
        token = words[0]
        if token.startswith("#"):
            time = int(token[1:]) * scale
        elif token[0] in "01xz" and token[1:] in codes:
            name = codes[token[1:]]
            previous = last.get(name)
            if previous == "0" and token[0] == "1":
                edges[name]["rise"].append(time)
            elif previous == "1" and token[0] == "0":
                edges[name]["fall"].append(time)
            last[name] = token[0]
    if edges is None:
        raise CosimError(f"{path}: no end of definitions")
    return edges


def _timescale(text):
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
    words = text.strip()
    for unit in sorted(units, key=len, reverse=True):
        if words.endswith(unit):
            try:
                return float(words[:-len(unit)]) * units[unit]
            except ValueError:
                break
    raise CosimError(f"unreadable timescale {text!r}")


def settling(records, start):
    """Cycles from ckr START until |PHE| stays below one TDC step (1/T_V period), and that bound."""
    after = [record for record in records if record.ckr >= start]
    if not after:
        raise CosimError(f"trace ends before ckr {start}")
    if any(record.t_v <= 0 for record in after):
        raise CosimError("trace holds no valid period")
    outside = [record.ckr for record in after if abs(record.phe) * record.t_v >= 1.0]
    if outside and outside[-1] == after[-1].ckr:
        raise CosimError("phase error has not settled by the end of the trace")
    return (outside[-1] + 1 - start) if outside else 0


def edge_delays(reference, clock, count):
    """Delay from each of the last COUNT reference rising edges to the first clock rising edge after it."""
    clock = sorted(clock)
    delays = []
    for edge in sorted(reference):
        index = bisect.bisect_left(clock, edge)
        if index < len(clock):
            delays.append(clock[index] - edge)
    if len(delays) < count:
        raise CosimError(f"{len(delays)} reference edges with a clock edge after them, {count} needed")
    return delays[-count:]


def edges_between(reference, clock):
    """Number of clock edges in each interval between successive reference edges."""
    reference = sorted(reference)
    if len(reference) < 2:
        raise CosimError("fewer than two reference edges")
    clock = sorted(clock)
    return [bisect.bisect_left(clock, stop) - bisect.bisect_left(clock, start)
            for start, stop in zip(reference, reference[1:])]
