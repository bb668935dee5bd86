import copy
import json
import os

import cocotb

from harness import (CTRL_BYPASS, CTRL_OVERRIDE, CTRL_PD, CTRL_RESTART, DIV_REFUSED, PERIOD_NS,
                     REG_BAND, REG_CTRL, REG_DIV, REG_STATUS, decided, locked, start_up)
from model.params import Params
from reference import gain_code, nearest_band, search_band

LOCK_LIMIT = 1000                           # cycles, 20 us from reset release
HOLD_CYCLES = 200


# PARAMETER SETS
def ss_hot_ring(params):
    """Typical set with the ring scaled to the ring bench's ss_hot coverage.

    The fastest band at the highest rail gives 1538 MHz at ss_hot against 1908 MHz
    at tt (schematic, 1.14 V), and the whole table is scaled by that ratio.
    """
    scaled = copy.deepcopy(params)
    scaled.corner = "ss_hot"
    scaled.ring_hz = [[f * 1538 / 1908 for f in row] for row in params.ring_hz]
    return scaled


def linear_ring(params, gain_hz_per_v=2.5e9):
    """Typical set with every band linear in the rail at one gain, for equal count slopes."""
    linear = copy.deepcopy(params)
    middle = params.presets_v[1] + params.reg_offset_v
    linear.ring_hz = []
    for band in range(8):
        centre = params.ring_frequency(band, middle)
        linear.ring_hz.append([max(centre + gain_hz_per_v * (v - middle), 1e6)
                               for v in params.rail_v])
    return linear


# CHECKS
def unlocked(harness):
    return harness.out["locked"] == 0


def check_calibration(harness, divide_n, since=0, slow=1.0):
    """Band and code against the reference search and arithmetic on the bench's own counts."""
    counts, ends = harness.search_counts(since)
    expected_band = search_band(counts, divide_n, ends)
    harness.check(harness.out["band"] == expected_band,
                  f"band {harness.out['band']}, search on the counts {counts} {ends} keeps {expected_band}")
    physical = nearest_band(harness.params, divide_n, slow)
    harness.check(harness.out["band"] == physical,
                  f"band {harness.out['band']}, nearest to the target in the ring table is {physical}")
    gains = harness.gain_counts(since)
    harness.check(gains is not None, "no low, middle and high gain counts")
    if gains is not None:
        expected_code = gain_code(*gains, divide_n)
        harness.check(harness.out["ic"] == expected_code,
                      f"icode {harness.out['ic']}, counts {gains} give {expected_code}")


async def hold_lock(harness, cycles=HOLD_CYCLES):
    await harness.run(cycles)
    harness.check(locked(harness), "lock was not held")
    status = harness.status()
    harness.check(status.lol == 0, "loss of lock flagged while holding")


def finish(harness, name):
    """Raise the case's failures, and record its figures for the run's log."""
    dut = harness.dut
    dut._log.info(f"{name}: {harness.clock_edges} clk_out edges checked, worst period error "
                  f"{100 * harness.worst_period_error:+.2f} %")
    record = os.environ.get("LOGIC_RECORD")
    if record:
        with open(record, "a") as handle:
            handle.write(json.dumps({"case": name, "errors": harness.errors,
                                     "band": harness.out.get("band"), "icode": harness.out.get("ic"),
                                     "cycles": harness.cycle}) + "\n")
    assert not harness.errors, "; ".join(harness.errors)


# START-UP
async def startup_case(dut, divide_n, name):
    harness = await start_up(dut, divide_n)
    harness.check(await harness.run(LOCK_LIMIT, until=locked),
                  f"no lock within {LOCK_LIMIT} cycles of reset release")
    dut._log.info(f"N = {divide_n}: lock after {harness.lock_time_us():.2f} us")
    check_calibration(harness, divide_n)
    await hold_lock(harness)
    finish(harness, name)


@cocotb.test()
async def startup_n12(dut):
    await startup_case(dut, 12, "startup_n12")


