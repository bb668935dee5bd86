import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coreclock.waves import crossings, read_table  # noqa: E402

RATIOS = (6, 7, 8, 9, 10)
REQUIRED_MHZ = (500, 700)
SETTLE_CYCLES = 16  # out of the power-up state, after the first input edge
CYCLES = 68  # input cycles a rate runs in benches/divchain.sp, after a 0.2 ns start
CHECKED_PERIODS = 4


def divides(waves, ratio, level, start, input_period):
    edges = crossings(waves["time"], waves[f"v(out{ratio})"], level)
    edges = edges[edges > start + SETTLE_CYCLES * input_period]
    if len(edges) < CHECKED_PERIODS + 1:
        return False, f"{len(edges)} output edges after the settling cycles"
    periods = np.diff(edges[:CHECKED_PERIODS + 1]) / input_period
    return bool(np.all(np.abs(periods - ratio) < 0.25)), " ".join(f"{p:.3f}" for p in periods)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    files = sorted(folder.glob("divchain_*e6.txt"), key=lambda p: float(p.stem.split("_")[1]))
    rates = {round(float(path.stem.split("_")[1]) / 1e6): path for path in files}
    stops = {rate: CYCLES / float(path.stem.split("_")[1]) + 0.2e-9 for rate, path in rates.items()}
    missing = [rate for rate in REQUIRED_MHZ if rate not in rates]
    if missing:
        print(f"error: no waveform for {missing} MHz in {folder}", file=sys.stderr)
        return 1

    passing = {}
    for rate, path in sorted(rates.items()):
        waves = read_table(path, min_rows=100, stop=stops[rate])
        level = 0.5 * float(np.median(waves["v(vdd)"]))
        inputs = crossings(waves["time"], waves["v(in6)"], level)
        if len(inputs) < 10:
            print(f"error: input clock missing at {rate} MHz", file=sys.stderr)
            return 1
        input_period = float(np.median(np.diff(inputs)))
        results = []
        for ratio in RATIOS:
            good, detail = divides(waves, ratio, level, inputs[0], input_period)
            results.append(good)
            print(f"# {rate} MHz, divide by {ratio}: {'pass' if good else 'FAIL'}, periods in input cycles {detail}")
        passing[rate] = all(results)

    ok = all(passing[rate] for rate in REQUIRED_MHZ)
    print(f"divchain_ok = {int(ok)}")

    # highest rate reached with every lower rate also passing
    fmax = None
    for rate in sorted(passing):
        if not passing[rate]:
            break
        fmax = rate
    if fmax is not None and fmax != max(passing):
        print(f"divchain_fmax_mhz = {fmax}")
    elif fmax is not None:
        print(f"# every swept rate passed, so the maximum lies above {fmax} MHz and is not printed")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"divchain_post: {error}", file=sys.stderr)
        sys.exit(1)
