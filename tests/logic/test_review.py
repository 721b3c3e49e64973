import math

import cocotb
import numpy as np

from harness import COLD_RUN, Bench, Verdict, check_lock, microseconds
from model.loop import F_REF
from model.tables import CornerTable

TARGET_STEP = 112e-12


async def cold_start(dut, fcw=12.0, run=COLD_RUN, corner="tt", **options):
    bench = await Bench(dut, corner, **options).start(fcw)
    verdict = Verdict(dut)
    await bench.until(bench.release + run)
    await check_lock(bench, verdict, bench.release, run_end=bench.release + run)
    bench.finish()
    verdict.close()


@cocotb.test()
async def dr1_acq_residual_of_one_step(dut):
    """One full ACQ step of frequency error added as ACQ ends: lock within 5 us."""
    bench = await Bench(dut, "tt").start()
    verdict = Verdict(dut)
    verdict.check(await bench.wait_state({"ACQ"}, bench.release + 4e-6) is not None, "ACQ not reached")
    left = await bench.wait_state({"TRIM", "GAIN", "TRK", "FAIL"}, bench.release + 5e-6)
    verdict.check(left is not None, "ACQ did not end")
    pvt, acq, trk = bench.dco.codes
    neighbour = acq + 1 if acq < 31 else acq - 1
    step = abs(bench.table.frequency(pvt, neighbour, trk) / bench.table.frequency(pvt, acq, trk) - 1)
    bench.set_scale(frequency=1 + step)
    verdict.note(f"DCO raised by {step * 100:.3f} % as ACQ left, at codes {bench.dco.codes}")
    await bench.until(bench.release + COLD_RUN)
    await check_lock(bench, verdict, bench.release, run_end=bench.release + COLD_RUN)
    bench.finish()
    verdict.close()


@cocotb.test()
async def dr2_dco_gains_low(dut):
    """ACQ and TRK gains of the DCO at 0.75 of the table."""
    await cold_start(dut, acq_gain=0.75, trk_gain=0.75)


@cocotb.test()
async def dr2_dco_gains_high(dut):
    """ACQ and TRK gains of the DCO at 1.25 of the table."""
    await cold_start(dut, acq_gain=1.25, trk_gain=1.25)


@cocotb.test()
async def dr5_every_fast_count_at_top(dut):
    """Locked at 12 - 4/256, where the count at cks slips one DCO period every 64 reference cycles,
    so vpa_q takes all eight values: no lol, lock held and the phase within one step."""
    fcw = 12 - 4 / 256
    bench = await Bench(dut, "tt").start(fcw)
    verdict = Verdict(dut)
    verdict.check(await bench.wait_lock(bench.release + 6e-6), "no lock")
    start = bench.now() + 0.5e-6
    await bench.until(start + 6e-6)
    values = {count for t, count in bench.analog.counts if t >= start}
    verdict.check(len(values) == 8, f"vpa_q took only {sorted(values)}")
    error = np.max(np.abs(bench.phase_errors(start)))
    verdict.note(f"vpa_q values {sorted(values)}, largest phase error {error * 1e12:.0f} ps")
    verdict.check(error < bench.step(), f"phase error reached {error * 1e12:.0f} ps, limit one step")
    falls = [t for t, value in bench.lock_changes(start) if value != 1]
    verdict.check(not falls, "lock fell")
    verdict.check(not (await bench.status())["lol"], "lol set")
    bench.finish()
    verdict.close()


def band_edge_fcw(edge):
    """FCW nearest inside a band whose chosen edge lies nearest 525 MHz."""
    table = CornerTable.load("tt")
    low, high = min(table.bands, key=lambda band: abs(band[1 if edge == "top" else 0] - 525e6))
    if edge == "top":
        return math.floor(high / F_REF * 256) / 256
    return math.ceil(low / F_REF * 256) / 256


