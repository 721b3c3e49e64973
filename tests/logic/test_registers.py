import cocotb
from cocotb.triggers import Edge, First, ReadOnly, Timer

from harness import (CODES, COLD_RUN, CTRL, CTRL_RESET, FCW, FILT, REGA, REGT, STATES, STATUS, TRIM, Bench, Verdict,
                     check_lock, microseconds)

FCW_ERR = 1 << 4
CAL_FAIL = 1 << 2
RESET_VALUES = {CTRL: CTRL_RESET, FCW: 0xC00, REGA: 0x800, REGT: 0x12C0, FILT: 0x2A3, TRIM: 0xA}
NAMES = ("CTRL", "FCW", "REGA", "REGT", "FILT", "TRIM", "STATUS", "CODES")
REGA_MIN, REGA_MAX = 512, 6144
REGT_MIN, REGT_MAX = 833, 62686
# DCO stopped, gate, trim_auto; gain_auto clear so that REGA and REGT take writes
CTRL_STOPPED_MANUAL = 0x24
CTRL_MANUAL = 0x25
RESTART = 0x80

# refused with gain_auto clear and the DCO stopped
REFUSED = [
    (FCW, 0x8FF), (FCW, 0xC01), (FCW, 0x1A00), (FCW, 0),
    (CTRL, CTRL_STOPPED_MANUAL | 3 << 3), (CTRL, CTRL_STOPPED_MANUAL | 1 << 8), (CTRL, CTRL_STOPPED_MANUAL | 1 << 15),
    (REGA, REGA_MIN - 1), (REGA, REGA_MAX + 1), (REGA, 0), (REGA, 0xBFF3),
    (REGT, REGT_MIN - 1), (REGT, REGT_MAX + 1), (REGT, 0), (REGT, 0xFFFF),
    (FILT, 0x2A2), (FILT, 0x2A4), (FILT, 0x293), (FILT, 0x2F3), (FILT, 0x0A3), (FILT, 0x1A3),
    (FILT, 0x6A3), (FILT, 0x82A3), (FILT, 0x3E0),
    (TRIM, 0x10), (TRIM, 0x8005),
    (STATUS, 0x01), (STATUS, 0x1F), (STATUS, 0x20), (STATUS, 0x8010),
    (CODES, 0), (CODES, 0x5555),
]

# accepted, with what each must read back
ACCEPTED = [
    (FCW, 0x900, 0x900), (FCW, 0xC00, 0xC00), (FCW, 0xA80, 0xA80),
    (REGA, REGA_MIN, REGA_MIN), (REGA, REGA_MAX, REGA_MAX), (REGA, 0x900, 0x900),
    (REGT, REGT_MIN, REGT_MIN), (REGT, REGT_MAX, REGT_MAX), (REGT, 0x12C0, 0x12C0),
    (FILT, 0x2E3, 0x2E3), (FILT, 0x3A3, 0x3A3), (FILT, 0x3E3, 0x3E3), (FILT, 0x2C3, 0x2C3), (FILT, 0x2A3, 0x2A3),
    (TRIM, 0, 0), (TRIM, 0xF, 0xF), (TRIM, 0xA, 0xA),
    (CTRL, CTRL_STOPPED_MANUAL | 2 << 3, CTRL_STOPPED_MANUAL | 2 << 3),
    (CTRL, CTRL_STOPPED_MANUAL | 1 << 1, CTRL_STOPPED_MANUAL | 1 << 1),
    (CTRL, CTRL_STOPPED_MANUAL | RESTART, CTRL_STOPPED_MANUAL),
    (STATUS, 0, None), (STATUS, 0x1E, None),
]


def differences(before, after, ignore=()):
    """Registers that changed, apart from fcw_err and the addresses in ignore."""
    def comparable(address, value):
        return value & ~FCW_ERR if address == STATUS else value
    return [f"{NAMES[a]} {before[a]:#06x} to {after[a]:#06x}" for a in range(8)
            if a not in ignore and comparable(a, before[a]) != comparable(a, after[a])]


