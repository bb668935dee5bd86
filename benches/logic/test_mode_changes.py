import json
import os
from pathlib import Path

import cocotb

from harness import (CTRL_BYPASS, CTRL_OVERRIDE, CTRL_PD, CTRL_RESTART, DIV_REFUSED, PERIOD_NS,
                     REG_BAND, REG_CTRL, REG_DIV, decided, locked, start_up)
from model.params import Params

LOCK_LIMIT = 1500
QUIET_CYCLES = 100
DIV2_TOP_HZ = 1.3e9


def us(cycles):
    return round(cycles * PERIOD_NS / 1000, 2)


class Recorder:
    """clk_out of every cycle from one event on: when the PLL clock left it and when it came back."""

    def __init__(self, harness, name):
        self.harness = harness
        self.name = name
        self.event = harness.cycle + 1          # the edge that takes a write made now
        self.row = {"event_cycle": self.event}
        self.last = (harness.out["gate"], harness.out["bypass"])
        self.highest_ring_hz = 0.0
        self.lowest_ring_hz = None

    def cycle(self, harness):
        gate, bypass = harness.out["gate"], harness.out["bypass"]
        edges = harness.cycle - 1 - self.event
        if gate and not bypass:
            ring = harness.last.ring_hz
            self.highest_ring_hz = max(self.highest_ring_hz, ring)
            self.lowest_ring_hz = ring if self.lowest_ring_hz is None else min(self.lowest_ring_hz, ring)
        if (gate, bypass) != self.last:
            if not gate and "gate_low_edge" not in self.row:
                self.row["gate_low_edge"] = edges
            if gate and not self.last[0] and "gate_open_edge" not in self.row:
                self.row["gate_open_edge"] = edges
                self.row["gate_open_us"] = us(edges)
                self.row["gate_open_with"] = "reference" if bypass else "PLL clock"
            if bypass != self.last[1]:
                self.row["select_edge"] = edges
        self.last = (gate, bypass)

    async def run(self, cycles, until=None):
        def step(harness):
            self.cycle(harness)
            return until is not None and until(harness)

        return await self.harness.run(cycles, until=step)

    def note(self, **figures):
        self.row.update(figures)

    def done(self, results):
        if self.highest_ring_hz:
            self.row["pll_clock_highest_mhz"] = round(self.highest_ring_hz / 1e6, 1)
            self.row["pll_clock_lowest_mhz"] = round(self.lowest_ring_hz / 1e6, 1)
        results[self.name] = self.row


def relocked(harness):
    return locked(harness) and harness.out["gate"] == 1


def save(results, harness):
    path = Path(os.environ["MODE_RESULT"])
    stored = json.loads(path.read_text()) if path.exists() else {}
    stored.update(results)
    stored.setdefault("errors", []).extend(harness.errors)
    path.write_text(json.dumps(stored, indent=1))
    assert not harness.errors, "; ".join(harness.errors)


def params():
    path = os.environ.get("MODE_PARAMS")
    return Params.from_json(path) if path else Params.typical()


