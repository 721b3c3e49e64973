import json
import os

import cocotb

from model.jitter_case import jitter_case
from model.tables import CornerTable


@cocotb.test()
async def dco_jitter_at_fcw_12(dut):
    settings = json.loads(os.environ["JITTER_SETTINGS"])
    table = CornerTable.load(settings["corner"])
    result = await jitter_case(dut, table, settings["white"], settings["flicker"], settings.get("period"),
                               settings.get("seed", 1), settings.get("span", 400e-6))
    with open(settings["out"], "w") as handle:
        json.dump(result, handle, indent=1)
