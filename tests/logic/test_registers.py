import cocotb

from harness import CODES, CTRL, CTRL_RESET, FCW, FILT, REGA, REGT, STATUS, TRIM, Bench, Verdict

FCW_ERR = 1 << 4
RESET_VALUES = {CTRL: CTRL_RESET, FCW: 0xC00, REGA: 0x900, REGT: 0x12C0, FILT: 0x2A3, TRIM: 0xA}
NAMES = ("CTRL", "FCW", "REGA", "REGT", "FILT", "TRIM", "STATUS", "CODES")


def differences(before, after):
    return [f"{NAMES[a]} {before[a]:#06x} to {after[a]:#06x}" for a in range(8)
            if (before[a] & ~FCW_ERR if a == STATUS else before[a]) != (after[a] & ~FCW_ERR if a == STATUS else after[a])]


@cocotb.test()
async def refused_register_writes(dut):
    """Out-of-range writes and a write to CODES are refused, set fcw_err and change nothing else."""
    bench = await Bench(dut, "tt").start()
    verdict = Verdict(dut)
    values = await bench.registers()
    for address, expected in RESET_VALUES.items():
        verdict.check(values[address] == expected,
                      f"{NAMES[address]} reads {values[address]:#06x} after reset, {expected:#06x} expected")

    # the DCO is stopped so that CODES and the calibrated registers hold still
    await bench.write(CTRL, CTRL_RESET & ~1)
    await bench.cycles(8)
    before = await bench.registers()
    verdict.check(not before[STATUS] & FCW_ERR, "fcw_err set before any refused write")

    refused = [("FCW 0x8FF", FCW, 0x8FF), ("FCW 0xC01", FCW, 0xC01),
               ("post_sel 3", CTRL, before[CTRL] | 3 << 3), ("REGA 0", REGA, 0), ("REGT 0", REGT, 0),
               ("FILT alpha 0", FILT, before[FILT] & ~0xF), ("CODES", CODES, before[CODES] ^ 0x5555)]
    for name, address, value in refused:
        await bench.write(address, value)
        after = await bench.registers()
        verdict.check(after[STATUS] & FCW_ERR, f"{name}: fcw_err not set")
        changed = differences(before, after)
        verdict.check(not changed, f"{name}: {', '.join(changed)}")
        await bench.write(STATUS, FCW_ERR)
        cleared = await bench.read(STATUS)
        verdict.check(not cleared & FCW_ERR, f"{name}: fcw_err not cleared by writing 1")

    await bench.write(FCW, 0x900)
    after = await bench.registers()
    verdict.check(after[FCW] == 0x900, f"FCW 0x900 not taken, reads {after[FCW]:#06x}")
    verdict.check(not after[STATUS] & FCW_ERR, "FCW 0x900 set fcw_err")
    bench.finish()
    verdict.close()