def written(address, value):
    return f"{NAMES[address]} {value:#06x}"


@cocotb.test()
async def register_rules(dut):
    """Every register's range and unused bits, and REGA and REGT while gain_auto is set, with the
    DCO stopped so that CODES and the calibrated registers hold still."""
    bench = await Bench(dut, "tt").start()
    verdict = Verdict(dut)
    values = await bench.registers()
    for address, expected in RESET_VALUES.items():
        verdict.check(values[address] == expected,
                      f"{NAMES[address]} reads {values[address]:#06x} after reset, {expected:#06x} expected")

    await bench.write(CTRL, CTRL_STOPPED_MANUAL)
    await bench.cycles(8)
    before = await bench.registers()
    verdict.check(not before[STATUS] & FCW_ERR, "fcw_err set before any refused write")

    # refused writes
    for address, value in REFUSED:
        name = written(address, value)
        await bench.write(address, value)
        after = await bench.registers()
        verdict.check(after[STATUS] & FCW_ERR, f"{name}: fcw_err not set")
        changed = differences(before, after)
        verdict.check(not changed, f"{name}: {', '.join(changed)}")
        await bench.write(STATUS, FCW_ERR)
        cleared = await bench.read(STATUS)
        verdict.check(not cleared & FCW_ERR, f"{name}: fcw_err not cleared by writing 1")

    # accepted writes, at the ends of each range
    for address, value, expected in ACCEPTED:
        name = written(address, value)
        await bench.write(address, value)
        after = await bench.registers()
        verdict.check(not after[STATUS] & FCW_ERR, f"{name}: fcw_err set")
        if expected is not None:
            verdict.check(after[address] == expected, f"{name}: reads {after[address]:#06x}, {expected:#06x} expected")
        changed = differences(before, after, ignore=(address,))
        verdict.check(not changed, f"{name}: {', '.join(changed)}")
        before = after

    # REGA and REGT belong to calibration while gain_auto is set, even inside their ranges
    await bench.write(CTRL, CTRL_STOPPED_MANUAL | 1 << 6)
    before = await bench.registers()
    for address, value in [(REGA, 0x900), (REGA, REGA_MIN), (REGT, 0x12C0), (REGT, REGT_MAX)]:
        name = written(address, value) + " with gain_auto set"
        await bench.write(address, value)
        after = await bench.registers()
        verdict.check(after[STATUS] & FCW_ERR, f"{name}: fcw_err not set")
        changed = differences(before, after)
        verdict.check(not changed, f"{name}: {', '.join(changed)}")
        await bench.write(STATUS, FCW_ERR)
    bench.finish()
    verdict.close()


@cocotb.test()
async def refused_status_write_clears_nothing(dut):
    """cal_fail and fcw_err set with the DCO stopped: STATUS writes with bit 0 or bits 15:5 set are
    refused and clear neither, and each bit clears only on an accepted write of 1 to it."""
    bench = await Bench(dut, "tt", frequency_scale=0.5).start()
    verdict = Verdict(dut)
    while bench.now() < bench.release + 10e-6 and not (await bench.status())["cal_fail"]:
        pass
    verdict.check((await bench.status())["cal_fail"], "no cal_fail with the DCO at half its frequency")
    await bench.write(CTRL, CTRL_RESET & ~1)
    await bench.write(CODES, 0)
    await bench.cycles(8)
    status = await bench.read(STATUS)
    verdict.check(status & CAL_FAIL and status & FCW_ERR,
                  f"STATUS {status:#06x} before the clears, cal_fail and fcw_err expected")

    for value in (0x1F, 0x15, 0x3E, 0x24, 0x8014):
        await bench.write(STATUS, value)
        status = await bench.read(STATUS)
        verdict.check(status & CAL_FAIL, f"STATUS {value:#06x} cleared cal_fail")
        verdict.check(status & FCW_ERR, f"STATUS {value:#06x} cleared fcw_err")

    await bench.write(STATUS, CAL_FAIL)
    status = await bench.read(STATUS)
    verdict.check(not status & CAL_FAIL, f"STATUS {CAL_FAIL:#06x} left cal_fail set")
    verdict.check(status & FCW_ERR, f"STATUS {CAL_FAIL:#06x} cleared fcw_err")
    await bench.write(STATUS, FCW_ERR)
    status = await bench.read(STATUS)
    verdict.check(not status & FCW_ERR, f"STATUS {FCW_ERR:#06x} left fcw_err set")
    bench.finish()
    verdict.close()