@cocotb.test()
async def dr6_dr7_target_at_band_top(dut):
    await cold_start(dut, band_edge_fcw("top"))


@cocotb.test()
async def dr6_dr7_target_at_band_bottom(dut):
    await cold_start(dut, band_edge_fcw("bottom"))


async def trim_at_end(dut, slowest):
    """TDC step scaled so that the trim code nearest 112 ps is the fastest or the slowest code."""
    table = CornerTable.load("tt")
    steps = [step for step, _ in table.trim.values()]
    scale = TARGET_STEP / (max(steps) if slowest else min(steps))
    bench = await Bench(dut, "tt", step_scale=scale).start()
    verdict = Verdict(dut)
    await bench.until(bench.release + COLD_RUN)
    await check_lock(bench, verdict, bench.release, run_end=bench.release + COLD_RUN)
    step = bench.step()
    verdict.note(f"step scale {scale:.3f}, trim code {int(dut.cs.value)}, {int(dut.va.value)} at {step * 1e12:.1f} ps")
    verdict.check(100e-12 <= step <= 125e-12, f"trim left the step at {step * 1e12:.1f} ps")
    bench.finish()
    verdict.close()


@cocotb.test()
async def dr8_trim_at_slow_end(dut):
    await trim_at_end(dut, slowest=True)


@cocotb.test()
async def dr8_trim_at_fast_end(dut):
    await trim_at_end(dut, slowest=False)


async def acq_near_end(dut, fcw, acq):
    """Cold start in which the DCO moves as ACQ begins, so that the target lies at code acq of the
    band chosen by the search."""
    bench = await Bench(dut, "tt").start(fcw)
    verdict = Verdict(dut)
    verdict.check(await bench.wait_state({"ACQ"}, bench.release + 4e-6) is not None, "ACQ not reached")
    pvt = bench.dco.codes[0]
    scale = fcw * F_REF / bench.table.frequency(pvt, acq, 32)
    bench.set_scale(frequency=scale)
    verdict.note(f"DCO scaled by {scale:.4f} at ACQ entry in band {pvt}")
    await bench.until(bench.release + COLD_RUN)
    await check_lock(bench, verdict, bench.release, run_end=bench.release + COLD_RUN)
    bench.finish()
    verdict.close()


@cocotb.test()
async def dr18_acq_near_bottom(dut):
    await acq_near_end(dut, 12.0, 2)


@cocotb.test()
async def dr18_acq_near_top(dut):
    await acq_near_end(dut, 12.0, 29)


@cocotb.test()
async def dr18_acq_near_bottom_fcw_9(dut):
    await acq_near_end(dut, 9.0, 2)


@cocotb.test()
async def r1_no_dead_zone(dut):
    """Locked at a fractional FCW while the DCO drifts by 0.05 % over 10 us: lock holds and the
    phase stays within one step."""
    fcw = 11 + 37 / 256
    drift_start = 6.1e-6

    def drift(t):
        return -5e-4 * min(max((t - drift_start) / 10e-6, 0.0), 1.0)

    bench = await Bench(dut, "tt", drift=drift).start(fcw)
    verdict = Verdict(dut)
    verdict.check(await bench.wait_lock(drift_start), "no lock before the drift")
    await bench.until(drift_start + 12e-6)
    error = np.max(np.abs(bench.phase_errors(drift_start)))
    verdict.note(f"largest phase error {error * 1e12:.0f} ps")
    verdict.check(error < bench.step(), f"phase error reached {error * 1e12:.0f} ps, limit one step")
    falls = [t for t, value in bench.lock_changes(drift_start) if value != 1]
    verdict.check(not falls, f"lock fell at {microseconds(falls[0]) if falls else ''}")
    verdict.check(not (await bench.status())["lol"], "lol set")
    bench.finish()
    verdict.close()


@cocotb.test()
async def r6_fcw_9(dut):
    await cold_start(dut, 9.0, run=12e-6)
