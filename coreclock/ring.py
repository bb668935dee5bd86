import numpy as np

from coreclock.waves import WaveformError, read_table
from coreclock.worst import worst

BANDS = 8
POINTS = 6  # control 0.65 to 0.90 V in 50 mV steps
COLUMNS = {
    "band_no": "band", "vctl_v": "vctl", "rail_v": "rail", "freq_hz": "freq",
    "duty_ratio": "duty", "iring_a": "iring", "div_ratio_out": "divratio", "supply_v": "supply",
    "reg_top_rail": "top_rail", "reg_top_freq": "top_freq",
    "reg_bottom_rail": "bottom_rail", "reg_bottom_freq": "bottom_freq",
}

# PRESETS AND TARGETS
PRESET_LOW = 0.75
PRESET_MIDDLE = 0.82
PRESET_HIGH = 0.89
TARGETS_HZ = (600e6, 700e6, 800e6, 900e6, 1000e6)  # N = 12 to 20 from 50 MHz


class DataError(RuntimeError):
    pass


# SWEEP TABLE

def read_sweep(path):
    try:
        table = read_table(path, min_rows=BANDS * POINTS, needed=COLUMNS)
    except WaveformError as error:
        raise DataError(str(error)) from None
    count = len(table["band_no"])
    if count != BANDS * POINTS:
        raise DataError(f"{path}: {count} points, expected {BANDS * POINTS}")
    return [{key: float(table[name][row]) for name, key in COLUMNS.items()} for row in range(count)]


def by_band(rows):
    bands = {}
    for row in rows:
        band = int(round(row["band"]))
        if band < 0 or band >= BANDS or row["freq"] <= 0 or row["rail"] <= 0:
            raise DataError(f"bad point {row}")
        bands.setdefault(band, []).append(row)
    for band in range(BANDS):
        points = bands.get(band, [])
        if len(points) != POINTS:
            raise DataError(f"band {band} has {len(points)} points")
        points.sort(key=lambda row: row["vctl"])
    return bands


# TUNING CURVES
# Points are 50 mV of control apart, so values between them come from a parabola through
# the three nearest points. A straight line between two points read the lock rail up to
# 2 mV off against the 25 mV sweep.

def nearest_three(xs, x):
    """Start index of the three consecutive points around x; None outside the range."""
    if len(xs) < 3 or not xs[0] <= x <= xs[-1]:
        return None
    segment = next(i for i in range(len(xs) - 1) if x <= xs[i + 1])
    start = segment if segment == 0 or (segment + 2 < len(xs) and x - xs[segment] > xs[segment + 1] - x) \
        else segment - 1
    return min(start, len(xs) - 3)


def parabola(xs, ys, start):
    return np.polyfit(xs[start:start + 3], ys[start:start + 3], 2)


def interpolate(xs, ys, x):
    """Value at x of the parabola through the three points nearest x; None outside the range."""
    start = nearest_three(xs, x)
    if start is None:
        return None
    return float(np.polyval(parabola(xs, ys, start), x))


def solve(xs, ys, y):
    """x where the parabola through the three points nearest it meets y, on increasing ys;
    None outside the range."""
    segment = next((i for i in range(len(xs) - 1) if ys[i] <= y <= ys[i + 1]), None)
    if segment is None:
        return None
    guess = xs[segment] + (y - ys[segment]) / (ys[segment + 1] - ys[segment]) * (xs[segment + 1] - xs[segment])
    coefficients = parabola(xs, ys, nearest_three(xs, guess))
    coefficients[-1] -= y
    roots = [root.real for root in np.roots(coefficients) if abs(root.imag) < 1e-12]
    if not roots:
        return None
    return float(min(roots, key=lambda root: abs(root - guess)))


def local_gain(rails, freqs, rail):
    """df/drail of the parabola through the three points nearest rail."""
    start = nearest_three(rails, rail)
    if start is None:
        raise DataError(f"rail {rail} outside the sweep")
    return float(np.polyval(np.polyder(parabola(rails, freqs, start)), rail))


def band_overlap_pct(bands):
    """Smallest overlap of adjacent bands, as a share of the slower band's span."""
    shares = []
    for band in range(BANDS - 1):
        slow = [row["freq"] for row in bands[band]]
        fast = [row["freq"] for row in bands[band + 1]]
        if max(slow) <= min(slow):
            raise DataError(f"band {band} does not tune")
        shares.append((f"b{band}", 100 * (max(slow) - min(fast)) / (max(slow) - min(slow))))
    return worst(shares, "min")[1]


def column(points, key):
    return [row[key] for row in points]


