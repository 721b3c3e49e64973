import cocotb

from harness import COLD_RUN, Bench, Verdict, check_lock


async def cold_start(dut, corner, fcw):
    bench = await Bench(dut, corner).start(fcw)
    verdict = Verdict(dut)
    await bench.until(bench.release + COLD_RUN)
    await check_lock(bench, verdict, bench.release, run_end=bench.release + COLD_RUN)
    bench.finish()
    verdict.close()


@cocotb.test()
async def cold_start_tt_fcw_9(dut):
    await cold_start(dut, "tt", 9.0)


@cocotb.test()
async def cold_start_tt_fcw_10_5(dut):
    await cold_start(dut, "tt", 10.5)


@cocotb.test()
async def cold_start_tt_fcw_12(dut):
    await cold_start(dut, "tt", 12.0)


@cocotb.test()
async def cold_start_ss_fcw_9(dut):
    await cold_start(dut, "ss", 9.0)


@cocotb.test()
async def cold_start_ss_fcw_10_5(dut):
    await cold_start(dut, "ss", 10.5)


@cocotb.test()
async def cold_start_ss_fcw_12(dut):
    await cold_start(dut, "ss", 12.0)


@cocotb.test()
async def cold_start_ff_fcw_9(dut):
    await cold_start(dut, "ff", 9.0)


@cocotb.test()
async def cold_start_ff_fcw_10_5(dut):
    await cold_start(dut, "ff", 10.5)


@cocotb.test()
async def cold_start_ff_fcw_12(dut):
    await cold_start(dut, "ff", 12.0)
