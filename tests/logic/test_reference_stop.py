import cocotb
from cocotb.triggers import Edge

from harness import LOCK_LIMIT, Bench, Verdict, microseconds
from model.loop import F_REF, Reference

PERIOD = 1 / F_REF
STOP_LENGTH = 3e-6
# the cold starts at tt raise lock about 3.2 us after the release
STOP_AFTER_RELEASE = 4.5e-6
FALL_LIMIT = 0.3e-6
FALSE_LOCK_LIMIT = 2e-3
# the count check after the return settles for 2 cycles and counts 8, then lock needs 16 more
HELD_LOW_CYCLES = 26
# long enough after the lock returns for the model's phase reference, the mean of 32 edges
SETTLED_RUN = 1e-6


def placed_later():
    """A reference whose stop is placed once the release time is known, so that the alignment of the
    stop does not depend on the cases run before."""
    return Reference(stop=1.0, resume=2.0)


def drift_while_stopped(reference, total):
    def drift(t):
        span = reference.resume - reference.stop
        return total * min(max((t - reference.stop) / span, 0.0), 1.0)
    return drift


async def record_rises(signal, bench, times):
    while True:
        await Edge(signal)
        if signal.value.is_resolvable and int(signal.value) == 1:
            times.append(bench.now())


async def reference_stop(dut, verdict, fcw, drift, offset, length=STOP_LENGTH, label=""):
    """One stop of the reference in lock, placed offset after the release, with the DCO drifting by
    drift over the stop and holding it after; the misses go to verdict under label."""
    reference = placed_later()
    bench = await Bench(dut, "tt", reference=reference, drift=drift_while_stopped(reference, drift)).start(fcw)
    reference.stop = bench.release + offset
    reference.resume = reference.stop + length
    verdict.check(await bench.wait_lock(reference.stop - PERIOD), f"{label}: no lock before the reference stopped")

    await bench.until(reference.resume + PERIOD)
    last_edge = max(t for _, t, _ in bench.analog.edges if t < reference.stop)
    first_back = min(t for _, t, _ in bench.analog.edges if t >= reference.resume)
    rose = await bench.wait_lock(first_back + LOCK_LIMIT)
    end = (bench.now() if rose else first_back + LOCK_LIMIT) + SETTLED_RUN
    await bench.until(end)
    status = await bench.status()

    falls = [t for t, value in bench.lock_changes(last_edge, end) if value != 1]
    fall = falls[0] - last_edge if falls else None
    rises = [t for t, value in bench.lock_changes(first_back, end) if value == 1]
    rise = rises[0] - first_back if rises else None
    relock = bench.lock_time(first_back)
    # lock may stay high while the watchdog waits, up to FALL_LIMIT
    worst = max(bench.false_lock(bench.release, last_edge), bench.false_lock(last_edge + FALL_LIMIT, end))
    error = bench.frequency_error(1e-6, end)
    verdict.note(f"{label}: lock fell {microseconds(fall)} after the last reference edge and rose "
                 f"{microseconds(rise)} after the first edge back, model phase within a step "
                 f"{microseconds(relock)} after it, lock high with the DCO at most {worst * 100:.3f} % off")

    verdict.check(fall is not None and fall <= FALL_LIMIT,
                  f"{label}: lock fell {microseconds(fall)} after the last reference edge, limit 0.3 us")
    held_low = first_back + HELD_LOW_CYCLES * PERIOD
    early = [t for t, value in bench.lock_changes(last_edge, held_low) if value == 1]
    verdict.check(not early, f"{label}: lock rose {microseconds(early[0] - first_back) if early else ''} after the "
                             f"first edge back, before {HELD_LOW_CYCLES} reference cycles")
    verdict.check(rise is not None and rise < LOCK_LIMIT,
                  f"{label}: lock rose {microseconds(rise)} after the first edge back, limit 5 us")
    verdict.check(relock is not None and relock < LOCK_LIMIT,
                  f"{label}: model phase within a step {microseconds(relock)} after the first edge back, limit 5 us")
    dropped = [t for t, value in bench.lock_changes(first_back, end) if rises and t > rises[0] and value != 1]
    verdict.check(not dropped, f"{label}: lock fell again {microseconds(dropped[0] - first_back) if dropped else ''} "
                               "after the first edge back")
    verdict.check(worst <= FALSE_LOCK_LIMIT, f"{label}: lock high with the DCO {worst * 100:.2f} % off, limit 0.2 %")
    verdict.check(abs(error) < 1e-3, f"{label}: DCO {error * 100:+.3f} % from the target over the last us, limit 0.1 %")
    verdict.check(status["ref_lost"], f"{label}: ref_lost not set")
    verdict.check(not status["cal_fail"], f"{label}: cal_fail set, state {status['state']}")
    bench.finish()