@cocotb.test()
async def startup_n16(dut):
    await startup_case(dut, 16, "startup_n16")


@cocotb.test()
async def startup_n20(dut):
    await startup_case(dut, 20, "startup_n20")


# GAIN CODE OVER N
@cocotb.test()
async def equal_count_slopes(dut):
    """Equal count slopes at N = 12 and N = 20 must give codes in the ratio 12 to 20."""
    params = linear_ring(Params.typical())
    codes = {}
    for divide_n in (12, 20):
        harness = await start_up(dut, divide_n, params=params)
        harness.check(await harness.run(LOCK_LIMIT, until=locked), f"no lock at N = {divide_n}")
        gains = harness.gain_counts()
        codes[divide_n] = harness.out["ic"]
        dut._log.info(f"N = {divide_n}: counts {gains}, code {codes[divide_n]}")
        if gains is not None:
            harness.check(codes[divide_n] == gain_code(*gains, divide_n),
                          f"code {codes[divide_n]} differs from the counts' {gain_code(*gains, divide_n)}")
        if harness.errors:
            finish(harness, "equal_count_slopes")
    scaled = codes[20] * 12 / 20
    harness.check(abs(codes[12] - scaled) <= 1,
                  f"codes {codes[12]} and {codes[20]} are not in the ratio 12:20")
    finish(harness, "equal_count_slopes")


# NO BAND REACHES
async def cal_fail_case(dut, divide_n, slow, name):
    harness = await start_up(dut, divide_n, slow=slow)
    harness.check(await harness.run(LOCK_LIMIT, until=decided), "neither lock nor cal_fail")
    status = harness.status()
    harness.check(status.cal_fail == 1, "cal_fail not set")
    counts, ends = harness.search_counts()
    harness.check(search_band(counts, divide_n, ends) is None,
                  f"counts {counts} {ends} do not call for cal_fail")
    edges = harness.clock_edges
    await harness.run(HOLD_CYCLES)
    out = harness.out
    harness.check(out["locked"] == 0 and out["hold"] == 1, "locked or pump released after cal_fail")
    harness.check(out["gate"] == 0 and harness.clock_edges == edges, "clk_out not held low after cal_fail")
    harness.check(harness.status().state == "cal_fail", f"state {harness.status().state}")
    return harness


@cocotb.test()
async def cal_fail_slow_ring(dut):
    """cal_fail holds through a loss of the reference and is taken again by the rerun on its return."""
    harness = await cal_fail_case(dut, 20, 0.5, "cal_fail_slow_ring")
    harness.reference = False
    harness.check(await harness.run(100, until=lambda h: h.out["lor"] == 1), "lor not set")
    await harness.run(20)
    harness.check(harness.status().cal_fail == 1, "cal_fail cleared while the reference was missing")
    harness.reference = True
    since = harness.cycle
    harness.check(await harness.run(20, until=lambda h: h.status().cal_fail == 0),
                  "cal_fail not cleared when the search reran")
    harness.check(await harness.run(LOCK_LIMIT, until=decided), "neither lock nor cal_fail after the return")
    harness.check(harness.status().cal_fail == 1 and harness.search_counts(since)[0],
                  "the rerun did not end in cal_fail again")
    finish(harness, "cal_fail_slow_ring")


@cocotb.test()
async def cal_fail_fast_ring(dut):
    harness = await cal_fail_case(dut, 12, 2.5, "cal_fail_fast_ring")
    finish(harness, "cal_fail_fast_ring")


# R2-3: BAND 7 KEPT FOR A SLOW RING
@cocotb.test()
async def slow_ring_ss_hot(dut):
    params = ss_hot_ring(Params.typical())
    harness = await start_up(dut, 20, params=params, slow=0.8)
    harness.check(await harness.run(LOCK_LIMIT, until=decided), "neither lock nor cal_fail")
    harness.check(harness.status().cal_fail == 0, "cal_fail with band 7 able to reach the target")
    harness.check(locked(harness), "no lock")
    harness.check(harness.out["band"] == 7, f"band {harness.out['band']}, not 7")
    check_calibration(harness, 20, slow=0.8)
    await hold_lock(harness)
    finish(harness, "slow_ring_ss_hot")


