import csv
import json
import os

import cocotb

from harness import COLD_RUN, Bench

FIELDS = ("corner", "code", "fcw", "lock_time_s", "state", "cal_fail", "lock_output", "lol", "ref_lost",
          "fcw_err", "pvt", "acq", "trk")


@cocotb.test()
async def cold_starts(dut):
    """One cold start per code, each from its own reset, one csv row written as each ends."""
    settings = json.loads(os.environ["FCW_SWEEP"])
    with open(settings["out"], "w", newline="") as handle:
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        handle.flush()
        for code in settings["codes"]:
            bench = await Bench(dut, settings["table"]).start(code / 256)
            await bench.until(bench.release + COLD_RUN)
            locked = bench.lock_time()
            lock_output = bench.lock_output()
            pvt, acq, trk = bench.dco.codes
            status = await bench.status()
            bench.finish()
            writer.writerow({"corner": settings["corner"], "code": f"{code:03x}", "fcw": f"{code / 256:.8f}",
                             "lock_time_s": "" if locked is None else f"{locked:.6e}", "state": status["state"],
                             "cal_fail": status["cal_fail"], "lock_output": "" if lock_output is None else lock_output,
                             "lol": status["lol"], "ref_lost": status["ref_lost"], "fcw_err": status["fcw_err"],
                             "pvt": pvt, "acq": acq, "trk": trk})
            handle.flush()
