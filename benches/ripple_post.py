import math
import os
import sys
from pathlib import Path

import numpy as np

COLUMNS = ("quiet_s", "ripple_s")
MIN_EDGES = 100
MIN_PERIODS = 3
RIPPLE_HZ = 40e6  # sine on vdd in benches/ripple.sp
HARMONICS = 2


class DataError(RuntimeError):
    pass


def read_edges(path):
    # wrdata repeats quiet_s as the scale column, so the first of two equal names is read
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: non-finite value")
        for name in COLUMNS:
            columns[name].append(values[header.index(name)])
    return {name: np.array(values) for name, values in columns.items()}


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


def main():
    if len(sys.argv) > 1:
        path = Path(sys.argv[1])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "ripple_edges.dat"
    try:
        edges = read_edges(path)
        quiet = phase_deviation_pp(edges["quiet_s"])
        ripple = phase_deviation_pp(edges["ripple_s"])
    except (OSError, DataError, ValueError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    print(f"phase_deviation_quiet_pp_ps = {quiet * 1e12:.6g}")
    print(f"phase_deviation_pp_ps = {ripple * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
