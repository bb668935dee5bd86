import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coreclock.waves import crossings, pulses, read_table  # noqa: E402

STOP = 2e-9 + 41 * 20e-9   # tran stop in benches/lockdet.sp
SKIPPED = 2                # pulses before the flop has seen a whole cycle
SETUP = 0.2e-9             # wide must hold this long either side of the sampling edge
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
    return 0.5 * (widths[flip - 1] + widths[flip])


def main():
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "lockdet.txt"
    needed = ["time", "v(vdd)"] + [f"v({name}_{copy})" for copy in COPIES.values()
                                    for name in ("ref", "up", "dn", "wide")]
    waves = read_table(path, min_rows=1000, needed=needed, stop=STOP)
    supply = float(np.median(waves["v(vdd)"]))

    found = {}
    for signal, copy in COPIES.items():
        widths, flags = judged_pulses(waves, signal, copy, supply)
        found[signal] = threshold(widths, flags)
        print(f"# {signal} pulses: {widths.size} judged, {widths.min() * 1e9:.3f} to {widths.max() * 1e9:.3f} ns,"
              f" {flags.sum()} flagged")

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
