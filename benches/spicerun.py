"""Running ngspice decks inside a signoff bench folder."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
STDCELLS = KIT / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class SimulationError(RuntimeError):
    pass


def signoff_env(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this bench through signoff")
    return value


def workdir():
    path = Path(signoff_env("SIGNOFF_DIR"))
    path.mkdir(parents=True, exist_ok=True)
    return path


def supply():
    return float(signoff_env("SIGNOFF_VDD"))


def spiceinit(folder):
    # the kit's init file loads the PSP and resistor OSDI models
    text = (KIT / "libs.tech/ngspice/.spiceinit").read_text()
    text += "\nset num_threads=1\nset ngbehavior=hsa\n"
    (Path(folder) / ".spiceinit").write_text(text)


def deck(title, body, includes=()):
    lines = [f"* {title}",
             f".include {signoff_env('SIGNOFF_HEADER')}",
             f".include {signoff_env('SIGNOFF_NETLIST')}"]
    lines += [f".include {ROOT / path}" for path in includes]
    lines.append(body)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(name, text, folder=None):
    """Write the deck NAME.cir, run it in batch mode and return its output."""
    folder = Path(folder) if folder else workdir()
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.cir"
    path.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failed = result.returncode != 0 or any(
        marker in log for marker in ("Error:", "error:", "Timestep too small", "doAnalyses: TRAN:"))
    if failed:
        tail = "\n".join(log.splitlines()[-20:])
        raise SimulationError(f"ngspice failed on {path}:\n{tail}")
    return log


def measures(log):
    """Values of .meas lines and print statements of the form 'name = number'."""
    values = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) < 2:
            continue
        key = parts[0].strip().lower()
        token = parts[1].split()[0] if parts[1].split() else ""
        try:
            values[key] = float(token)
        except ValueError:
            continue
    return values


def read_wrdata(path, columns):
    """Columns of an ngspice wrdata file, as lists: time, then each vector's value."""
    import numpy as np

    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return [data[:, 0]] + [data[:, 2 * i + 1] for i in range(columns)]


def copy_into(folder, *paths):
    for path in paths:
        shutil.copy(ROOT / path, folder)
