#!/usr/bin/env python3
"""Logic bench: cocotb cases of adpll_ctrl around the loop model, and the Icarus reset test."""

import ast
import contextlib
import os
import re
import subprocess
import sys
import warnings
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "logic"
TOP = "adpll_ctrl"
# the d_cosim wrapper reads its preset file at time zero, so it stays out of these builds
COSIM_WRAPPER = "adpll_cosim.sv"


class BenchError(RuntimeError):
    pass


def sources(rtl=ROOT / "rtl"):
    files = sorted(path for path in Path(rtl).glob("*.sv") if path.name != COSIM_WRAPPER)
    if not any(path.stem == TOP for path in files):
        raise BenchError(f"{TOP}.sv is missing from {rtl}")
    return files


def case_names(folder=CASES, pattern="test_*.py"):
    """Every cocotb test in the matching files, tests/logic/test_*.py unless told, as (module, function)."""
    names = []
    for path in sorted(Path(folder).glob(pattern)):
        for node in ast.parse(path.read_text()).body:
            if isinstance(node, (ast.AsyncFunctionDef, ast.FunctionDef)) and any(
                    "cocotb.test" in ast.unparse(decorator) for decorator in node.decorator_list):
                names.append((path.stem, node.name))
    if not names:
        raise BenchError(f"no cocotb test in {folder}")
    return names


def read_results(path, expected):
    """Failed cases of a cocotb results.xml, each as (name, message); every expected case must have run."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path} is not readable: {error}") from None
    seen, ran, failed = set(), set(), []
    for case in root.iter("testcase"):
        name = (case.get("classname", ""), case.get("name", ""))
        if name in seen:
            raise BenchError(f"{path} lists {name[0]}.{name[1]} twice")
        seen.add(name)
        if case.find("skipped") is not None:
            continue
        ran.add(name)
        failure = case.find("failure")
        if failure is None:
            failure = case.find("error")
        if failure is not None:
            lines = (failure.text or "").strip().splitlines()
            failed.append((f"{name[0]}.{name[1]}", failure.get("message") or (lines[-1] if lines else "failed")))
    missing = [f"{module}.{test}" for module, test in expected if (module, test) not in ran]
    if missing:
        raise BenchError(f"cases that did not run: {', '.join(missing)}")
    return failed


def run_cocotb(files, folder, modules, expected, paths=(), extra_env=None):
    """Build the logic and run the cocotb modules in one Icarus process; the failed cases."""
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        from cocotb.runner import get_runner

    # the runner hands sys.path on as PYTHONPATH
    for path in reversed([str(ROOT), *map(str, paths)]):
        if path in sys.path:
            sys.path.remove(path)
        sys.path.insert(0, path)
    runner = get_runner("icarus")
    build = folder / "cocotb"
    results = build / "results.xml"
    if results.exists():
        results.unlink()
    # the runner reports its commands on stdout, which holds only the bench's figures
    try:
        with contextlib.redirect_stdout(sys.stderr):
            runner.build(sources=files, hdl_toplevel=TOP, build_dir=build, always=True, timescale=("1ns", "1ps"),
                         log_file=folder / "build.log")
            runner.test(test_module=",".join(modules), hdl_toplevel=TOP, build_dir=build, test_dir=build,
                        results_xml=str(results), seed=1, log_file=folder / "cocotb.log",
                        extra_env=dict(extra_env or {}))
    except SystemExit as error:
        raise BenchError(f"the cocotb run stopped: {error} (see {folder})") from None
    failed = read_results(results, expected)
    reasons = failure_reasons((folder / "cocotb.log").read_text(errors="replace"))
    return [(name, reasons.get(name.split(".")[-1], message)) for name, message in failed]


def run_cases(files, folder):
    expected = case_names()
    return run_cocotb(files, folder, sorted({module for module, _ in expected}), expected, paths=[CASES])


def failure_reasons(log):
    """The last exception line that cocotb logged for each test, by test name."""
    reasons, test = {}, None
    for line in log.splitlines():
        started = re.search(r"running (\w+) \(\d+/\d+\)", line)
        if started:
            test = started.group(1)
            continue
        raised = re.match(r"\s*(\w*(Error|Exception)): (.*)$", line)
        if test and raised:
            reasons[test] = f"{raised.group(1)}: {raised.group(3).strip()}"
    return reasons


def reset_unknowns(text):
    values = re.findall(r"^reset_unknowns\s*=\s*(\d+)\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise BenchError("the reset test printed no single reset_unknowns")
    return int(values[0])


def run_reset(files, folder):
    binary = folder / "reset_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(binary),
                                  *map(str, files), str(CASES / "reset_tb.sv")],
                                 capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{compile_run.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / "reset_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"the reset test exited with {run.returncode}")
    return reset_unknowns(run.stdout)


def listed_misses(path=CASES / "listed_misses.txt", expected=None):
    """Cases known to fail, as {module.case: reason}, from lines 'module.case: reason'; every name must
    be a case of the bench."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    names = {f"{module}.{case}" for module, case in (expected or case_names())}
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.match(r"^(\w+\.\w+): (\S.*)$", line)
        if not match:
            raise BenchError(f"{path} line {number} is not 'module.case: reason': {line}")
        if match.group(1) not in names:
            raise BenchError(f"{path} line {number} names no case of the bench: {match.group(1)}")
        if match.group(1) in listed:
            raise BenchError(f"{path} lists {match.group(1)} twice")
        listed[match.group(1)] = match.group(2)
    return listed


def split_failures(failed, listed):
    """The failed cases that are not listed, and the listed ones that failed."""
    unlisted = [(name, message) for name, message in failed if name not in listed]
    known = [(name, message) for name, message in failed if name in listed]
    return unlisted, known


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = sources()
    listed = listed_misses()
    unknowns = run_reset(files, folder)
    failed = run_cases(files, folder)
    unlisted, known = split_failures(failed, listed)
    for name, message in known:
        print(f"listed miss: {name} ({listed[name]}): {message}", file=sys.stderr)
    for name in sorted(set(listed) - {name for name, _ in failed}):
        print(f"listed case passed: {name}", file=sys.stderr)
    for name, message in unlisted:
        print(f"failed: {name}: {message}", file=sys.stderr)
    print(f"failures = {len(unlisted)}")
    print(f"listed_misses = {len(known)}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
