import copy
import json
import os

import cocotb

from harness import (CTRL_BYPASS, CTRL_OVERRIDE, CTRL_PD, CTRL_RESTART, REG_BAND, REG_CTRL,
                     REG_DIV, REG_STATUS, decided, locked, start_up)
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
    finish(harness, name)


@cocotb.test()
async def cal_fail_slow_ring(dut):
    await cal_fail_case(dut, 20, 0.5, "cal_fail_slow_ring")


@cocotb.test()
async def cal_fail_fast_ring(dut):
    await cal_fail_case(dut, 12, 2.5, "cal_fail_fast_ring")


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
        harness.check(out["gate"] == out["locked"] or out["gate"] == harness.last_locked,
                      "gate does not follow locked")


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
