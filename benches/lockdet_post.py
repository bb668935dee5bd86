import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coreclock.waves import crossings, pulses, read_table  # noqa: E402

STOPS = {"coarse": 2e-9 + 8 * 20e-9 + 1e-9, "fine": 2e-9 + 5 * 20e-9 + 1e-9}  # tran stops in benches/lockdet.sp
SKIPPED = 2                # pulses of each run before the flop has seen a whole cycle
SETUP = 0.2e-9             # wide must hold this long either side of the sampling edge
BRACKET = 60e-12           # widest gap allowed between the pulses either side of the threshold
COPIES = {"up": "late", "dn": "early"}


class ThresholdError(ValueError):
    pass


def judged_pulses(waves, signal, copy, supply):
    """Width of each pulse on signal and the wide level at the next reference edge."""
    time = waves["time"]
    half = 0.5 * supply
    references = crossings(time, waves[f"v(ref_{copy})"], half)
    found = pulses(time, waves[f"v({signal}_{copy})"], half)[SKIPPED:]
    wide = waves[f"v(wide_{copy})"] / supply

    widths, flags = [], []
    for start, stop in found:
        later = references[references > stop]
        if later.size == 0 or later[0] + SETUP > time[-1]:
            break
        edge = later[0]
        levels = np.interp([edge - SETUP, edge + SETUP], time, wide)
        if np.all(levels > 0.9):
            flags.append(1)
        elif np.all(levels < 0.1):
            flags.append(0)
        else:
            raise ThresholdError(f"wide_{copy} is not settled across the reference edge at {edge * 1e9:.2f} ns")
        widths.append(stop - start)
    return np.array(widths), np.array(flags, dtype=int)


def threshold(widths, flags):
    """Width halfway between the widest pulse passed and the narrowest flagged, with every
    narrower pulse passed and every wider one flagged."""
    if flags.size < 4:
        raise ThresholdError(f"{flags.size} pulses judged")
    order = np.argsort(widths)
    widths, flags = widths[order], flags[order]
    if not (flags[0] == 0 and flags[-1] == 1):
        raise ThresholdError("the sweep does not reach both sides of the threshold")
    flip = int(np.argmax(flags))
    if np.any(flags[flip:] == 0):
        raise ThresholdError("pulses are flagged out of order of their widths")
    gap = widths[flip] - widths[flip - 1]
    if gap > BRACKET:
        raise ThresholdError(f"the pulses either side of the threshold are {gap * 1e12:.0f} ps apart")
    return 0.5 * (widths[flip - 1] + widths[flip])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    needed = ["time", "v(vdd)"] + [f"v({name}_{copy})" for copy in COPIES.values()
                                    for name in ("ref", "up", "dn", "wide")]
    runs = {run: read_table(folder / f"lockdet_{run}.txt", min_rows=200, needed=needed, stop=stop)
            for run, stop in STOPS.items()}

    found = {}
    for signal, copy in COPIES.items():
        widths, flags = [], []
        for run, waves in runs.items():
            supply = float(np.median(waves["v(vdd)"]))
            run_widths, run_flags = judged_pulses(waves, signal, copy, supply)
            widths.append(run_widths)
            flags.append(run_flags)
            print(f"# {signal} pulses, {run} run: {run_widths.size} judged, widths in ns"
                  f" {' '.join(f'{width * 1e9:.3f}' for width in run_widths)}, flags {''.join(map(str, run_flags))}")
        found[signal] = threshold(np.concatenate(widths), np.concatenate(flags))

    print(f"threshold_up_ns = {found['up'] * 1e9:.4f}")
    print(f"threshold_dn_ns = {found['dn'] * 1e9:.4f}")
    print(f"threshold_ns = {max(found.values()) * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError) as error:
        print(f"lockdet_post: {error}", file=sys.stderr)
        sys.exit(1)
