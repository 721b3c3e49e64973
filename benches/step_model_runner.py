"""Runs benches/step_model.py under cocotb and Icarus in a folder of its own."""

import contextlib
import json
import os
import sys
import warnings
from pathlib import Path

import logic

BENCHES = Path(__file__).resolve().parent


class StepModelError(RuntimeError):
    pass


def run(folder, data):
    """Run the step in the model on DATA; its result (reference and DCO edges, ckr times) as a dict."""
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        from cocotb.runner import get_runner

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source, result = folder / "step_input.json", folder / "step_output.json"
    source.write_text(json.dumps(data))
    if result.exists():
        result.unlink()
    for path in (str(logic.ROOT), str(BENCHES)):
        if path not in sys.path:
            sys.path.insert(0, path)
    os.environ["STEP_MODEL_INPUT"] = str(source)
    os.environ["STEP_MODEL_OUTPUT"] = str(result)
    runner = get_runner("icarus")
    build = folder / "cocotb"
    try:
        with contextlib.redirect_stdout(sys.stderr):
            runner.build(sources=logic.sources(), hdl_toplevel=logic.TOP, build_dir=build, always=True,
                         timescale=("1ns", "1ps"), log_file=folder / "build.log")
            runner.test(test_module="step_model", hdl_toplevel=logic.TOP, build_dir=build, test_dir=build,
                        results_xml=str(build / "results.xml"), seed=1, log_file=folder / "cocotb.log")
    except SystemExit as error:
        raise StepModelError(f"the step model stopped: {error} (see {folder})") from None
    if not result.exists():
        raise StepModelError(f"the step model wrote no result (see {folder / 'cocotb.log'})")
    try:
        output = json.loads(result.read_text())
        return {"reference": [float(t) for t in output["reference"]], "dco": [float(t) for t in output["dco"]],
                "ckr": {int(cycle): float(t) for cycle, t in output["ckr"].items()}}
    except (ValueError, KeyError, TypeError) as error:
        raise StepModelError(f"the step model's result is garbled: {error}") from None
