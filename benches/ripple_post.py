import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coreclock.waves import WaveformError, read_table  # noqa: E402
from coreclock.worst import worst  # noqa: E402

RIPPLE_HZ = 40e6  # sine on every supply copy in benches/ripple_netlist.inc
HARMONICS = 3
MIN_EDGES = 40
MIN_PERIODS = 3
MIN_ROWS = 1000
COLUMNS = ("time", "v(clk_out)", "v(nom)", "v(rail)")
SHARES = ("rail", "lvlshift", "decoder", "div2", "outbuf")


class DataError(RuntimeError):
    pass


# EDGES

def cubic_crossings(time, voltage, level):
    """Rising crossings of level, each from the cubic through the two samples either side.

    The bench saves clk_out every 20 ps, which is about one sample on the steep part of an
    edge. A straight line between the two samples around the crossing put up to 1 ps of
    noise on single edges.
    """
    below = voltage < level
    starts = np.nonzero(below[:-1] & ~below[1:])[0]
    found = []
    for start in starts:
        if start < 1 or start + 2 >= time.size:
            continue
        span = slice(start - 1, start + 3)
        origin = time[start]
        coefficients = np.polyfit(time[span] - origin, voltage[span] - level, 3)
        low, high = 0.0, time[start + 1] - origin
        for _ in range(50):
            middle = (low + high) / 2
            if np.polyval(coefficients, middle) < 0:
                low = middle
            else:
                high = middle
        found.append(origin + (low + high) / 2)
    return np.array(found)


def read_run(folder, run):
    path = Path(folder) / f"ripple_{run}.dat"
    try:
        table = read_table(path, min_rows=MIN_ROWS, needed=COLUMNS)
    except WaveformError as error:
        raise DataError(str(error)) from None
    supply = float(np.median(table["v(nom)"]))
    if not 1.0 < supply < 1.4:
        raise DataError(f"{path}: supply {supply} V out of range")
    edges = cubic_crossings(table["time"], table["v(clk_out)"], supply / 2)
    if edges.size < MIN_EDGES:
        raise DataError(f"{path}: {edges.size} clk_out edges, expected at least {MIN_EDGES}")
    return edges, float(np.mean(table["v(rail)"]))


def phase_deviation(times, ripple_hz=RIPPLE_HZ):
    """Edge times about the mean period, over whole ripple periods.

    Returns the peak-to-peak of the part locked to the ripple (the tone and its
    harmonics), the peak-to-peak of everything left after the mean period, and the
    rms of what neither explains.
    """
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

    # MEAN PERIOD AND RIPPLE TONES
    # The line is fitted together with the ripple tone and its harmonics, because a line
    # fitted alone tilts towards the ripple, even over whole periods, and reads a pure sine
    # up to 15 % high.
    index = np.arange(times.size)
    phase = 2 * np.pi * ripple_hz * times
    basis = [np.ones(times.size), index]
    for harmonic in range(1, HARMONICS + 1):
        basis += [np.sin(harmonic * phase), np.cos(harmonic * phase)]
    basis = np.column_stack(basis)
    coefficients = np.linalg.lstsq(basis, times, rcond=None)[0]
    residual = times - coefficients[0] - coefficients[1] * index
    unexplained = times - basis @ coefficients

    # The tones are read on a fine grid of one ripple period, so that their peaks are not
    # missed between edges.
    grid = 2 * np.pi * np.linspace(0, 1, 1001)
    locked = sum(coefficients[2 * harmonic] * np.sin(harmonic * grid)
                 + coefficients[2 * harmonic + 1] * np.cos(harmonic * grid)
                 for harmonic in range(1, HARMONICS + 1))
    return (float(locked.max() - locked.min()), float(residual.max() - residual.min()),
            float(np.sqrt(np.mean(unexplained ** 2))))


def phase_deviation_pp(times, ripple_hz=RIPPLE_HZ):
    """Peak-to-peak of the edge times about the mean period, locked to the ripple."""
    return phase_deviation(times, ripple_hz)[0]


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
    return phase_deviation(quiet[0] + period * np.arange(count) + moved)


def figures(folder, shares=True):
    quiet, rail = read_run(folder, "quiet")
    out = [("clk_out_freq_mhz", (quiet.size - 1) / (quiet[-1] - quiet[0]) / 1e6),
           ("rail_quiet_v", rail),
           ("phase_deviation_quiet_pp_ps", phase_deviation(quiet)[1] * 1e12)]
    noise = []
    for run in ("total",) + (SHARES if shares else ()):
        edges, _ = read_run(folder, run)
        locked, every, unexplained = against_quiet(quiet, edges)
        if run == "total":
            out.append(("phase_deviation_pp_ps", locked * 1e12))
            out.append(("phase_deviation_edges_pp_ps", every * 1e12))
        else:
            out.append((f"ripple_share_{run}_ps", locked * 1e12))
        noise.append((run, unexplained * 1e12))
    out.append(("edge_noise_rms_ps", worst(noise, "max")[1]))
    return out


def main():
    arguments = [argument for argument in sys.argv[1:] if argument != "--shares"]
    folder = Path(arguments[0]) if arguments else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        results = figures(folder, shares="--shares" in sys.argv[1:])
    except (OSError, DataError, WaveformError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
