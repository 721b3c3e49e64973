import json
import os

import cocotb

from model.jitter_case import jitter_case
from model.tables import CornerTable


@cocotb.test()
async def jitter_fcw_12(dut):
    """The model locked at FCW 12 with the DCO noise measured at this corner: jitter and its sources."""
    settings = json.loads(os.environ["JITTER_SETTINGS"])
    table = CornerTable.load(settings["table"])
    result = await jitter_case(dut, table, settings["white"], settings["flicker"], settings["period"],
                               settings.get("seed", 1))
    with open(settings["out"], "w") as handle:
        json.dump(result, handle, indent=1)
