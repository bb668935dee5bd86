import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coreclock.waves import crossings, read_table  # noqa: E402

SETTLE = 5e-9  # after en falls, before the held count is first sampled
STOP = 502e-9  # tran stop in benches/prescaler.sp


def bits_over(waves, start, stop, supply):
    """The count held on q3..q0 from start to stop, or None if any bit is not at a full level."""
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    if inside.sum() < 10:
        return None
    value = 0
    for bit in range(4):
        level = waves[f"v(q{bit})"][inside] / supply
        if np.all(level > 0.9):
            value |= 1 << bit
        elif not np.all(level < 0.1):
            return None
    return value


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "prescaler.txt"
    waves = read_table(path, min_rows=1000, stop=STOP)
    time = waves["time"]
    supply = float(np.median(waves["v(vdd)"]))
    half = 0.5 * supply

    # WINDOWS FROM THE STIMULUS
    clear_rise = crossings(time, waves["v(clr)"], half, True)
    enable_rise = crossings(time, waves["v(en)"], half, True)
    enable_fall = crossings(time, waves["v(en)"], half, False)
    if len(clear_rise) != 2 or len(enable_rise) != 2 or len(enable_fall) != 2:
        print("error: stimulus does not hold two clear pulses and two count windows", file=sys.stderr)
        return 1
    input_edges = crossings(time, waves["v(in)"], half, True)
    if len(input_edges) < 100:
        print("error: input clock missing", file=sys.stderr)
        return 1
    input_period = float(np.median(np.diff(input_edges)))

    # COUNTS HELD THROUGH EACH WAIT
    ends = [clear_rise[1] - 1e-9, time[-1]]
    reads_ok = []
    for window in range(2):
        expected = int(np.sum((input_edges > enable_rise[window]) & (input_edges < enable_fall[window]))) % 16
        held = bits_over(waves, enable_fall[window] + SETTLE, ends[window], supply)
        wait_ns = (ends[window] - enable_fall[window]) * 1e9
        shown = "no full-level count" if held is None else held
        print(f"# window {window + 1}: expected {expected}, held {shown} over {wait_ns:.0f} ns")
        reads_ok.append(held == expected)

    # TICK
    ticks = crossings(time, waves["v(tick)"], half, True)
    if len(ticks) < 10:
        print("error: tick is not running", file=sys.stderr)
        tick_ok = False
    else:
        periods = np.diff(ticks[1:]) / input_period
        tick_ok = bool(np.all(np.abs(periods - 16) < 0.25))
        tick_period = 16 * input_period
        covers_run = ticks[0] < time[0] + 2 * tick_period and ticks[-1] > time[-1] - 1.1 * tick_period
        tick_ok = tick_ok and covers_run
        print(f"# tick: {len(periods)} periods from {periods.min():.3f} to {periods.max():.3f} input cycles")

    print(f"prescaler_ok = {int(all(reads_ok) and tick_ok)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"prescaler_post: {error}", file=sys.stderr)
        sys.exit(1)
