import cocotb

from harness import COLD_RUN, REGT, Bench, Verdict, check_lock
from model.loop import F_REF

REGT_MIN, REGT_MAX = 833, 62686
# REGT is Q12.4
REGT_ONE = 16
REGT_TOLERANCE = 0.05


def trk_gain(dco, codes):
    """Slope of the model's DCO in Hz a TRK code at codes, its own ACQ and TRK gains included, from
    the codes either side (one side at the ends of the bank)."""
    pvt, acq, trk = codes
    low, high = max(trk - 1, 0), min(trk + 1, 63)
    period = dco.table.period
    return ((1 / period(pvt, acq, high, dco.acq_gain, dco.trk_gain)
             - 1 / period(pvt, acq, low, dco.acq_gain, dco.trk_gain)) / (high - low))


async def cold_start_regt(dut, corner, fcw, gain):
    """Cold start with the DCO's ACQ and TRK gains both scaled: lock within 5 us, and REGT, which
    GAIN measures, strictly inside its range and within 5 % of f_ref / K_TRK."""
    bench = await Bench(dut, corner, acq_gain=gain, trk_gain=gain).start(fcw)
    verdict = Verdict(dut)
    await bench.until(bench.release + COLD_RUN)
    await check_lock(bench, verdict, bench.release, run_end=bench.release + COLD_RUN)

    regt = await bench.read(REGT)
    codes = bench.dco.codes
    slope = trk_gain(bench.dco, codes)
    pvt, acq, trk = codes
    low, high = max(trk - 1, 0), min(trk + 1, 63)
    table_slope = (bench.table.frequency(pvt, acq, high) - bench.table.frequency(pvt, acq, low)) / (high - low) * gain
    expected = F_REF / slope
    error = regt / REGT_ONE / expected - 1
    verdict.note(f"codes {codes}, K_TRK {slope / 1e3:.1f} kHz a code ({table_slope / 1e3:.1f} kHz as the table's "
                 f"slope times {gain}), REGT {regt:#06x} = {regt / REGT_ONE:.2f} codes a period against "
                 f"{expected:.2f}, {error * 100:+.2f} %")
    verdict.check(REGT_MIN < regt < REGT_MAX, f"REGT {regt} at or beyond its range {REGT_MIN} to {REGT_MAX}")
    verdict.check(abs(error) < REGT_TOLERANCE, f"REGT {regt / REGT_ONE:.2f} codes a period, "
                  f"{error * 100:+.2f} % from f_ref / K_TRK = {expected:.2f}")
    bench.finish()
    verdict.close()


@cocotb.test()
async def regt_ff_fcw_9_gains_low(dut):
    """ff, FCW 9, ACQ and TRK gains at 0.75 of the table."""
    await cold_start_regt(dut, "ff", 9.0, 0.75)


@cocotb.test()
async def regt_ff_fcw_9_gains_high(dut):
    """ff, FCW 9, ACQ and TRK gains at 1.25 of the table."""
    await cold_start_regt(dut, "ff", 9.0, 1.25)
