import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coreclock.waves import crossings, read_table  # noqa: E402

FULL = 0.9      # a pulse must reach this share of the supply
NARROW = 0.8    # and stay above half supply for this share of its source's high time
STOP = 85e-9    # tran stop in benches/outbuf.sp


def pulses(time, voltage, supply):
    """Every excursion above 10 % of supply as (start, stop, peak, width at half supply)."""
    above = voltage > 0.1 * supply
    starts = np.nonzero(~above[:-1] & above[1:])[0] + 1
    stops = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    found = []
    for start in starts:
        later = stops[stops > start]
        if len(later) == 0:
            break
        stop = later[0]
        segment = slice(start - 1, stop + 1)
        rise = crossings(time[segment], voltage[segment], 0.5 * supply, True)
        fall = crossings(time[segment], voltage[segment], 0.5 * supply, False)
        width = fall[0] - rise[0] if len(rise) and len(fall) else 0.0
        found.append((time[start], time[stop], voltage[start:stop].max(), width))
    return found


def edge_times(time, voltage, supply, rising):
    low = crossings(time, voltage, 0.2 * supply, rising)
    high = crossings(time, voltage, 0.8 * supply, rising)
    first, second = (low, high) if rising else (high, low)
    spans = []
    for start in first:
        later = second[second > start]
        if len(later):
            spans.append(later[0] - start)
    return np.array(spans)


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "outbuf.txt"
    waves = read_table(path, min_rows=1000, stop=STOP)
    time, out = waves["time"], waves["v(out)"]
    supply = float(np.median(waves["v(vdd)"]))

    # PULSES AND RUNTS
    found = pulses(time, out, supply)
    clock_pulses, reference_pulses, runts = 0, 0, 0
    for start, stop, peak, width in found:
        reference = np.interp(start, time, waves["v(bypass)"]) > 0.5 * supply
        source = waves["v(ref)"] if reference else waves["v(in)"]
        source_high = np.median([w for *_, w in pulses(time, source, supply)])
        if peak < FULL * supply or width < NARROW * source_high:
            runts += 1
            print(f"# runt at {start * 1e9:.2f} ns: peak {peak:.3f} V, width {width * 1e12:.0f} ps")
        elif reference:
            reference_pulses += 1
        else:
            clock_pulses += 1
    print(f"# full pulses: {clock_pulses} from in, {reference_pulses} from ref")
    if clock_pulses < 10 or reference_pulses < 1:
        print("error: the gate never passed the clock, so runts cannot be judged", file=sys.stderr)
        return 1

    # EDGES AND DUTY CYCLE IN THE FIRST GATED WINDOW
    gate_rise = crossings(time, waves["v(gate)"], 0.5 * supply, True)
    gate_fall = crossings(time, waves["v(gate)"], 0.5 * supply, False)
    window = (time > gate_rise[0] + 2e-9) & (time < gate_fall[0])
    rise = edge_times(time[window], out[window], supply, True)
    fall = edge_times(time[window], out[window], supply, False)
    ups = crossings(time[window], out[window], 0.5 * supply, True)
    downs = crossings(time[window], out[window], 0.5 * supply, False)
    if len(rise) < 3 or len(fall) < 3 or len(ups) < 3:
        print("error: too few edges in the first gated window", file=sys.stderr)
        return 1
    highs = [downs[downs > up][0] - up for up in ups[:-1] if np.any(downs > up)]
    duty = 100 * np.mean(highs) / np.median(np.diff(ups))

    print(f"outbuf_rise_ps = {1e12 * rise.max():.1f}")
    print(f"outbuf_fall_ps = {1e12 * fall.max():.1f}")
    print(f"outbuf_duty_pct = {duty:.2f}")
    print(f"outbuf_runts = {runts}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"outbuf_post: {error}", file=sys.stderr)
        sys.exit(1)
