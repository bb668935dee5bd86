import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coreclock.waves import WaveformError, crossings, read_table  # noqa: E402

RIPPLE_HZ = 40e6  # sine on every supply copy in benches/ripple.sp
HARMONICS = 2
MIN_EDGES = 40
MIN_PERIODS = 3
MIN_ROWS = 1000
COLUMNS = ("time", "v(clk_out)", "v(nom)", "v(rail)")
SHARES = ("rail", "lvlshift", "decoder", "div2", "outbuf")


class DataError(RuntimeError):
    pass


# EDGES

def read_run(folder, run):
    path = Path(folder) / f"ripple_{run}.dat"
    try:
        table = read_table(path, min_rows=MIN_ROWS, needed=COLUMNS)
    except WaveformError as error:
        raise DataError(str(error)) from None
    supply = float(np.median(table["v(nom)"]))
    if not 1.0 < supply < 1.4:
        raise DataError(f"{path}: supply {supply} V out of range")
    edges = crossings(table["time"], table["v(clk_out)"], supply / 2)
    if edges.size < MIN_EDGES:
        raise DataError(f"{path}: {edges.size} clk_out edges, expected at least {MIN_EDGES}")
    return edges, float(np.mean(table["v(rail)"]))


def phase_deviation_pp(times, ripple_hz=RIPPLE_HZ):
    """Peak-to-peak of the edge times about the mean period, over whole ripple periods."""
    times = np.asarray(times, dtype=float)
    if times.size < MIN_EDGES:
        raise DataError(f"{times.size} edges, expected at least {MIN_EDGES}")
    if np.any(np.diff(times) <= 0):
        raise DataError("edge times do not increase")

    # WHOLE RIPPLE PERIODS
    periods = math.floor((times[-1] - times[0]) * ripple_hz)
    if periods < MIN_PERIODS:
        raise DataError(f"edges span {periods} ripple periods, expected at least {MIN_PERIODS}")
    last = int(np.argmin(np.abs(times - times[0] - periods / ripple_hz)))
    times = times[:last + 1] - times[0]

    # MEAN PERIOD
    # The line is fitted together with the ripple tone and its second harmonic, and
    # only the line is removed. A line fitted alone tilts towards the ripple, even
    # over whole periods, and reads a pure sine up to 15 % high.
    index = np.arange(times.size)
    phase = 2 * np.pi * ripple_hz * times
    basis = [np.ones(times.size), index]
    for harmonic in range(1, HARMONICS + 1):
        basis += [np.sin(harmonic * phase), np.cos(harmonic * phase)]
    coefficients = np.linalg.lstsq(np.column_stack(basis), times, rcond=None)[0]
    residual = times - coefficients[0] - coefficients[1] * index
    return float(residual.max() - residual.min())


def against_quiet(quiet, rippled):
    """Deviation of a rippled run, taken edge by edge against the quiet run.

    Both runs start from the same operating point, so the difference holds the
    ripple's effect alone and not the settling that both runs share.
    """
    if abs(quiet.size - rippled.size) > 2:
        raise DataError(f"{rippled.size} edges against {quiet.size} in the quiet run")

    # An edge close to the start of the saved window can be in one run and not the other
    pairs = []
    for shift in (-1, 0, 1):
        first, second = quiet[max(0, -shift):], rippled[max(0, shift):]
        count = min(first.size, second.size)
        moved = second[:count] - first[:count]
        pairs.append((float(np.median(np.abs(moved))), first[:count], moved))
    _, quiet, moved = min(pairs, key=lambda pair: pair[0])
    count = quiet.size
    period = (quiet[-1] - quiet[0]) / (count - 1)
    if np.max(np.abs(moved)) > period / 4:
        raise DataError("a rippled edge moved by more than a quarter period from the quiet run")
    return phase_deviation_pp(quiet[0] + period * np.arange(count) + moved)


def figures(folder):
    quiet, rail = read_run(folder, "quiet")
    out = [("clk_out_freq_mhz", (quiet.size - 1) / (quiet[-1] - quiet[0]) / 1e6),
           ("rail_quiet_v", rail),
           ("phase_deviation_quiet_pp_ps", phase_deviation_pp(quiet) * 1e12)]
    for run in ("total",) + SHARES:
        edges, _ = read_run(folder, run)
        name = "phase_deviation_pp_ps" if run == "total" else f"ripple_share_{run}_ps"
        out.append((name, against_quiet(quiet, edges) * 1e12))
    return out


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = figures(folder)
    except (OSError, DataError, WaveformError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