# LOSS OF REFERENCE
@cocotb.test()
async def no_reference_at_reset(dut):
    harness = await start_up(dut, 20, reference=False)
    harness.check(harness.out["en"] == 1 or await harness.run(4, until=lambda h: h.out["en"] == 1),
                  "bias and regulator not enabled from reset release")
    harness.check(await harness.run(200, until=lambda h: h.out["lor"] == 1), "lor not set without a reference")
    out = harness.out
    harness.check(out["hold"] == 1 and out["locked"] == 0 and out["gate"] == 0,
                  "pump, lock or gate wrong without a reference")
    harness.reference = True
    since = harness.cycle
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock after the reference arrived")
    harness.check(harness.out["lor"] == 0, "lor still set")
    harness.check(harness.status().lor == 1, "sticky lor bit not set")
    check_calibration(harness, 20, since)
    harness.write(REG_STATUS, 4)
    await harness.run(3)
    harness.check(harness.status().lor == 0, "sticky lor bit not cleared by its write")
    await hold_lock(harness)
    finish(harness, "no_reference_at_reset")


@cocotb.test()
async def reference_loss_between_windows(dut):
    harness = await start_up(dut, 16)
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock")
    await harness.run(100)
    harness.check(await harness.run(80, until=lambda h: h.out["cnt_en"] == 0), "no gap between windows")
    vctrl = harness.last.vctrl_v
    harness.reference = False
    lost = harness.cycle
    harness.check(await harness.run(100, until=lambda h: h.out["lor"] == 1), "lor not set")
    dut._log.info(f"lor after {harness.cycle - lost} cycles, vctrl moved "
                  f"{1000 * (harness.last.vctrl_v - vctrl):+.1f} mV")
    out = harness.out
    harness.check(out["hold"] == 1 and out["locked"] == 0 and out["gate"] == 0,
                  "pump, lock or gate wrong after the loss")
    # vctrl first relaxes onto C1 by the pump current times R, then holds
    await harness.run(10)
    held = harness.last.vctrl_v
    await harness.run(150)
    harness.check(abs(harness.last.vctrl_v - held) < 0.005, "vctrl not held while the reference is missing")
    harness.check(harness.out["locked"] == 0 and harness.out["gate"] == 0, "clk_out not gated")
    harness.reference = True
    since = harness.cycle
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock after the reference returned")
    harness.check(harness.search_counts(since)[0], "no new band search after the return")
    harness.check(harness.status().lor == 1, "sticky lor bit not set")
    check_calibration(harness, 16, since)
    await hold_lock(harness)
    finish(harness, "reference_loss_between_windows")


# WRITES WHILE LOCKED
@cocotb.test()
async def write_div_while_locked(dut):
    harness = await start_up(dut, 20)
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock at N = 20")
    await harness.run(50)
    harness.write(REG_DIV, 6)
    since = harness.cycle
    harness.check(await harness.run(40, until=lambda h: h.out["p"] == 6), "div not applied")
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock at N = 12")
    check_calibration(harness, 12, since)
    harness.write(REG_DIV, 11)
    await harness.run(10)
    harness.check(harness.out["p"] == 6 and locked(harness), "P = 11 was not refused")
    await hold_lock(harness)
    finish(harness, "write_div_while_locked")


