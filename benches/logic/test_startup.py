import json
import os

import cocotb

from model.params import Params
from harness import decided, start_up


@cocotb.test()
async def startup(dut):
    settings = json.loads(os.environ["LOGIC_STARTUP"])
    params = Params.from_json(settings["params"])
    harness = await start_up(dut, settings["divide_n"], params=params, slow=settings["slow"],
                             phase_ns=settings["phase_ns"])
    if settings.get("run_params"):
        harness.swap_at_release = Params.from_json(settings["run_params"])
    done = await harness.run(settings.get("cycles", 2500), until=decided)
    status = harness.status()
    result = {
        "decided": bool(done),
        "locked": harness.out["locked"],
        "cal_fail": status.cal_fail,
        "band": harness.out["band"],
        "icode": harness.out["ic"],
        "lock_time_us": harness.lock_time_us() if harness.out["locked"] else None,
        "lock_rail_v": harness.last.rail_v if harness.out["locked"] else None,
        "errors": harness.errors,
    }
    with open(settings["result"], "w") as handle:
        json.dump(result, handle)
    assert done, "neither lock nor cal_fail within the cycle limit"
