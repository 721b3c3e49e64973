import cocotb
from cocotb.triggers import FallingEdge, RisingEdge

from harness import COLD_RUN, Bench, Verdict, check_lock
from model.tables import CornerTable

ACQ, TRIM = 3, 4
SETTLE_CYCLES = 8
TARGET = 600e6


def band_on_target(table):
    """The band whose mid codes lie nearest the target, and the scale that puts them on it."""
    pvt = min(range(32), key=lambda p: abs(table.frequency(p, 16, 32) - TARGET))
    return pvt, TARGET / table.frequency(pvt, 16, 32)


async def monitor_cycles(dut, stop, record):
    """At every ckr edge: whether ACQ's settling monitor compared on it, and acq after it."""
    sequencer = dut.u_sequencer
    while True:
        await FallingEdge(dut.ckr)
        comparing = (int(sequencer.state.value) == ACQ and int(sequencer.phase_mode.value) == 1
                     and int(sequencer.realign_request.value) == 0)
        await RisingEdge(dut.ckr)
        await FallingEdge(dut.ref_b)
        record.append((comparing, int(sequencer.state.value), int(dut.acq.value)))
        if int(sequencer.state.value) == TRIM or len(record) >= stop:
            return


@cocotb.test()
async def settling_monitor_waits_eight_cycles(dut):
    """A DCO whose mid codes sit on the target: acq holds still from the first compare, and ACQ must
    hand over to TRIM only after acq has stayed within one code of its reference for 8 cycles."""
    table = CornerTable.load("tt")
    pvt, scale = band_on_target(table)
    bench = await Bench(dut, "tt", frequency_scale=scale).start(12.0)
    verdict = Verdict(dut)
    record = []
    await monitor_cycles(dut, 400, record)

    states = [state for _, state, _ in record]
    verdict.check(TRIM in states, "ACQ never handed over to TRIM")
    if TRIM in states:
        exit_edge = states.index(TRIM)
        first = exit_edge
        while first > 0 and record[first - 1][0]:
            first -= 1
        # The monitor's rule on the acq that the logic put out: a move of more than one code from
        # the reference restarts the count. It compares the code set on the edge before, so the
        # codes compared are those after the first compare edge up to the one before the exit.
        reference = record[first - 1][2] if first > 0 else None
        stable = 0
        for _, _, acq in record[first:exit_edge]:
            if reference is None or abs(acq - reference) > 1:
                reference, stable = acq, 0
            else:
                stable += 1
        held = [acq for _, _, acq in record[first:exit_edge]]
        verdict.note(f"band {pvt} scaled by {scale:.4f}: acq over the settling compares {held}")
        verdict.check(stable == SETTLE_CYCLES,
                      f"ACQ left after {stable} cycles with acq within one code, {SETTLE_CYCLES} expected")

    await bench.until(bench.release + COLD_RUN)
    await check_lock(bench, verdict, bench.release, run_end=bench.release + COLD_RUN)
    bench.finish()
    verdict.close()
