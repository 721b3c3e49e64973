"""The transistor run's FCW step in the loop model, as a cocotb test around adpll_ctrl.

The test reads its table and presets from the json file named by $STEP_MODEL_INPUT and writes the
model's reference and DCO edges to $STEP_MODEL_OUTPUT. It starts the logic in TRK the way the
co-simulation wrapper (rtl/adpll_cosim.sv) does, so both runs begin from the same state.
"""

import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.handle import Force, Release
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.analog import Analog  # noqa: E402
from model.loop import Reference  # noqa: E402

HELD_RESETS = ("ckr_rst_n", "lock_rst_n", "ckv8_rst_n", "gap_n")
RELEASED = ("ckr_release",) + HELD_RESETS
RHO_RESET = 10
REGA_RESET = 2048


class LoopTable:
    """The DCO around the preset codes, from the loop bench's trk table shifted by the DCO's offset
    in the loop, and the TDC at the trim code of the run. Until the release the logic is held in
    reset and shows mid-scale codes, which take the preset codes' period; after it, other codes are
    refused."""

    def __init__(self, data):
        self.pvt = data["pvt"]
        self.acq = data["acq"]
        self.trk_codes = [float(code) for code in data["trk_codes"]]
        self.trk_hz = [float(value) + data["offset_hz"] for value in data["trk_hz"]]
        self.pivot = float(data.get("trk_pivot", self.trk_codes[len(self.trk_codes) // 2]))
        if any(b <= a for a, b in zip(self.trk_codes, self.trk_codes[1:])) or any(
                b <= a for a, b in zip(self.trk_hz, self.trk_hz[1:])):
            raise ValueError("the trk table must rise with the code")
        self.chosen_trim = (data["cs"], data["va"])
        self.step_s = data["step_s"]
        self.window_s = data["window_s"]
        self.smp_delay = data["smp_delay_s"]
        self.released = False

    def _trk_hz(self, trk):
        codes, values = self.trk_codes, self.trk_hz
        if not codes[0] <= trk <= codes[-1]:
            raise ValueError(f"trk {trk} lies outside the measured table")
        for low, high, f_low, f_high in zip(codes, codes[1:], values, values[1:]):
            if trk <= high:
                return f_low + (f_high - f_low) * (trk - low) / (high - low)
        return values[-1]

    def period(self, pvt, acq, trk, acq_gain=1.0, trk_gain=1.0):
        if not self.released:
            return 1.0 / self._trk_hz(self.trk_codes[len(self.trk_codes) // 2])
        if (pvt, acq) != (self.pvt, self.acq) or acq_gain != 1.0:
            raise ValueError(f"the step model knows only pvt {self.pvt}, acq {self.acq}")
        # a scaled bank turns about the pivot, so that the preset still runs at its own frequency
        pivot = self._trk_hz(self.pivot)
        return 1.0 / (pivot + trk_gain * (self._trk_hz(trk) - pivot))

    def step(self, cs, va):
        self._check(cs, va)
        return self.step_s

    def window(self, cs, va):
        self._check(cs, va)
        return self.window_s

    def _check(self, cs, va):
        if (cs, va) != self.chosen_trim:
            raise ValueError(f"the step model knows only trim {self.chosen_trim}")


def load_state(dut, preset, fcw):
    """The state that calibration would have left, as the wrapper's load_state sets it."""
    tv256 = round(preset["tv_steps"] * 256)
    trim = (preset["cs"] << 2) | preset["va"]
    regt = round(preset["regt"] * 16)
    fields = (fcw << 43) | (REGA_RESET << 27) | (regt << 11) | (RHO_RESET << 7) | (trim << 2)

    registers, handshake, sequencer = dut.u_registers, dut.u_fields, dut.u_sequencer
    registers.fcw.value = fcw
    registers.regt.value = regt
    registers.trim.value = trim
    registers.trim_auto.value = 0
    registers.gain_auto.value = 0
    handshake.held.value = fields
    handshake.ckr_fields.value = fields
    handshake.ckr_valid.value = 1

    sequencer.state.value = 6
    sequencer.pvt.value = preset["pvt"]
    sequencer.acq.value = preset["acq"]
    sequencer.acq_settled.value = preset["acq"]
    sequencer.trim.value = trim
    sequencer.trimmed.value = 1
    sequencer.tv_swept.value = tv256
    sequencer.reciprocal_held.value = (2 ** 25 // tv256 + 1) // 2
    sequencer.reciprocal.value = (2 ** 25 // tv256 + 1) // 2
    sequencer.reciprocal_valid.value = 1
    sequencer.held_valid.value = 1
    sequencer.regt_used.value = regt
    sequencer.half_bound.value = min(1023, 129024 // regt) if regt else 1023
    sequencer.far_valid.value = 1
    sequencer.step_limit.value = min(55, 226492 // tv256)
    sequencer.step_valid.value = 1
    sequencer.fcw_prev.value = fcw
    sequencer.realign_request.value = preset["realign"]
    sequencer.long_window.value = 1
    sequencer.window_start.value = 1
    sequencer.u_filter.integral.value = round(preset["trk"] * 2 ** 24)
    sequencer.u_filter.trk.value = round(preset["trk"])


def step_fcw(dut, fcw):
    dut.u_registers.fcw.value = fcw
    for handle in (dut.u_fields.held, dut.u_fields.ckr_fields):
        word = int(handle.value)
        handle.value = (word & ~(0xFFF << 43)) | (fcw << 43)


def phase_step(data):
    """The transistor run's reference: every edge from phase_step_edge on late by phase_step_s."""
    late, first = float(data["phase_step_s"]), float(data["first_reference_s"])
    threshold = first + (int(data["phase_step_edge"]) - 0.5) * Reference().period
    return lambda due: late if due >= threshold else 0.0


@cocotb.test()
async def transistor_step(dut):
    data = json.loads(Path(os.environ["STEP_MODEL_INPUT"]).read_text())
    preset = data["preset"]
    table = LoopTable(data["table"])
    fcw_start = round(preset["fcw_start"] * 256)
    fcw_final = round(preset["fcw_final"] * 256)

    dut.rst_n.value = 1
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    # until the release the line sees the preset trim, as in the wrapper
    dut.cs.value = Force(preset["cs"])
    dut.va.value = Force(preset["va"])
    dut.dco_on.value = Force(0)
    for name in RELEASED:
        getattr(dut, name).value = Force(0)
    # the ref_b domain is reset once and then runs, as in the wrapper
    dut.ref_rst_n.value = Force(0)
    await Timer(1, "ps")
    dut.ref_rst_n.value = Force(1)

    # a later start moves the model's DCO against the reference, to where the transistors' DCO sat
    analog = Analog(dut, table, reference=Reference(first=data["first_reference_s"], modulation=phase_step(data)),
                    start_delay=data.get("dco_delay_s", 0.0), trk_gain=data.get("trk_gain", 1.0))
    analog.start()

    # the ring starts on the first reference edge, and the state is loaded on a falling edge of ckr
    await RisingEdge(dut.ref_b)
    dut.dco_on.value = Force(1)
    while True:
        await FallingEdge(dut.ckr)
        if analog.time() >= preset["release_ns"] * 1e-9:
            break
    load_state(dut, preset, fcw_start)
    table.released = True
    dut.cs.value = Release()
    dut.va.value = Release()
    for name in RELEASED:
        getattr(dut, name).value = Force(1)

    cycle = 0
    released = False
    ckr_times = {}
    trace = {}
    while analog.time() < data["stop_s"]:
        await RisingEdge(dut.ckr)
        cycle += 1
        ckr_times[cycle] = analog.time()
        used = int(dut.u_sequencer.fcw.value)
        if cycle == 2 and not released:
            await Timer(100, "ps")
            for name in HELD_RESETS + ("ref_rst_n",):
                getattr(dut, name).value = Release()
            released = True
        await FallingEdge(dut.ckr)
        # as the wrapper's trace line: PHE in reference periods, trk and the FCW taken at the rising edge
        trace[cycle] = {"phe": dut.u_sequencer.phase_error.value.signed_integer / 256.0,
                        "trk": int(dut.trk.value), "fcw": used / 256.0}
        if cycle + 1 >= preset["fcw_cycle"] and int(dut.u_sequencer.fcw.value) != fcw_final:
            step_fcw(dut, fcw_final)

    stop = analog.time()
    analog.stop()
    result = {
        "reference": [t for _, t, _ in analog.edges],
        "dco": [float(t) for t in analog.dco.rising_edges(0.0, stop)],
        "ckr": ckr_times,
        "trace": trace,
        "codes": [(t, list(codes)) for t, codes in analog.code_changes],
        "sim_ps": get_sim_time("ps"),
    }
    if not result["dco"] or any(math.isnan(t) for t in result["dco"]):
        raise AssertionError("the model's DCO gave no edges")
    Path(os.environ["STEP_MODEL_OUTPUT"]).write_text(json.dumps(result))
