from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


STOP_TOLERANCE = 1e-5  # relative, ngspice puts a computed stop time into tran with six digits


# CROSSINGS

def checked(time, value):
    """Time and value as float arrays, refused when empty, unequal or not finite."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.size < 2 or time.shape != value.shape:
        raise WaveformError("waveform is empty or its time and value columns differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds a non-finite sample")
    return time, value


def _edge_indices(time, value, level, rising):
    """Checked arrays and the sample before each crossing of level in one direction."""
    time, value = checked(time, value)

    # A sample exactly at the level counts as high, so a waveform that only touches the
    # level gives a rising and a falling edge at that sample
    high = value >= level
    if rising:
        index = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        index = np.nonzero(high[:-1] & ~high[1:])[0]
    return time, value, index


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, linearly interpolated."""
    time, value, index = _edge_indices(time, value, level, rising)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge(time, value, level, direction="rising", index=0):
    """Instant and slope dV/dt of one crossing of level, counted from 0, or from the end
    if index is negative. A falling edge gives a negative slope."""
    if direction not in ("rising", "falling"):
        raise ValueError(f"direction must be rising or falling, not {direction!r}")
    time, value, starts = _edge_indices(time, value, level, direction == "rising")
    if not -len(starts) <= index < len(starts):
        raise WaveformError(f"no {direction} crossing {index} of {level} V ({len(starts)} found)")

    sample = starts[index]
    step = time[sample + 1] - time[sample]
    if step <= 0:
        raise WaveformError(f"repeated time point at {time[sample]} s")
    instant = time[sample] + (level - value[sample]) * step / (value[sample + 1] - value[sample])

    # Quadratic through the two samples either side, in units of the local step
    first, last = max(sample - 1, 0), min(sample + 3, time.size)
    if last - first >= 3:
        offset = (time[first:last] - instant) / step
        slope = np.polyfit(offset, value[first:last], 2)[1] / step
    else:
        slope = (value[sample + 1] - value[sample]) / step
    return float(instant), float(slope)


def pulses(time, value, level):
    """(start, stop) of every whole high pulse through level, as rows of an array."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    falls = falls[falls > rises[0]] if rises.size else falls[:0]
    count = min(rises.size, falls.size)
    return np.column_stack([rises[:count], falls[:count]])


# WRDATA TABLES

def read_table(path, min_rows=2, needed=(), stop=None):
    """Columns by name of a wrdata file written with wr_vecnames and wr_singlescale set.

    stop is the last value that the first column must reach, normally the run's stop time.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    text = path.read_text()
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a file without one was cut inside its last row
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: last row is cut")

    names = lines[0][1]
    if len(set(names)) != len(names) or any(_is_number(name) for name in names):
        raise WaveformError(f"{path}: first line is not a list of distinct vector names")
    missing = [name for name in needed if name not in names]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")

    rows = lines[1:]
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} rows, at least {min_rows} expected")
    for number, tokens in rows:
        if len(tokens) != len(names):
            raise WaveformError(f"{path}:{number}: {len(tokens)} values under {len(names)} names")
    try:
        data = np.array([tokens for _, tokens in rows], dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: {names[0]} runs backwards")
    if stop is not None and abs(data[-1, 0] - stop) > STOP_TOLERANCE * abs(stop):
        raise WaveformError(f"{path}: {names[0]} ends at {data[-1, 0]:.6g}, not at {stop:.6g}")
    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