@cocotb.test()
async def write_band_override_en_while_locked(dut):
    harness = await start_up(dut, 12)
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock at N = 12")
    searched = harness.out["band"]
    harness.write(REG_BAND, 7)
    await harness.run(20)
    harness.check(locked(harness) and harness.out["band"] == searched,
                  "a band write without override reached the ring")
    harness.write(REG_CTRL, CTRL_OVERRIDE)
    harness.check(await harness.run(40, until=lambda h: h.out["band"] == 7), "override not applied")
    await harness.run(LOCK_LIMIT)
    harness.check(harness.fast_edges == 0, "clk_out ran fast after the override")
    harness.write(REG_CTRL, 0)
    since = harness.cycle
    harness.check(await harness.run(20, until=unlocked), "clearing the override did not clear locked")
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock after the override was cleared")
    check_calibration(harness, 12, since)
    await hold_lock(harness)
    finish(harness, "write_band_override_en_while_locked")


@cocotb.test()
async def write_band_while_locked(dut):
    harness = await start_up(dut, 16)
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock at N = 16")
    searched = harness.out["band"]
    harness.write(REG_BAND, searched)
    harness.write(REG_CTRL, CTRL_OVERRIDE)
    harness.check(await harness.run(20, until=unlocked), "the override did not clear locked")
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock with the band overridden")
    harness.check(harness.out["band"] == searched, "override band not applied")
    other = searched + 1 if searched < 7 else searched - 1
    harness.write(REG_BAND, other)
    harness.check(await harness.run(40, until=lambda h: h.out["band"] == other), "band write not applied")
    harness.check(await harness.run(LOCK_LIMIT, until=locked), f"no lock in band {other}")
    harness.check(await harness.read(REG_BAND) == other, "band register does not read the band in use")
    await hold_lock(harness)
    finish(harness, "write_band_while_locked")


@cocotb.test()
async def restart(dut):
    harness = await start_up(dut, 20)
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock")
    await harness.run(50)
    harness.write(REG_CTRL, CTRL_RESTART)
    since = harness.cycle
    harness.check(await harness.run(10, until=unlocked), "restart did not clear locked")
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock after restart")
    harness.check(harness.search_counts(since)[0], "no new band search after restart")
    check_calibration(harness, 20, since)
    harness.check(await harness.read(REG_CTRL) == 0, "restart bit reads back")
    await hold_lock(harness)
    finish(harness, "restart")


# LOSS OF LOCK
@cocotb.test()
async def loss_of_lock_phase_step(dut):
    harness = await start_up(dut, 16)
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock")
    await harness.run(100)
    harness.reference_offset_ns = 3.0
    harness.check(await harness.run(10, until=unlocked), "a 3 ns pulse did not end lock")
    await harness.run(2)
    harness.check(harness.status().lol == 1, "sticky lol bit not set")
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock after the phase step")
    harness.write(REG_STATUS, 2)
    await harness.run(3)
    harness.check(harness.status().lol == 0, "sticky lol bit not cleared by its write")
    await hold_lock(harness)
    finish(harness, "loss_of_lock_phase_step")


@cocotb.test()
async def loss_of_lock_count(dut):
    """With lockdet's output held low, a loop that cannot follow must lose lock on the count.

    The model's pump delivers no current and the ring steps 10% slower, so the count
    falls off the target, lol is set and the search reruns after eight failed windows.
    With the pump back, the loop locks again.
    """
    params = Params.typical()
    harness = await start_up(dut, 20, params=params)
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock")
    await harness.run(100)
    dead_pump = copy.deepcopy(params)
    dead_pump.icp_up_a = [0.0] * len(params.icp_up_a)
    dead_pump.icp_dn_a = [0.0] * len(params.icp_dn_a)
    harness.loop.use_params(dead_pump)
    harness.lockdet_stuck = True
    harness.loop.slow = 0.9
    harness.check(await harness.run(150, until=unlocked), "the count did not end lock")
    await harness.run(2)
    harness.check(harness.status().lol == 1, "sticky lol bit not set")
    since = harness.cycle
    harness.check(await harness.run(800, until=lambda h: h.search_counts(since)[0]),
                  "the search did not rerun after the lock test failed")
    harness.loop.use_params(params)
    harness.lockdet_stuck = False
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock with the pump back")
    check_calibration(harness, 20, since, slow=0.9)
    harness.write(REG_STATUS, 2)
    await hold_lock(harness, 100)
    finish(harness, "loss_of_lock_count")


