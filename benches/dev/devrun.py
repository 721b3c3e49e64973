"""Running a development deck in place, from a working folder that holds its generated files."""

import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import cosim  # noqa: E402
import spicerun  # noqa: E402


def run_deck(deck, folder):
    """Run DECK with FOLDER as working directory; return the log and the CPU seconds it took."""
    folder = Path(folder)
    spicerun.spiceinit(folder)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(spicerun.KIT.parent))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / f"{Path(deck).stem}.log").write_text(log)
    if result.returncode != 0 or "Error" in log or "error:" in log:
        raise SystemExit(f"ngspice failed, see {folder / (Path(deck).stem + '.log')}")
    cosim.check_log(log)
    return log, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
