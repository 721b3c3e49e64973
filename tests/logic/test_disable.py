import cocotb

from harness import AT_ONCE, COLD_RUN, CTRL, CTRL_RESET, Bench, Verdict, check_lock, microseconds


@cocotb.test()
async def dco_disabled_in_lock(dut):
    """CTRL.en cleared in lock: lock falls within one reference cycle and the DCO stops; set again,
    the loop starts over and relocks."""
    bench = await Bench(dut, "tt").start()
    verdict = Verdict(dut)
    verdict.check(await bench.wait_lock(bench.release + 6e-6), "no lock before the DCO was disabled")
    await bench.wait(1e-6)
    await bench.write(CTRL, CTRL_RESET & ~1)
    disabled = bench.written
    await bench.cycles(4)
    falls = [t for t, value in bench.lock_changes(disabled) if value != 1]
    verdict.note(f"lock fell {microseconds(falls[0] - disabled) if falls else 'never'} after the write")
    verdict.check(falls and falls[0] - disabled <= bench.analog.reference.period + 1e-12,
                  f"lock fell {microseconds(falls[0] - disabled) if falls else 'never'} after the write, "
                  "limit one reference cycle")
    verdict.check(not bench.dco.running, "the DCO still runs")

    await bench.wait(1e-6)
    await bench.write(CTRL, CTRL_RESET)
    enabled = bench.written
    await bench.until(enabled + COLD_RUN)
    await check_lock(bench, verdict, enabled, run_end=enabled + COLD_RUN)
    bench.finish()
    verdict.close()


@cocotb.test()
async def fcw_rewritten_9_to_12(dut):
    """FCW 9 to 12 in lock: lock falls at once and the loop relocks at 12."""
    bench = await Bench(dut, "tt").start(9.0)
    verdict = Verdict(dut)
    verdict.check(await bench.wait_lock(bench.release + 6e-6), "no lock at FCW 9")
    await bench.wait(1e-6)
    await bench.set_fcw(12.0)
    write = bench.fcw_written
    await bench.until(write + COLD_RUN)
    falls = [t for t, value in bench.lock_changes(write) if value != 1]
    verdict.note(f"lock fell {microseconds(falls[0] - write) if falls else 'never'} after the write")
    verdict.check(falls and falls[0] - write < AT_ONCE,
                  f"lock fell {microseconds(falls[0] - write) if falls else 'never'} after the write, limit 100 ns")
    await check_lock(bench, verdict, write, 12.0, run_end=write + COLD_RUN)
    bench.finish()
    verdict.close()