async def calibrated_readback(bench, verdict, when):
    """REGA, REGT and TRIM against what the sequencer uses, with gain_auto and trim_auto set."""
    dut = bench.dut
    registers = await bench.registers()
    rega_used = int(dut.u_sequencer.rega_used.value)
    regt_used = int(dut.u_sequencer.regt_used.value)
    trim = int(dut.cs.value) << 2 | int(dut.va.value)
    verdict.note(f"{when}: REGA {registers[REGA]:#06x}, REGT {registers[REGT]:#06x}, TRIM {registers[TRIM]:#x}; "
                 f"in use {rega_used:#06x}, {regt_used:#06x}, {trim:#x}")
    verdict.check(registers[REGA] == rega_used, f"{when}: REGA reads {registers[REGA]:#06x}, {rega_used:#06x} in use")
    verdict.check(registers[REGT] == regt_used, f"{when}: REGT reads {registers[REGT]:#06x}, {regt_used:#06x} in use")
    verdict.check(registers[TRIM] == trim, f"{when}: TRIM reads {registers[TRIM]:#x}, {trim:#x} in use")
    return registers


async def manual_gain_then_restart(dut, rega, manual_restart=False):
    """Locked at tt, FCW 12: CTRL with gain_auto clear, a REGA write, optionally a restart that
    acquires with it, then a restart with gain_auto set, which must lock within 5 us and leave the
    calibrated gains in REGA and REGT."""
    bench = await Bench(dut, "tt").start()
    verdict = Verdict(dut)
    verdict.check(await bench.wait_lock(bench.release + 6e-6), "no lock before the writes")
    await bench.wait(1e-6)
    first = await calibrated_readback(bench, verdict, "after the cold start")

    await bench.write(CTRL, CTRL_MANUAL)
    await bench.write(REGA, rega)
    registers = await bench.registers()
    accepted = REGA_MIN <= rega <= REGA_MAX
    if accepted:
        verdict.check(registers[REGA] == rega, f"REGA {rega:#06x} not taken, reads {registers[REGA]:#06x}")
        verdict.check(not registers[STATUS] & FCW_ERR, f"REGA {rega:#06x} set fcw_err")
    else:
        verdict.check(registers[REGA] == first[REGA], f"REGA {rega:#06x} changed REGA to {registers[REGA]:#06x}")
        verdict.check(registers[STATUS] & FCW_ERR, f"REGA {rega:#06x} did not set fcw_err")
    await bench.write(STATUS, FCW_ERR | CAL_FAIL)

    if manual_restart:
        await bench.write(CTRL, CTRL_MANUAL | RESTART)
        manual = bench.written
        await bench.wait(COLD_RUN)
        status = await bench.status()
        verdict.note(f"{microseconds(bench.now() - manual)} after a restart with gain_auto clear: "
                     f"state {status['state']}, cal_fail {status['cal_fail']}, "
                     f"regA in use {int(dut.u_sequencer.rega_used.value):#06x}")

    await bench.write(CTRL, CTRL_RESET | RESTART)
    restart = bench.written
    # a FAIL left by the manual restart holds cal_fail until the sequencer has taken the restart
    await bench.cycles(8)
    await bench.write(STATUS, FCW_ERR | CAL_FAIL)
    await bench.until(restart + COLD_RUN)
    await check_lock(bench, verdict, restart, run_end=restart + COLD_RUN)
    after = await calibrated_readback(bench, verdict, "after the restart")
    verdict.check(after[REGA] != rega, f"REGA still reads the written {rega:#06x}")
    verdict.check(REGA_MIN <= after[REGA] <= REGA_MAX, f"REGA {after[REGA]:#06x} after the restart, outside its range")
    bench.finish()
    verdict.close()


