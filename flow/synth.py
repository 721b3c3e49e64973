#!/usr/bin/env python3
"""Synthesis of adpll_ctrl on the kit's standard cells with Yosys, and timing with OpenSTA at the
slow and fast Liberty corners."""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

TOP = logic.TOP
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
CLOCKS = ("ref_b", "ckr", "ckv8")
# the Liberty's own wire-load model for a design of 0.06 to 0.19 mm2
WIRE_LOAD = "30k"
SYNTH_PERIOD_PS = int(os.environ.get("SYNTH_PERIOD_PS", "19000"))


class SynthError(RuntimeError):
    pass


def liberty(corner):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / CORNERS[corner]
    if not path.is_file():
        raise SynthError(f"Liberty file {path} is missing")
    return path


def fill(template, values):
    text = Path(template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    if "@" in text:
        raise SynthError(f"{template} has a placeholder left: {re.findall(r'@[A-Z_]+@', text)}")
    return text


def run(command, log, cwd):
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, cwd=cwd)
    if result.returncode != 0:
        raise SynthError(f"{command[0]} exited with {result.returncode}, see {log}")


def read_stat(text):
    """Cells, flip-flops and area of the top from Yosys's stat with a Liberty file."""
    area = re.findall(r"Chip area for module '\\?adpll_ctrl':\s*([\d.]+)", text)
    cells = re.findall(r"^\s*(\d+)\s+(?:[\d.E+-]+\s+)?cells\s*$", text, re.MULTILINE)
    flops = re.findall(r"^\s*(\d+)\s+[\d.E+-]+\s+sg13g2_(?:dfrbp|sdfrbp|sdfbbp|dfrbpq|sdfrbpq)\w*\s*$", text, re.MULTILINE)
    if len(area) != 1 or len(cells) != 1 or not flops:
        raise SynthError("the synthesis statistics have no single area, cell count and flip-flop count")
    return {"cells": int(cells[0]), "flip_flops": sum(int(count) for count in flops), "area_um2": float(area[0])}


def read_slack(text):
    """Worst setup and hold slack of each clock from the STA log over every path group that ends on
    it, and apart from them the recovery and removal of the asynchronous resets; a clock without a
    setup and a hold slack fails."""
    figures = {}
    for clock in CLOCKS:
        block = re.search(rf"^clock {clock}\n(.*?)(?=^clock |^worst paths|\Z)", text, re.MULTILINE | re.DOTALL)
        if not block:
            raise SynthError(f"the timing report has no section for clock {clock}")
        worst = {"setup_ns": None, "hold_ns": None, "recovery_ns": None, "removal_ns": None}
        kind = None
        for line in block.group(1).splitlines():
            group = re.match(r"(max_delay/setup|min_delay/hold) group (\S+)", line)
            if group:
                setup = group.group(1).startswith("max")
                if group.group(2) == "asynchronous":
                    kind = "recovery_ns" if setup else "removal_ns"
                else:
                    kind = "setup_ns" if setup else "hold_ns"
                continue
            slack = re.match(r"^\S+(?: \([^)]*\))?\s+-?[\d.]+\s+-?[\d.]+\s+(-?[\d.]+)\s+\((?:MET|VIOLATED)\)", line)
            if slack:
                if kind is None:
                    raise SynthError(f"a slack for clock {clock} follows no path group")
                value = float(slack.group(1))
                worst[kind] = value if worst[kind] is None else min(worst[kind], value)
        if worst["setup_ns"] is None or worst["hold_ns"] is None:
            raise SynthError(f"the timing report lacks a setup or hold slack for clock {clock}")
        figures[clock] = worst
    return figures


def abc_script():
    # one of the stock flow's ABC scripts, read where it lies; its area script gave the better slack here
    name = os.environ.get("SYNTH_ABC_SCRIPT", "abc_area.script")
    path = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "scripts" / name
    if not path.is_file():
        raise SynthError(f"ABC script {path} is missing")
    return path


def synthesise(work):
    files = " ".join(str(p) for p in logic.sources())
    script = work / "synth.ys"
    script.write_text(fill(FLOW / "synth.ys.in", {
        "SOURCES": files, "LIBERTY": liberty("slow"), "PERIOD_PS": SYNTH_PERIOD_PS,
        "STAT": work / "stat.txt", "NETLIST": work / f"{TOP}.v", "ABC_SCRIPT": abc_script()}))
    run(["yosys", "-q", "-s", str(script)], work / "yosys.log", work)
    return read_stat((work / "stat.txt").read_text())


