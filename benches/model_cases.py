import json
import math
import os
from pathlib import Path

import cocotb
import numpy as np

from harness import COLD_RUN, FILT, Bench
from model.loop import F_REF, Reference

TABLE = os.environ.get("MODEL_TABLE", "")
RESULTS = Path(os.environ.get("MODEL_RESULTS", "."))
PLAN = json.loads(os.environ.get("MODEL_PLAN", "{}"))


class Modulation:
    """Delay of the reference edge due at t, a sine that starts at zero phase in each segment."""

    def __init__(self):
        self.segments = []

    def add(self, start, frequency, amplitude, periods):
        stop = start + periods / frequency
        self.segments.append((start, stop, frequency, amplitude))
        return stop

    def __call__(self, t):
        for start, stop, frequency, amplitude in self.segments:
            if start <= t < stop:
                return amplitude * math.sin(2 * math.pi * frequency * (t - start))
        return 0.0


def save(name, data):
    RESULTS.mkdir(parents=True, exist_ok=True)
    (RESULTS / f"{name}.json").write_text(json.dumps(data, indent=1) + "\n")


@cocotb.test()
async def cold_starts(dut):
    """A cold start at each code of MODEL_LOCK_CODES, each from its own reset; a code that never locks fails
    the case only after every code has run."""
    codes = json.loads(os.environ.get("MODEL_LOCK_CODES", "[]"))
    assert codes, "no FCW codes given for the cold starts"
    unlocked = []
    for code in codes:
        fcw = code / 256
        bench = await Bench(dut, TABLE).start(fcw)
        await bench.until(bench.release + COLD_RUN)
        locked = bench.lock_time()
        data = {"code": code, "fcw": fcw, "lock_time_s": locked, "step_s": bench.step(),
                "lock_output": bench.lock_output(), "frequency_error": bench.frequency_error(1e-6)}
        status = await bench.status()
        save(f"lock_fcw_{code:03x}", dict(data, state=status["state"], cal_fail=status["cal_fail"]))
        bench.finish()
        if locked is None:
            unlocked.append(f"0x{code:03x} ({status['state']})")
    assert not unlocked, f"the model never locked at FCW {', '.join(unlocked)}"


@cocotb.test()
async def transfer_fcw_12(dut):
    fcw = 12.0
    modulation = Modulation()
    bench = await Bench(dut, TABLE, reference=Reference(modulation=modulation)).start(fcw)
    reference = bench.analog.reference
    extra = {}
    if "filt" in PLAN:
        # the register block leaves reset two ref_b edges after the release
        await bench.cycles(2)
        await bench.write(FILT, PLAN["filt"])
        extra["filt"] = await bench.read(FILT)
    if PLAN.get("trk_start"):
        await bench.wait_state({"TRK", "FAIL"}, bench.release + COLD_RUN)
        extra["trk_start_s"] = bench.now() - bench.release
    await bench.until(bench.release + COLD_RUN)
    locked = bench.lock_time()
    assert locked is not None, "the model never locked at FCW 12 before the modulation"
    if "trk_start_s" in extra:
        extra["lock_after_trk_s"] = bench.lock_time(bench.release + extra["trk_start_s"])
    step = bench.step()
    codes_locked = bench.dco.codes

    # a gain error of the loop: the TRK bank moves against the regT that GAIN measured
    if "loop_gain" in PLAN:
        bench.set_scale(trk_gain=PLAN["loop_gain"])

    # one segment per frequency, settling periods first, all in one lock
    start = first = bench.now() + 100e-9
    amplitude = PLAN["amplitude_steps"] * step
    segments = []
    for frequency in PLAN["frequencies_hz"]:
        settle = max(1, math.ceil(PLAN["settle_s"] * frequency))
        measured = max(PLAN["min_periods"], math.ceil(PLAN["measure_s"] * frequency))
        begin = start + settle / frequency
        start = modulation.add(start, frequency, amplitude, settle + measured)
        segments.append((frequency, amplitude, begin, start))
    await bench.until(start + 100e-9)

    # DCO delay against the unmodulated reference grid, on the grid times themselves
    edges = bench.analog.edges
    moved = [(t - reference.due(n), modulation(reference.due(n))) for n, t, _ in edges]
    runs = []
    for frequency, amplitude, begin, stop in segments:
        indices = [n for n, _, _ in edges if begin <= reference.due(n) < stop]
        due = np.array([reference.due(n) for n in indices])
        phase = np.array([bench.dco.phase(t) for t in due])
        dco_delay = -(phase - np.array(indices) * fcw) / (fcw * F_REF)
        runs.append({"frequency_hz": frequency, "amplitude_s": amplitude, "start_s": begin, "stop_s": stop,
                     "time_s": due.tolist(), "reference_delay_s": [modulation(t) for t in due],
                     "dco_delay_s": (dco_delay - dco_delay.mean()).tolist()})
    status = await bench.status()
    save("transfer", {"fcw": fcw, "lock_time_s": locked, "step_s": step,
                      "edge_shift_error_s": max(abs(a - b) for a, b in moved),
                      "edge_shift_max_s": max(abs(a) for a, _ in moved),
                      "codes_locked": codes_locked,
                      "recentring": [codes for t, codes in bench.analog.code_changes
                                     if t >= first and codes[:2] != codes_locked[:2]],
                      "state": status["state"], "lol": status["lol"], "runs": runs, **extra})
    bench.finish()
    assert status["state"] == "TRK", f"the loop left TRK during the modulation, state {status['state']}"