# BYPASS, POWER-DOWN AND LOCK IN EACH ORDER
def expect_output(harness, bypass, pd):
    """clk_out's priority: bypass gives the reference, else the PLL clock while locked, else low."""
    out = harness.out
    if bypass:
        harness.check(out["bypass"] == 1 and out["gate"] == 1, "bypass set but clk_out is not the reference")
    elif pd:
        harness.check(out["gate"] == 0 and out["en"] == 0, "power-down without bypass but clk_out or bias on")
    else:
        harness.check(out["gate"] == out["locked"], "gate does not follow locked")


@cocotb.test()
@cocotb.parametrize(order=["LBP", "LPB", "BLP", "BPL", "PLB", "PBL"])
async def bypass_pd_lock(dut, order):
    """Lock (L), bypass set (B) and power-down set (P) in the given order, then all undone."""
    harness = await start_up(dut, 16)
    bypass = pd = False

    def ctrl():
        return CTRL_BYPASS * bypass + CTRL_PD * pd

    for event in order:
        if event == "B":
            bypass = True
            harness.write(REG_CTRL, ctrl())
            harness.check(await harness.run(12, until=lambda h: h.out["bypass"] and h.out["gate"]),
                          "bypass not entered")
        elif event == "P":
            pd = True
            harness.write(REG_CTRL, ctrl())
            harness.check(await harness.run(12, until=lambda h: h.out["en"] == 0), "power-down not applied")
            await harness.run(100)
        else:
            if pd:
                pd = False
                harness.write(REG_CTRL, ctrl())
            harness.check(await harness.run(LOCK_LIMIT + 100, until=locked), "no lock")
        await harness.run(20)
        expect_output(harness, bypass, pd)

    bypass = pd = False
    harness.write(REG_CTRL, ctrl())
    harness.check(await harness.run(LOCK_LIMIT + 100, until=lambda h: locked(h) and h.out["gate"] == 1),
                  "no PLL clock after bypass and power-down were cleared")
    expect_output(harness, bypass, pd)
    await hold_lock(harness)
    finish(harness, f"bypass_pd_lock_{order}")


# L1: A WIDE PULSE AS A LOCK WINDOW ENDS
@cocotb.test()
async def phase_step_at_window_end(dut):
    """The 3 ns reference step placed 0 to 4 cycles after cnt_en falls, in turn, while locked.

    Each step delays the reference by 3 ns more, as in loss_of_lock_phase_step.
    """
    harness = await start_up(dut, 16)
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock")
    for delay in range(5):
        harness.check(await harness.run(80, until=lambda h: h.out["cnt_en"] == 1), "no lock window")
        harness.check(await harness.run(80, until=lambda h: h.out["cnt_en"] == 0), "lock window did not end")
        await harness.run(delay)
        harness.reference_offset_ns += 3.0
        since = harness.cycle
        harness.check(await harness.run(10, until=unlocked), f"step {delay} cycles after cnt_en fell kept lock")
        if not harness.check(await harness.run(700, until=lambda h: locked(h) or h.search_counts(since)[0]),
                             f"step {delay} cycles after cnt_en fell: no relock and no rerun of the search"):
            dut._log.info(f"step {delay} cycles after cnt_en fell: state {harness.status().state}, restarted")
            harness.write(REG_CTRL, CTRL_RESTART)
        harness.check(await harness.run(LOCK_LIMIT, until=locked), f"no lock after the step at {delay}")
        dut._log.info(f"step {delay} cycles after cnt_en fell: lock again after {harness.cycle - since} cycles")
    harness.write(REG_STATUS, 2)
    await hold_lock(harness, 100)
    finish(harness, "phase_step_at_window_end")


