import json

import cocotb
import numpy as np

from harness import AT_ONCE, COLD_RUN, FILT, REGT, Bench, Verdict, check_lock, microseconds
from model.loop import F_REF
from model.tables import CASES

# the reference phase takes the new FCW 0 to 5 reference cycles after the write edge, through the
# register handshake
HANDSHAKE_CYCLES = range(6)
SETTLED_CYCLES = 32
FILT_TABLE = json.loads((CASES / "filt_table.json").read_text())
FILT_RESET = 0x2A3
# half the TRK range, 31.5 codes, in 1/256 of the FCW times regT in Q12.4
HALF_RANGE = 129024
# the blank lasts at most 256 cycles, so a step has settled well within 6 us
STEP_SETTLE = 6e-6


def standing_error(bench, write, old, new, end):
    """Change of the DCO phase against the reference phase from before the write to the end of the
    run, in s, for each handshake delay."""
    records = [r for r in bench.analog.edges if r[1] <= end]
    n = np.array([r[0] for r in records], dtype=float)
    phase = np.array([r[2] for r in records])
    written = min(records, key=lambda r: abs(r[1] - write))[0]
    before = n <= written
    errors = []
    for delay in HANDSHAKE_CYCLES:
        start = written + delay
        reference = np.where(n < start, n * old, start * old + (n - start) * new)
        error = phase - reference
        errors.append(np.mean(error[-SETTLED_CYCLES:]) - np.mean(error[before][-SETTLED_CYCLES:]))
    return [e / (new * F_REF) for e in errors]


@cocotb.test()
async def fcw_step_inside_trk_range(dut):
    """12 to 12 - 4/256 in lock: lock holds, no lol, and the standing phase error returns to zero."""
    bench = await Bench(dut, "tt").start()
    verdict = Verdict(dut)
    locked = await bench.wait_lock(bench.release + 6e-6)
    verdict.check(locked, "no lock before the step")
    await bench.wait(1e-6)
    await bench.set_fcw(12 - 4 / 256)
    write = bench.fcw_written
    await bench.wait(6e-6)
    end = bench.now()
    falls = [t for t, value in bench.lock_changes(write) if value != 1]
    verdict.check(not falls, f"lock fell at {microseconds(falls[0] - write) if falls else ''} after the step")
    status = await bench.status()
    verdict.check(not status["lol"], "lol set by the step")
    errors = standing_error(bench, write, 12.0, 12 - 4 / 256, end)
    verdict.note("standing phase error with the FCW taken 0 to 5 cycles after the write edge: " + ", ".join(f"{e * 1e12:.0f}" for e in errors) + " ps")
    error = min(errors, key=abs)
    step = bench.step()
    verdict.check(abs(error) < step, f"standing phase error {error * 1e12:.0f} ps, limit one step ({step * 1e12:.0f} ps)")
    bench.finish()
    verdict.close()


@cocotb.test()
async def fcw_step_beyond_half_trk_range(dut):
    """12 to 11.5 in lock: lock falls at once and the loop relocks at 11.5."""
    bench = await Bench(dut, "tt").start()
    verdict = Verdict(dut)
    verdict.check(await bench.wait_lock(bench.release + 6e-6), "no lock before the step")
    await bench.wait(1e-6)
    await bench.set_fcw(11.5)
    write = bench.fcw_written
    await bench.until(write + COLD_RUN)
    falls = [t for t, value in bench.lock_changes(write) if value != 1]
    verdict.note(f"lock changes after the write: {[(round((t - write) * 1e9), v) for t, v in bench.lock_changes(write)]} (ns, level)")
    verdict.check(falls and falls[0] - write < AT_ONCE,
                  f"lock fell {microseconds(falls[0] - write) if falls else 'never'} after the write, limit 100 ns")
    await check_lock(bench, verdict, write, 11.5, run_end=write + COLD_RUN)
    bench.finish()
    verdict.close()


