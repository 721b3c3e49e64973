import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402
import edges  # noqa: E402

PERIOD = 1e-9
STEP = 20e-12
TSTOP = 12e-9

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def clock_deck(ckv_delay, tap_delay, stop, name):
    """ckv and the differential tap p - n as 1 GHz clocks that first rise at the given delays."""
    half = PERIOD / 2 - 100e-12
    body = [
        f"vckv ckv 0 pulse(0 1.2 {ckv_delay - 50e-12} 100p 100p {half} {PERIOD})",
        "rckv ckv 0 1k",
        ".subckt taps vss",
        f"vp p vss pulse(0 1.2 {tap_delay - 50e-12} 100p 100p {half} {PERIOD})",
        "vn n vss 0.6",
        ".ends",
        "xdco 0 taps",
        ".control",
        "set wr_singlescale",
    ]
    if stop:
        body += dco.stop_lines(stop, TSTOP, STEP, 1.2)
    else:
        body.append(f"tran {STEP} {TSTOP} 0 {STEP}")
    body += [f"wrdata {name} v(ckv) v(xdco.p) v(xdco.n)", "quit", ".endc", ".end"]
    return "* clock\n" + "\n".join(body) + "\n"


def run(folder, text, name):
    (folder / f"{name}.cir").write_text(text)
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    data = np.loadtxt(folder / name, ndmin=2)
    time, ckv, tap = data[:, 0], data[:, 1], data[:, 2] - data[:, 3]
    return time, edges.crossings(time, ckv, 0.6, "rise"), edges.crossings(time, tap, 0.0, "rise")


@needs_ngspice
@pytest.mark.parametrize("ckv_delay, tap_delay", [(0.3e-9, 0.7e-9), (0.7e-9, 0.3e-9)])
def test_run_ends_after_the_later_signal_rises(tmp_path, ckv_delay, tap_delay):
    full = run(tmp_path, clock_deck(ckv_delay, tap_delay, None, "full.dat"), "full.dat")
    cut = run(tmp_path, clock_deck(ckv_delay, tap_delay, (4, 100, 45, 2), "cut.dat"), "cut.dat")
    time, ckv, tap = cut

    # four rises of each, and the fourth of the later one just before the end
    assert ckv.size == 4 and tap.size == 4
    last = max(ckv_delay, tap_delay) + 3 * PERIOD
    assert max(ckv[-1], tap[-1]) == pytest.approx(last, abs=2e-12)
    assert last < time[-1] < last + 4 * STEP

    # the points kept are those of the whole run
    assert np.array_equal(full[0][:time.size], time)
    assert np.allclose(full[1][:4], ckv, rtol=0, atol=1e-15)
    assert np.allclose(full[2][:4], tap, rtol=0, atol=1e-15)


@needs_ngspice
def test_run_without_enough_edges_goes_to_the_end(tmp_path):
    time, ckv, tap = run(tmp_path, clock_deck(0.3e-9, 0.7e-9, (20, 100, 45, 2), "short.dat"), "short.dat")
    assert time[-1] == pytest.approx(TSTOP)
    assert ckv.size == 12 and tap.size == 12


@pytest.mark.parametrize("stop", [(0, 100, 45, 2), (4, 0, 45, 2), (4, 100, 0, 2), (4, 100, 45, 0),
                                  (4.5, 100, 45, 2), (4, 100, 45, 1.5)])
def test_stop_rejects_bad_counts(stop):
    with pytest.raises(ValueError):
        dco.stop_lines(stop, TSTOP, STEP, 1.2)