def at_control(points, key, control):
    return interpolate(column(points, "vctl"), column(points, key), control)


# LOCK POINTS

def lock_point(bands, target):
    """Band kept by the nearest-band search at the middle preset, and the lock there.

    Returns (band, control, rail, relative gain in 1/V). The gain is the slope at the
    lock of the parabola through the three nearest points, divided by the target frequency.
    """
    middle = []
    for band in range(BANDS):
        freq = at_control(bands[band], "freq", PRESET_MIDDLE)
        if freq is None:
            raise DataError(f"band {band} not swept at the middle preset")
        middle.append((band, abs(freq - target)))
    band = min(middle, key=lambda item: item[1])[0]

    points = bands[band]
    freqs = column(points, "freq")
    if any(right <= left for left, right in zip(freqs, freqs[1:])):
        raise DataError(f"band {band} does not rise monotonically with the rail")
    controls = column(points, "vctl")
    control = solve(controls, freqs, target)
    if control is None:
        raise DataError(f"band {band} does not reach {target / 1e6:.0f} MHz over the control range")
    rails = column(points, "rail")
    rail = solve(rails, freqs, target)
    return band, control, rail, local_gain(rails, freqs, rail) / target


def lock_points(bands):
    return {target: lock_point(bands, target) for target in TARGETS_HZ}


def lowest_lock(points):
    """(target, lock) of the lowest lock rail; the first target listed wins a tie."""
    return min(points.items(), key=lambda item: item[1][2])


# FIGURES OF THE RING BENCH

def figures(rows):
    bands = by_band(rows)
    supply = rows[0]["supply"]
    if not 1.0 < supply < 1.4:
        raise DataError(f"supply {supply} V out of range")
    ratio = rows[0]["divratio"]
    if ratio < 0:
        raise DataError("the divider check did not run")

    out = []
    for band in range(BANDS):
        for row in bands[band]:
            label = f"{row['vctl']:.3f}".replace(".", "p")
            out.append((f"freq_b{band}_v{label}_mhz", row["freq"] / 1e6))

    # PRESETS
    lows, spans = [], []
    for band in range(BANDS):
        low = at_control(bands[band], "freq", PRESET_LOW)
        high = at_control(bands[band], "freq", PRESET_HIGH)
        if low is None or high is None:
            raise DataError(f"band {band} not swept over the presets")
        out.append((f"freq_b{band}_preset_low_mhz", low / 1e6))
        out.append((f"freq_b{band}_preset_high_mhz", high / 1e6))
        lows.append(low)
        spans.append(high / low)
    step = max(b / a for a, b in zip(lows, lows[1:]))
    out.append(("band_step_max", step))
    out.append(("preset_span_min", min(spans)))
    out.append(("preset_span_over_step_min", min(spans) / step))

    # LOCK POINTS
    points = lock_points(bands)
    for target, (band, control, rail, gain) in points.items():
        label = f"{target / 1e6:.0f}mhz"
        out.append((f"lock_band_{label}", band))
        out.append((f"lock_rail_{label}_v", rail))
        out.append((f"relative_gain_{label}_per_v", gain))
    target, (band, control, rail, gain) = lowest_lock(points)
    out.append(("lock_rail_low_v", rail))
    out.append(("lock_control_low_v", control))
    out.append(("lock_target_low_mhz", target / 1e6))
    out.append(("relative_gain_low_lock_per_v", gain))
    out.append(("relative_gain_max_per_v", worst([(f"{t / 1e6:.0f}", p[3]) for t, p in points.items()], "max")[1]))
    out.append(("kvco_lock_max_ghz_per_v",
                worst([(f"{t / 1e6:.0f}", p[3] * t / 1e9) for t, p in points.items()], "max")[1]))

    # RANGE ENDS
    out.append(("rail_low_v", rows[0]["bottom_rail"]))
    out.append(("rail_high_v", rows[0]["top_rail"]))
    out.append(("coverage_low_mhz", rows[0]["bottom_freq"] / 1e6))
    out.append(("coverage_high_mhz", rows[0]["top_freq"] / 1e6))
    out.append(("band_overlap_pct", band_overlap_pct(bands)))
    out.append(("div2_ok", 1 if abs(ratio - 1) < 0.01 else 0))
    duty = worst([(index, row["duty"] - 0.5) for index, row in enumerate(rows)], "magnitude")[1] + 0.5
    out.append(("lvlshift_duty_worst_pct", 100 * duty))
    out.append(("ring_current_max_ma", max(abs(row["iring"]) for row in rows) * 1e3))
    return out