def platform_lef(name):
    path = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/lef" / name
    if not path.is_file():
        raise SynthError(f"LEF file {path} is missing")
    return path


def repair(work):
    script = work / "repair.tcl"
    script.write_text(fill(FLOW / "repair.tcl.in", {
        "TECH_LEF": platform_lef("sg13g2_tech.lef"), "CELL_LEF": platform_lef("sg13g2_stdcell.lef"),
        "LIBERTY": liberty("slow"), "NETLIST": work / f"{TOP}.v", "SDC": FLOW / f"{TOP}.sdc",
        "WIRE_LOAD": WIRE_LOAD, "REPAIRED": work / f"{TOP}_repaired.v"}))
    run(["openroad", "-no_init", "-exit", str(script)], work / "repair.log", work)
    buffers = re.findall(r"Inserted (\d+) buffers", (work / "repair.log").read_text())
    return int(buffers[0]) if buffers else 0


def time_corner(work, corner):
    script = work / f"sta_{corner}.tcl"
    script.write_text(fill(FLOW / "sta.tcl.in", {
        "LIBERTY": liberty(corner), "NETLIST": work / f"{TOP}_repaired.v", "SDC": FLOW / f"{TOP}.sdc",
        "WIRE_LOAD": WIRE_LOAD}))
    log = work / f"sta_{corner}.log"
    run(["sta", "-no_init", "-exit", str(script)], log, work)
    return read_slack(log.read_text())


def revision():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              cwd=ROOT, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "rtl", "flow"], capture_output=True, text=True,
                               cwd=ROOT, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown revision"
    return head + (" with uncommitted changes in rtl/ or flow/" if dirty else "")


def report(stat, slack, minutes, rev):
    lines = [f"Generated by flow/synth.py (make synth) on revision {rev}; do not edit.", "",
             "# Synthesis of adpll_ctrl", "",
             f"Yosys (read_slang, synth -booth, abc on the slow Liberty at {SYNTH_PERIOD_PS / 1000:g} ns), "
             f"fanout and slew repaired by OpenROAD's repair_design ({stat['buffers']} buffers), "
             f"timed by OpenSTA with flow/{TOP}.sdc, a 5 % derate and the Liberty's {WIRE_LOAD} wire-load model. "
             f"Synthesis and timing took {minutes:.1f} minutes.", "",
             "| Figure | Value |", "|---|---|",
             f"| Cells | {stat['cells']} |", f"| Flip-flops | {stat['flip_flops']} |",
             f"| Cell area | {stat['area_um2']:.0f} um2 ({stat['area_um2'] / 1e6:.4f} mm2) |", "",
             "| Clock | Corner | Worst setup slack | Worst hold slack | Reset recovery slack |", "|---|---|---|---|---|"]
    for corner, figures in slack.items():
        for clock in CLOCKS:
            recovery = figures[clock]["recovery_ns"]
            lines.append(f"| {clock} | {corner} | {figures[clock]['setup_ns']:.3f} ns | {figures[clock]['hold_ns']:.3f} ns | "
                         + (f"{recovery:.3f} ns |" if recovery is not None else "none |"))
    lines += ["", "The setup and hold slacks cover every path to a register or port; the recovery of the "
              "synchronised resets is given apart, because before placement each reset net is one driver "
              "with every flip-flop of its domain as load and no buffer tree."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "synth"))
    parser.add_argument("--out", default=str(FLOW / "synth_results.md"))
    args = parser.parse_args()
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    stat = synthesise(work)
    stat["buffers"] = repair(work)
    slack = {corner: time_corner(work, corner) for corner in CORNERS}
    minutes = (time.monotonic() - start) / 60
    text = report(stat, slack, minutes, revision())
    Path(args.out).write_text(text)
    print(text)


if __name__ == "__main__":
    try:
        main()
    except (SynthError, logic.BenchError, OSError) as error:
        print(f"synthesis failed: {error}", file=sys.stderr)
        sys.exit(1)