async def four_alignments(dut, drift, fcw=10.5):
    verdict = Verdict(dut)
    for shift in range(4):
        await reference_stop(dut, verdict, fcw, drift, STOP_AFTER_RELEASE + shift * PERIOD,
                             label=f"FCW {fcw}, drift {drift * 100:+.0f} %, stop {shift}")
    verdict.close()


@cocotb.test()
async def reference_stop_without_drift(dut):
    """FCW 12, a stop of 2 us."""
    verdict = Verdict(dut)
    await reference_stop(dut, verdict, 12.0, 0.0, 6.915e-6, length=2e-6, label="FCW 12, no drift")
    verdict.close()


@cocotb.test()
async def reference_stop_with_drift(dut):
    """FCW 12, a stop of 2 us with the DCO falling by 8 %, to 552 MHz."""
    verdict = Verdict(dut)
    await reference_stop(dut, verdict, 12.0, -0.08, 6.915e-6, length=2e-6, label="FCW 12, drift -8 %")
    verdict.close()


@cocotb.test()
async def reference_stop_fcw_10_5_drift_minus_8(dut):
    await four_alignments(dut, -0.08)


@cocotb.test()
async def reference_stop_fcw_10_5_drift_minus_3(dut):
    await four_alignments(dut, -0.03)


@cocotb.test()
async def reference_stop_fcw_10_5_without_drift(dut):
    await four_alignments(dut, 0.0)


@cocotb.test()
async def reference_stop_fcw_10_5_drift_plus_3(dut):
    await four_alignments(dut, 0.03)


@cocotb.test()
async def reference_stop_fcw_10_5_drift_plus_8(dut):
    await four_alignments(dut, 0.08)


@cocotb.test()
async def reference_stop_slowest_dco(dut):
    """FCW 9 with the DCO 8 % slow by the end of the stop, 414 MHz, where the watchdog is slowest."""
    verdict = Verdict(dut)
    await reference_stop(dut, verdict, 9.0, -0.08, STOP_AFTER_RELEASE, label="FCW 9, drift -8 %")
    verdict.close()


@cocotb.test()
async def ref_lost_clear_through_calibration(dut):
    """ref_lost is never set from the release through START and calibration: with the DCO 8 % fast at
    ff and FCW 12 and 8 % slow at ss and FCW 9, both locking, and with the ff table doubled, which
    starts the DCO at 1.44 GHz and leaves no band low enough for FCW 12, so calibration fails."""
    verdict = Verdict(dut)
    for corner, scale, fcw, locks in (("ff", 1.08, 12.0, True), ("ss", 0.92, 9.0, True), ("ff", 2.0, 12.0, False)):
        bench = await Bench(dut, corner, frequency_scale=scale).start(fcw)
        lost = []
        watcher = cocotb.start_soon(record_rises(dut.ref_lost, bench, lost))
        limit = bench.release + LOCK_LIMIT
        if locks:
            ended = "lock" if await bench.wait_lock(limit) else None
        else:
            ended = await bench.wait_state({"FAIL"}, limit)
        watcher.kill()
        label = f"{corner}, DCO x{scale}, FCW {fcw}"
        verdict.note(f"{label}: {ended or 'neither lock nor FAIL'} {microseconds(bench.now() - bench.release)} after "
                     f"the release, ref_lost set {len(lost)} times")
        # a short false trip can end before the ref_b domain samples it, so ref_lost is watched directly
        verdict.check(not lost, f"{label}: ref_lost set {microseconds(lost[0] - bench.release) if lost else ''} "
                                "after the release")
        verdict.check(ended is not None, f"{label}: {'no lock' if locks else 'calibration not failed'} within 5 us "
                                         "of the release")
        bench.finish()
    verdict.close()
