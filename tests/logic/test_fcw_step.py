import cocotb
import numpy as np

from harness import AT_ONCE, COLD_RUN, Bench, Verdict, check_lock, microseconds
from model.loop import F_REF

# the reference phase takes the new FCW 0 to 5 reference cycles after the write edge, through the
# register handshake
HANDSHAKE_CYCLES = range(6)
SETTLED_CYCLES = 32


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