@cocotb.test()
async def writes_and_events(dut):
    results = {}
    harness = await start_up(dut, 20, params=params())
    assert await harness.run(LOCK_LIMIT, until=locked), "no lock at N = 20"
    results["startup"] = {"lock_us": round(harness.lock_time_us(), 2), "band": harness.out["band"],
                          "icode": harness.out["ic"]}
    await harness.run(50)

    # BYPASS
    for name, value in (("bypass_set", CTRL_BYPASS), ("bypass_cleared", 0)):
        record = Recorder(harness, name)
        harness.write(REG_CTRL, value)
        await record.run(30)
        record.note(locked_throughout=locked(harness))
        record.done(results)
    await harness.run(20)

    # REFUSED DIVIDER WORD
    record = Recorder(harness, "div_refused")
    harness.write(REG_DIV, 0x0016)
    await record.run(QUIET_CYCLES)
    word = await harness.read(REG_DIV)
    record.note(div_reads=f"0x{word:04X}", refused=bool(word & DIV_REFUSED), locked_after=locked(harness))
    record.done(results)

    # DIVIDER, BAND, RESTART
    writes = [
        ("div_written", [(REG_DIV, 8)]),
        ("band_override_set", [(REG_BAND, 6), (REG_CTRL, CTRL_OVERRIDE)]),
        ("band_override_cleared", [(REG_CTRL, 0)]),
        ("restart", [(REG_CTRL, CTRL_RESTART)]),
    ]
    for name, words in writes:
        await harness.run(50)
        record = Recorder(harness, name)
        record.event += len(words) - 1
        for address, value in words:
            harness.write(address, value)
        done = await record.run(LOCK_LIMIT, until=lambda h: h.cycle - 1 > record.event + 2 and relocked(h))
        record.note(relocked=done, band=harness.out["band"], p=harness.out["p"])
        record.done(results)

    await harness.run(50)
    record = Recorder(harness, "band_written_override_clear")
    harness.write(REG_BAND, 3)
    await record.run(QUIET_CYCLES)
    record.note(locked_after=locked(harness), band=harness.out["band"])
    record.done(results)

    # POWER-DOWN
    record = Recorder(harness, "pd_set")
    harness.write(REG_CTRL, CTRL_PD)
    await record.run(QUIET_CYCLES, until=lambda h: h.out["en"] == 0)
    record.note(en_low_edge=harness.cycle - 1 - record.event)
    await record.run(QUIET_CYCLES)
    record.done(results)
    record = Recorder(harness, "pd_cleared")
    harness.write(REG_CTRL, 0)
    record.note(relocked=await record.run(LOCK_LIMIT, until=relocked))
    record.done(results)

    # REFERENCE LOST AND BACK
    await harness.run(100)
    record = Recorder(harness, "reference_lost")
    record.event -= 1                           # the first cycle without an edge
    harness.reference = False
    await record.run(200, until=lambda h: h.out["lor"] == 1)
    record.note(lor_edge=harness.cycle - 1 - record.event)
    await record.run(100)
    record.done(results)
    record = Recorder(harness, "reference_returned")
    record.event -= 1
    harness.reference = True
    record.note(relocked=await record.run(LOCK_LIMIT, until=relocked))
    record.done(results)

    # LOSS OF LOCK
    await harness.run(100)
    record = Recorder(harness, "phase_step")
    record.event -= 1
    harness.reference_offset_ns = 3.0
    await record.run(20, until=lambda h: not locked(h))
    record.note(locked_low_edge=harness.cycle - 1 - record.event)
    record.note(relocked=await record.run(LOCK_LIMIT, until=relocked))
    record.done(results)

    save(results, harness)


# as the logic case divider_stop, with clk_out recorded
@cocotb.test()
async def divider_stop(dut):
    results = {}
    harness = await start_up(dut, 20, params=params())
    assert await harness.run(LOCK_LIMIT, until=locked), "no lock at N = 20"
    await harness.run(50)
    record = Recorder(harness, "divider_stop")
    record.event -= 1
    harness.loop.div2_top_hz = DIV2_TOP_HZ
    harness.edit_div2(40, -1000)
    await record.run(100, until=lambda h: not locked(h))
    record.note(locked_low_edge=harness.cycle - 1 - record.event)
    highest = 0.0

    def held(h):
        nonlocal highest
        highest = max(highest, h.last.rail_v)
        return h.out["hold"] == 1 and h.out["pen"] == 1

    await record.run(300, until=held)
    record.note(hold_edge=harness.cycle - 1 - record.event, rail_highest_v=round(highest, 3),
                stop_bit=harness.status().stop, lol_bit=harness.status().lol)
    record.note(relocked=await record.run(LOCK_LIMIT, until=relocked))
    record.done(results)
    save(results, harness)


@cocotb.test()
async def cal_fail_and_reference(dut):
    results = {}
    harness = await start_up(dut, 20, params=params(), slow=0.5)
    assert await harness.run(LOCK_LIMIT, until=decided), "neither lock nor cal_fail"
    assert harness.status().cal_fail, "no cal_fail with the ring at half speed"
    results["cal_fail"] = {"set_us": round((harness.cycle - harness.release_cycle) * PERIOD_NS / 1000, 2),
                           "gate": harness.out["gate"], "hold": harness.out["hold"]}
    await harness.run(100)

    record = Recorder(harness, "cal_fail_reference_lost")
    record.event -= 1
    harness.reference = False
    await record.run(200, until=lambda h: h.out["lor"] == 1)
    record.note(lor_edge=harness.cycle - 1 - record.event)
    await record.run(100)
    record.note(cal_fail_while_missing=harness.status().cal_fail)
    record.done(results)

    record = Recorder(harness, "cal_fail_reference_returned")
    record.event -= 1
    harness.reference = True
    await record.run(100, until=lambda h: h.status().cal_fail == 0)
    record.note(cal_fail_clear_edge=harness.cycle - 1 - record.event)
    await record.run(LOCK_LIMIT, until=decided)
    record.note(cal_fail_again_edge=harness.cycle - 1 - record.event,
                cal_fail_again_us=us(harness.cycle - 1 - record.event),
                cal_fail=harness.status().cal_fail)
    record.done(results)
    save(results, harness)
