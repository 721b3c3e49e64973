import cocotb

from harness import Bench, Verdict, check_lock, microseconds
from model.loop import Reference

STOP = 7.005e-6
RETURN = STOP + 2e-6
WATCHDOG_LIMIT = 1.2e-6
HELD_LOW_CYCLES = 24
RUN_AFTER_RETURN = 6e-6


def drift_during_stop(total):
    def drift(t):
        return total * min(max((t - STOP) / (RETURN - STOP), 0.0), 1.0)
    return drift


async def reference_stop(dut, drift):
    reference = Reference(stop=STOP, resume=RETURN)
    bench = await Bench(dut, "tt", reference=reference, drift=drift).start()
    verdict = Verdict(dut)
    verdict.check(await bench.wait_lock(STOP - 0.5e-6), "no lock before the reference stopped")

    await bench.until(RETURN)
    seen = [await bench.status() for _ in range(8)]
    verdict.check(any(status["ref_lost"] for status in seen), "ref_lost not set after the return")
    await bench.until(RETURN + RUN_AFTER_RETURN)
    end = bench.now()

    last_edge = max(t for _, t, _ in bench.analog.edges if t < STOP)
    falls = [t for t, value in bench.lock_changes(last_edge) if value != 1]
    fall = falls[0] if falls else None
    verdict.note(f"lock changes from the last edge: {[(round((t - last_edge) * 1e6, 3), v) for t, v in bench.lock_changes(last_edge)]} (us, level)")
    verdict.check(fall is not None and fall - last_edge <= WATCHDOG_LIMIT,
                  f"lock fell {microseconds(fall - last_edge) if fall else 'never'} after the last reference edge, limit 1.2 us")
    if fall is not None:
        back = min(t for _, t, _ in bench.analog.edges if t >= RETURN)
        early = [t for t, value in bench.lock_changes(fall, back + HELD_LOW_CYCLES * reference.period) if value == 1]
        verdict.check(not early, f"lock rose {microseconds(early[0] - back) if early else ''} after the first edge "
                                 f"back, before {HELD_LOW_CYCLES} reference cycles")
    # the watchdog needs up to WATCHDOG_LIMIT to see the stop, and lock may stay high that long
    worst = max(bench.false_lock(bench.release, last_edge), bench.false_lock(last_edge + WATCHDOG_LIMIT, end))
    verdict.check(worst <= 2e-3, f"lock high with the DCO {worst * 100:.2f} % off the target, limit 0.2 %")
    await check_lock(bench, verdict, RETURN, run_end=end)
    bench.finish()
    verdict.close()


@cocotb.test()
async def reference_stop_without_drift(dut):
    await reference_stop(dut, None)


@cocotb.test()
async def reference_stop_with_drift(dut):
    """The DCO falls by 8 % while the reference is away, to 552 MHz at FCW 12."""
    await reference_stop(dut, drift_during_stop(-0.08))
