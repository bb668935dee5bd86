import json
import os

import cocotb

from model.params import Params
from harness import decided, start_up

TRACED = ["en", "psel", "pen", "hold", "band", "cnt_en", "locked", "gate"]


@cocotb.test()
async def startup(dut):
    settings = json.loads(os.environ["LOGIC_STARTUP"])
    params = Params.from_json(settings["params"])
    harness = await start_up(dut, settings["divide_n"], params=params, slow=settings["slow"],
                             phase_ns=settings["phase_ns"])
    if settings.get("run_params"):
        harness.swap_at_release = Params.from_json(settings["run_params"])

    # steps of the sequence, one row a change, for the start-up timing diagram
    trace = []

    def record(harness):
        status = harness.status()
        state = status.state if status else trace[-1][1] if trace else None
        row = [state, *(harness.out[name] for name in TRACED)]
        if not trace or trace[-1][1:] != row:
            trace.append([harness.cycle - 1, *row])
        return decided(harness)

    done = await harness.run(settings.get("cycles", 2500), until=record)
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
        "trace": {"columns": ["cycle", "state", *TRACED], "release_cycle": harness.release_cycle,
                  "rows": trace},
    }
    with open(settings["result"], "w") as handle:
        json.dump(result, handle)
    assert done, "neither lock nor cal_fail within the cycle limit"
