import cocotb

from harness import Bench, Verdict, microseconds
from model.tables import CornerTable

HELD_CYCLES = 50
FAIL_LIMIT = 10e-6


async def calibration_failure(dut, **options):
    bench = await Bench(dut, "tt", **options).start()
    verdict = Verdict(dut)
    failed_at = None
    while bench.now() < bench.release + FAIL_LIMIT:
        if (await bench.status())["cal_fail"]:
            failed_at = bench.now()
            break
    verdict.note(f"cal_fail seen {microseconds(failed_at - bench.release) if failed_at else 'never'} after release")
    verdict.check(failed_at is not None, f"no cal_fail within {microseconds(FAIL_LIMIT)} of reset release")
    if failed_at is not None:
        codes = await bench.codes()
        held_from = bench.now()
        await bench.cycles(HELD_CYCLES)
        later = await bench.codes()
        verdict.check(later == codes, f"CODES moved from {codes} to {later} after cal_fail")
        moved = [c for t, c in bench.analog.code_changes if t >= held_from]
        verdict.check(not moved, f"the DCO codes moved after cal_fail: {moved[:3]}")
    rises = [t for t, value in bench.lock_changes(bench.release) if value == 1]
    verdict.check(not rises, f"lock asserted at {microseconds(rises[0] - bench.release) if rises else ''}")
    bench.finish()
    verdict.close()


@cocotb.test()
async def calibration_dco_out_of_reach(dut):
    """The whole DCO range scaled so that its top is 570 MHz, against 600 MHz at FCW 12."""
    table = CornerTable.load("tt")
    top = max(high for _, high in table.bands)
    await calibration_failure(dut, frequency_scale=570e6 / top)


@cocotb.test()
async def calibration_tdc_out_of_trim(dut):
    """The TDC step scaled so that the slowest trim code gives 95 ps."""
    table = CornerTable.load("tt")
    slowest = max(step for step, _ in table.trim.values())
    await calibration_failure(dut, step_scale=95e-12 / slowest)