@cocotb.test()
async def rega_out_of_range_before_restart(dut):
    """CTRL 0x25, REGA 0xBFF3, CTRL 0xE5: REGA refused, and the restart locks."""
    await manual_gain_then_restart(dut, 0xBFF3)


@cocotb.test()
async def rega_low_before_restart(dut):
    await manual_gain_then_restart(dut, REGA_MIN)


@cocotb.test()
async def rega_high_before_restart(dut):
    await manual_gain_then_restart(dut, REGA_MAX)


@cocotb.test()
async def rega_used_then_auto_restart(dut):
    """REGA at the top of its range used by a restart with gain_auto clear, then a restart with
    gain_auto set: the second acquisition must not use the written gain."""
    await manual_gain_then_restart(dut, REGA_MAX, manual_restart=True)


@cocotb.test()
async def calibrated_values_held_while_stopped(dut):
    """After a calibration REGA, REGT and TRIM keep the calibrated values when the DCO is stopped."""
    bench = await Bench(dut, "tt").start()
    verdict = Verdict(dut)
    verdict.check(await bench.wait_lock(bench.release + 6e-6), "no lock")
    await bench.wait(1e-6)
    first = await calibrated_readback(bench, verdict, "in lock")
    await bench.write(CTRL, CTRL_RESET & ~1)
    await bench.cycles(8)
    after = await bench.registers()
    for address in (REGA, REGT, TRIM):
        verdict.check(after[address] == first[address],
                      f"{NAMES[address]} {first[address]:#06x} in lock, {after[address]:#06x} with the DCO stopped")
    bench.finish()
    verdict.close()


async def search_result(bench, limit):
    """The band that the PVT search hands to ACQ, or None when ACQ is not entered by model time limit."""
    state, band = bench.dut.u_sequencer.state, None
    while band is None and bench.now() < limit:
        await First(Edge(state), Timer(round((limit - bench.now()) * 1e12), "ps"))
        await ReadOnly()
        if state.value.is_resolvable and STATES[int(state.value)] == "ACQ":
            band = int(bench.dut.pvt.value)
    # out of the read-only phase before anything is driven again
    await Timer(1, "ns")
    return band


@cocotb.test()
async def fcw_rewritten_during_pvt(dut):
    """FCW 12 to 0xA81 written while PVT runs, at six successive reference cycles: the search that
    restarts must pick the band that it picks from reset."""
    target = 0xA81
    bench = await Bench(dut, "tt").start()
    await bench.cycles(2)
    await bench.write(FCW, target)
    band = await search_result(bench, bench.release + 3e-6)
    bench.finish()
    verdict = Verdict(dut)
    verdict.note(f"FCW {target:#05x} from reset: band {band}")
    verdict.check(band is not None, "no ACQ from reset")

    bands = []
    for delay in range(6):
        bench = await Bench(dut, "tt").start()
        verdict.check(await bench.wait_state({"PVT"}, bench.release + 2e-6) is not None, "PVT not reached")
        await bench.cycles(8 + delay)
        await bench.write(FCW, target)
        chosen = await search_result(bench, bench.written + 3e-6)
        bands.append(chosen)
        verdict.check(chosen == band, f"FCW written {delay + 8} cycles into PVT: band {chosen}, {band} from reset")
        bench.finish()
    verdict.note(f"bands after a write 8 to 13 cycles into PVT: {bands}")
    verdict.close()