# L2: SHORT REFERENCE GAPS IN THE COUNT WINDOWS
GAPS = (1, 2, 4, 8, 16, 24)
GAP_START = 30                              # cycles into the window
SEARCH_GAP = 12
MISSED_EDGE_PCT = 5.0                       # code error allowed for an unseen one-cycle gap


def in_state(harness, *names):
    status = harness.status()
    return status is not None and status.state in names


async def gap_in_window(harness, ready, start, length):
    """Take the reference away for length cycles, start cycles after ready() first holds."""
    harness.check(await harness.run(600, until=ready), "the window for the gap did not open")
    await harness.run(start - 1)
    harness.reference = False
    await harness.run(length)
    harness.reference = True


@cocotb.test()
async def reference_gaps(dut):
    """Gaps shorter than lor's reach in a search window and in the middle-preset gain window, N = 16.

    A window that saw a gap must be counted again. A one-cycle gap can pass unseen,
    and then it may move the code by at most MISSED_EDGE_PCT.
    """
    harness = await start_up(dut, 16)
    await gap_in_window(harness, lambda h: in_state(h, "search") and h.open_window is not None,
                        10, SEARCH_GAP)
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock after the gap in the search")
    band = nearest_band(harness.params, 16)
    harness.check(harness.out["band"] == band,
                  f"band {harness.out['band']} after a {SEARCH_GAP}-cycle gap in the search, not {band}")
    harness.check(harness.status().lor == 1, "sticky lor bit not set by the gap")
    check_calibration(harness, 16)
    harness.write(REG_STATUS, 4)
    harness.write(REG_BAND, band)
    harness.write(REG_CTRL, CTRL_OVERRIDE)
    harness.check(await harness.run(40, until=lambda h: in_state(h, "gain")), "no gain step with the override")
    harness.check(await harness.run(600, until=lambda h: in_state(h, "release")), "no code without a gap")
    clean = harness.out["ic"]

    codes = {}
    for gap in GAPS:
        harness.write(REG_CTRL, CTRL_OVERRIDE | CTRL_RESTART)
        since = harness.cycle
        await gap_in_window(harness, lambda h: (in_state(h, "gain") and h.open_window is not None
                                                and h.open_window.preset == 1 and h.open_window.held),
                            GAP_START, gap)
        harness.check(await harness.run(600, until=lambda h: in_state(h, "release")), f"gap {gap}: no code")
        code = harness.out["ic"]
        codes[gap] = code
        mids = [w for w in harness.windows if w.start >= since and w.held and w.preset == 1
                and w.reference_cycles == 64]
        repeated = len(mids) > 1
        if repeated:
            harness.check(abs(code - clean) <= 1, f"gap {gap}: code {code} against {clean} without the gap")
            harness.check(harness.status().lor == 1, f"gap {gap}: sticky lor bit not set")
        else:
            harness.check(gap == 1, f"gap {gap} was not seen: code {code} against {clean}")
            harness.check(abs(code / clean - 1) * 100 <= MISSED_EDGE_PCT,
                          f"unseen gap {gap}: code {code} against {clean}")
        gains = harness.gain_counts(since)
        harness.check(gains is not None and code == gain_code(*gains, 16),
                      f"gap {gap}: code {code} is not the one of the counts kept, {gains}")
        dut._log.info(f"gap {gap}: code {code} against {clean}, window {'repeated' if repeated else 'kept'}")
        harness.write(REG_STATUS, 4)
    finish(harness, "reference_gaps")