def largest_step(regt, tv256, word=FILT_RESET):
    """Largest FCW step in TRK, in 1/256: half the TRK range, what the blank holds at this FILT and
    T_V (tv256 in 1/256 TDC step), and what the count check holds."""
    entry = next((item for item in FILT_TABLE["accepted"] if item["word"] == word), None)
    if entry is None:
        raise ValueError(f"FILT {word:#05x} is not in the accepted table")
    return min(HALF_RANGE // regt, entry["step_constant"] // tv256, FILT_TABLE["count_limit"])


async def largest_step_down_and_up(dut, corner, gain, word=FILT_RESET):
    """Locked at 12, the largest accepted step down, settled, then back up: no lol, lock held, TRK kept.
    The TRK gain moves to gain times the table after lock, about the codes in use so that the
    frequency does not jump: a loop-gain error that GAIN did not see."""
    bench = await Bench(dut, corner).start()
    verdict = Verdict(dut)
    if word != FILT_RESET:
        # the register block leaves reset two ref_b edges after the release
        await bench.cycles(2)
        await bench.write(FILT, word)
    verdict.check(await bench.wait_lock(bench.release + COLD_RUN), "no lock before the step")
    pvt, acq, trk = bench.dco.codes
    held = bench.table.period(pvt, acq, trk) / bench.table.period(pvt, acq, trk, trk_gain=gain)
    bench.set_scale(frequency=bench.dco.frequency_scale * held, trk_gain=gain)
    await bench.wait(1e-6)
    regt = await bench.read(REGT)
    # T_V at the swept ratio, which the step limit divides; no register shows it
    tv256 = int(dut.u_sequencer.tv_swept.value)
    distance = largest_step(regt, tv256, word)
    verdict.note(f"{corner}, DCO gains x{gain}, FILT {word:#05x}: regT {regt / 16:.2f}, T_V {tv256 / 256:.2f} "
                 f"steps, largest step {distance}/256")
    verdict.check(distance > 0, "no step is accepted")

    await bench.set_fcw(12 - distance / 256)
    down = bench.fcw_written
    await bench.wait(STEP_SETTLE)
    await bench.set_fcw(12.0)
    await bench.wait(STEP_SETTLE)

    falls = [t for t, value in bench.lock_changes(down) if value != 1]
    verdict.check(not falls, f"lock fell {microseconds(falls[0] - down) if falls else ''} after the step down")
    status = await bench.status()
    verdict.check(not status["lol"], "lol set by the steps")
    verdict.check(status["state"] == "TRK", f"the loop left TRK, state {status['state']}")
    bench.finish()
    verdict.close()


@cocotb.test()
async def largest_step_tt(dut):
    await largest_step_down_and_up(dut, "tt", 1.0)


@cocotb.test()
async def largest_step_tt_gain_low(dut):
    await largest_step_down_and_up(dut, "tt", 0.75)


@cocotb.test()
async def largest_step_tt_gain_high(dut):
    await largest_step_down_and_up(dut, "tt", 1.25)


@cocotb.test()
async def largest_step_ss(dut):
    await largest_step_down_and_up(dut, "ss", 1.0)


@cocotb.test()
async def largest_step_ss_gain_low(dut):
    await largest_step_down_and_up(dut, "ss", 0.75)


@cocotb.test()
async def largest_step_ss_gain_high(dut):
    await largest_step_down_and_up(dut, "ss", 1.25)


@cocotb.test()
async def largest_step_ff(dut):
    await largest_step_down_and_up(dut, "ff", 1.0)


@cocotb.test()
async def largest_step_ff_gain_low(dut):
    await largest_step_down_and_up(dut, "ff", 0.75)


@cocotb.test()
async def largest_step_ff_gain_high(dut):
    await largest_step_down_and_up(dut, "ff", 1.25)


@cocotb.test()
async def largest_step_ss_filt_integral_halved(dut):
    """rho_T 1/2048, where the blank and not the TRK range sets the largest step."""
    await largest_step_down_and_up(dut, "ss", 1.0, 0x2B3)
