import cocotb

from harness import Bench, Verdict, microseconds

DRIFT_START = 6.1e-6


def ramp(total, duration):
    def drift(t):
        return total * min(max((t - DRIFT_START) / duration, 0.0), 1.0)
    return drift


async def drift_run(dut, total, duration, after):
    bench = await Bench(dut, "tt", drift=ramp(total, duration)).start()
    verdict = Verdict(dut)
    verdict.check(await bench.wait_lock(DRIFT_START), "no lock before the drift")
    await bench.until(DRIFT_START + duration + after)
    end = bench.now()
    error = bench.frequency_error(1e-6, end)
    verdict.note(f"lock changes: {[(round(t * 1e6, 3), v) for t, v in bench.lock_changes(bench.release)]} (us, level)")
    verdict.check(abs(error) < 1e-3, f"DCO {error * 100:+.3f} % from the target at the end, limit 0.1 %")
    verdict.check(bench.lock_output() == 1, "lock low at the end")
    worst = bench.false_lock(bench.release, end)
    verdict.check(worst <= 2e-3, f"lock high with the DCO {worst * 100:.2f} % off the target, limit 0.2 %")
    return bench, verdict


@cocotb.test()
async def drift_within_band(dut):
    """The DCO falls by 1 % over 40 us in lock: lock holds and lol stays clear."""
    bench, verdict = await drift_run(dut, -0.01, 40e-6, 2e-6)
    falls = [t for t, value in bench.lock_changes(DRIFT_START) if value != 1]
    verdict.check(not falls, f"lock fell {microseconds(falls[0] - DRIFT_START) if falls else ''} into the drift")
    status = await bench.status()
    verdict.check(not status["lol"], "lol set")
    bench.finish()
    verdict.close()


@cocotb.test()
async def drift_across_band(dut):
    """The DCO rises by 5 % over 60 us in lock: exactly one declared relock."""
    bench, verdict = await drift_run(dut, 0.05, 60e-6, 4e-6)
    changes = bench.lock_changes(DRIFT_START)
    falls = [t for t, value in changes if value != 1]
    rises = [t for t, value in changes if value == 1]
    verdict.check(len(falls) == 1 and len(rises) == 1 and rises[0] > falls[0],
                  f"lock fell {len(falls)} times and rose {len(rises)} times during the drift, once each expected")
    bench.finish()
    verdict.close()
