"""Runs benches/step_model.py under cocotb and Icarus in a folder of its own."""

import json
from pathlib import Path

import logic

BENCHES = Path(__file__).resolve().parent


class StepModelError(RuntimeError):
    pass


def run(folder, data):
    """Run the step in the model on DATA; its result (reference and DCO edges, ckr times) as a dict."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    source, result = folder / "step_input.json", folder / "step_output.json"
    source.write_text(json.dumps(data))
    if result.exists():
        result.unlink()
    try:
        failed = logic.run_cocotb(logic.sources(), folder, ["step_model"], [("step_model", "transistor_step")],
                                  paths=[BENCHES], extra_env={"STEP_MODEL_INPUT": str(source),
                                                              "STEP_MODEL_OUTPUT": str(result)})
    except logic.BenchError as error:
        raise StepModelError(str(error)) from None
    if failed:
        raise StepModelError(f"the step model failed: {failed[0][1]} (see {folder / 'cocotb.log'})")
    if not result.exists():
        raise StepModelError(f"the step model wrote no result (see {folder / 'cocotb.log'})")
    try:
        output = json.loads(result.read_text())
        return {"reference": [float(t) for t in output["reference"]], "dco": [float(t) for t in output["dco"]],
                "ckr": {int(cycle): float(t) for cycle, t in output["ckr"].items()},
                "trace": {int(cycle): {"phe": float(line["phe"]), "trk": int(line["trk"]), "fcw": float(line["fcw"])}
                          for cycle, line in output["trace"].items()}}
    except (ValueError, KeyError, TypeError) as error:
        raise StepModelError(f"the step model's result is garbled: {error}") from None