# L3: A SHORT BURST OF REFERENCE AFTER A LOSS
@cocotb.test()
async def reference_bursts(dut):
    """The reference lost while locked, back for 3 or 4 edges, and lost again."""
    harness = await start_up(dut, 16)
    for burst in (3, 4):
        harness.check(await harness.run(LOCK_LIMIT, until=locked), f"no lock before the burst of {burst}")
        await harness.run(20)
        harness.reference = False
        harness.check(await harness.run(100, until=lambda h: h.out["lor"] == 1), "lor not set")
        await harness.run(10)
        harness.reference = True
        await harness.run(burst)
        harness.reference = False
        await harness.run(80)
        harness.check(harness.out["lor"] == 1 and harness.out["gate"] == 0,
                      f"after a burst of {burst}: lor not set again or gate open")
        harness.reference = True
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock after the bursts")
    await hold_lock(harness, 100)
    finish(harness, "reference_bursts")


# L4: ILLEGAL DIVIDER VALUES
ILLEGAL_DIV = (0x0016, 0x0018, 0x0106, 0x8008, 0xFFF7, 0x0005, 0x000B)


@cocotb.test()
async def div_write_illegal(dut):
    harness = await start_up(dut, 20)
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock")
    for value in ILLEGAL_DIV:
        harness.write(REG_DIV, value)
        await harness.run(1)
        word = await harness.read(REG_DIV)
        harness.check(word & 15 == 10, f"div write 0x{value:04X} taken as P = {word & 15}")
        harness.check(word & DIV_REFUSED, f"div write 0x{value:04X}: refused bit not set")
        harness.check(locked(harness) and harness.out["p"] == 10, f"div write 0x{value:04X} ended lock")
    harness.write(REG_DIV, 10)
    await harness.run(1)
    word = await harness.read(REG_DIV)
    harness.check(word == 10, f"div reads 0x{word:04X} after a legal write of 10")
    await hold_lock(harness, 50)
    finish(harness, "div_write_illegal")


# A DIVIDER THAT STOPS
DIV2_TOP_HZ = 1.3e9                         # div2 stops above this ring frequency
STOP_HOLD_CYCLES = 160                      # from the stop to the pump on hold
STOP_RELOCK_US = 20.0


@cocotb.test()
async def divider_stop(dut):
    """div2 misses its edges for 40 cycles at N = 20, the ring passes the divider's top and it stops.

    The sequencer must never declare lock with the divider stopped, must flag the stop,
    hold the pump and rerun the search, after which the divider runs again at the preset
    and the loop locks.
    """
    harness = await start_up(dut, 20)
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock")
    await harness.run(50)
    harness.loop.div2_top_hz = DIV2_TOP_HZ
    harness.edit_div2(40, -1000)
    stopped = harness.cycle
    await harness.run(40)
    harness.check(harness.last.ring_hz > DIV2_TOP_HZ and not harness.last.div2_edges_ns,
                  f"ring at {harness.last.ring_hz / 1e9:.3f} GHz, the divider did not stop")
    highest = 0.0

    def held(h):
        nonlocal highest
        highest = max(highest, h.last.rail_v)
        return h.out["hold"] == 1 and h.out["pen"] == 1

    harness.check(await harness.run(STOP_HOLD_CYCLES, until=held),
                  f"pump not on hold within {STOP_HOLD_CYCLES} cycles of the stop")
    dut._log.info(f"pump on hold {harness.cycle - stopped} cycles after the stop, rail at most {highest:.3f} V")
    harness.check(highest <= harness.params.rail_top() + 1e-6, f"rail at {highest:.3f} V above the regulator's top")
    harness.check(harness.status().stop == 1, "stop bit not set")
    harness.check(await harness.run(LOCK_LIMIT, until=locked), "no lock after the stop")
    relock_us = (harness.cycle - stopped) * PERIOD_NS / 1000
    dut._log.info(f"lock again {relock_us:.2f} us after the stop")
    harness.check(relock_us <= STOP_RELOCK_US, f"lock again after {relock_us:.2f} us")
    check_calibration(harness, 20, stopped)
    harness.write(REG_STATUS, (1 << 15) | 2)
    await harness.run(3)
    harness.check(harness.status().stop == 0, "stop bit not cleared by its write")
    await hold_lock(harness, 100)
    finish(harness, "divider_stop")
