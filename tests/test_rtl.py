import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "adpll_cosim.sv")
BENCHES = ["tdc_decode_tb", "period_average_tb", "vpa_upper_count_tb", "divider_unit_tb", "adpll_ctrl_tb"]


def run_bench(name, work):
    image = work / name
    files = [str(p) for p in SOURCES] + [str(ROOT / "tests" / "rtl" / f"{name}.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "tests" / "rtl"), "-s", name,
                            "-o", str(image), *files],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    return run.returncode, run.stdout + run.stderr


@pytest.mark.parametrize("name", BENCHES)
def test_bench(name, tmp_path):
    code, output = run_bench(name, tmp_path)
    summary = re.findall(r"^\w[\w ]*: (\d+) passed, (\d+) failed$", output, re.MULTILINE)
    assert code == 0, output
    assert summary, output
    passed, failed = map(int, summary[-1])
    assert failed == 0 and passed > 0, output
