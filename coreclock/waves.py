from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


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


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in the given direction, linearly interpolated."""
    time, value = checked(time, value)

    # A sample exactly at the level counts as high, so a waveform that only touches the
    # level gives a rising and a falling edge at that sample
    high = value >= level
    if rising:
        index = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        index = np.nonzero(high[:-1] & ~high[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# WRDATA TABLES

def read_table(path, min_rows=2, needed=()):
    """Columns by name of a wrdata file written with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty file")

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
    return {name: data[:, column] for column, name in enumerate(names)}


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
