import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, RisingEdge

from reference import gain_code

TABLES = 400


def tables():
    """Count tables around each target, with the ends of the counter and degenerate shapes."""
    rng = random.Random(1)
    fixed = [(20, 528, 640, 752), (12, 272, 384, 496), (20, 640, 640, 640), (20, 700, 640, 580),
             (20, 600, 610, 612), (12, 0, 0, 0), (20, 4095, 4095, 4095), (20, 0, 2047, 4095),
             (12, 4095, 0, 4095), (20, 100, 900, 1000)]
    for table in fixed:
        yield table
    for _ in range(TABLES):
        n = rng.choice(range(12, 21, 2))
        mid = 32 * n + rng.randint(-250, 250)
        span = rng.randint(20, 500)
        bend = rng.randint(-80, 80)
        low = mid - span // 2 + bend // 2
        high = mid + span - span // 2 + bend // 2
        yield n, max(low, 0), mid, min(high, 4095)


@cocotb.test()
async def gain_arithmetic(dut):
    """The RTL's pump code equals the reference arithmetic for every table."""
    cocotb.start_soon(Clock(dut.clk, 20, unit="ns").start())
    dut.rst_n.value = 0
    dut.start.value = 0
    dut.count_low.value = 0
    dut.count_mid.value = 0
    dut.count_high.value = 0
    dut.p.value = 10
    await ClockCycles(dut.clk, 2)
    dut.rst_n.value = 1
    await ClockCycles(dut.clk, 2)

    misses = []
    longest = 0
    for n, low, mid, high in tables():
        dut.count_low.value = low
        dut.count_mid.value = mid
        dut.count_high.value = high
        dut.p.value = n // 2
        dut.start.value = 1
        await RisingEdge(dut.clk)
        dut.start.value = 0
        for cycles in range(1, 200):
            await RisingEdge(dut.clk)
            if int(dut.done.value):
                break
        else:
            misses.append(f"no result for {(n, low, mid, high)}")
            continue
        longest = max(longest, cycles)
        expected = gain_code(low, mid, high, n)
        if int(dut.code.value) != expected:
            misses.append(f"N = {n}, counts {(low, mid, high)}: code {int(dut.code.value)}, expected {expected}")
    dut._log.info(f"{TABLES + 10} tables, longest calculation {longest} cycles")
    assert not misses, "; ".join(misses[:10])
