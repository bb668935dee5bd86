import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coreclock.waves import WaveformError, read_table  # noqa: E402
from coreclock.worst import worst  # noqa: E402

BANDS = 8
POINTS = 11
COLUMNS = {
    "band_no": "band", "vctl_v": "vctl", "rail_v": "rail", "freq_hz": "freq",
    "duty_ratio": "duty", "iring_a": "iring", "div_ratio_out": "divratio", "supply_v": "supply",
    "reg_top_rail": "top_rail", "reg_top_freq": "top_freq",
    "reg_bottom_rail": "bottom_rail", "reg_bottom_freq": "bottom_freq",
}
LOCK_LOW = 0.66
LOCK_HIGH = 0.74


class DataError(RuntimeError):
    pass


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


def interpolate(xs, ys, x):
    """Linear interpolation on increasing xs; None outside the range."""
    for i in range(len(xs) - 1):
        if xs[i] <= x <= xs[i + 1]:
            share = (x - xs[i]) / (xs[i + 1] - xs[i])
            return ys[i] + share * (ys[i + 1] - ys[i])
    return None


def local_gain(rails, freqs, rail):
    """df/drail of the segment that holds rail."""
    for i in range(len(rails) - 1):
        if rails[i] <= rail <= rails[i + 1]:
            return (freqs[i + 1] - freqs[i]) / (rails[i + 1] - rails[i])
    raise DataError(f"rail {rail} outside the sweep")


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


def kvco_max(bands, supply):
    """Largest df/drail over the lock window on bands running at 0.6 to 1.0 GHz there."""
    low, high = LOCK_LOW * supply, LOCK_HIGH * supply
    gains = []
    for band, points in sorted(bands.items()):
        for left, right in zip(points, points[1:]):
            if right["vctl"] <= low or left["vctl"] >= high:
                continue
            if max(left["freq"], right["freq"]) < 0.6e9 or min(left["freq"], right["freq"]) > 1.0e9:
                continue
            gain = (right["freq"] - left["freq"]) / (right["rail"] - left["rail"])
            gains.append((f"b{band}_v{left['vctl']:.3f}", gain))
    if not gains:
        raise DataError("no band runs at 0.6 to 1.0 GHz inside the lock window")
    return worst(gains, "max")[1] / 1e9


def figures(rows):
    bands = by_band(rows)
    supply = rows[0]["supply"]
    if not 1.0 < supply < 1.4:
        raise DataError(f"supply {supply} V out of range")
    ratio = rows[0]["divratio"]
    if ratio < 0:
        raise DataError("the divider check did not run")

    out = []
    spans, lows = [], []
    for band in range(BANDS):
        for row in bands[band]:
            label = f"{row['vctl']:.3f}".replace(".", "p")
            out.append((f"freq_b{band}_v{label}_mhz", row["freq"] / 1e6))
    for band in range(BANDS):
        vctls = [row["vctl"] for row in bands[band]]
        freqs = [row["freq"] for row in bands[band]]
        rails = [row["rail"] for row in bands[band]]
        low = interpolate(vctls, freqs, LOCK_LOW * supply)
        high = interpolate(vctls, freqs, LOCK_HIGH * supply)
        if low is not None:
            out.append((f"freq_b{band}_preset_low_mhz", low / 1e6))
        if high is not None:
            out.append((f"freq_b{band}_preset_high_mhz", high / 1e6))
        if low is not None and high is not None:
            spans.append(high / low)
            lows.append(low)
        rail = interpolate(freqs, rails, 1.0e9)
        if rail is not None:
            out.append((f"rail_1ghz_b{band}_v", rail))
            out.append((f"kvco_1ghz_b{band}_ghz_per_v", local_gain(rails, freqs, rail) / 1e9))
    if len(lows) == BANDS:
        out.append(("band_step_max", max(b / a for a, b in zip(lows, lows[1:]))))
        out.append(("preset_span_min", min(spans)))

    out.append(("rail_low_v", rows[0]["bottom_rail"]))
    out.append(("rail_high_v", rows[0]["top_rail"]))
    out.append(("coverage_low_mhz", rows[0]["bottom_freq"] / 1e6))
    out.append(("coverage_high_mhz", rows[0]["top_freq"] / 1e6))
    out.append(("band_overlap_pct", band_overlap_pct(bands)))
    out.append(("kvco_max_ghz_per_v", kvco_max(bands, supply)))
    out.append(("div2_ok", 1 if abs(ratio - 1) < 0.01 else 0))
    duty = worst([(index, row["duty"] - 0.5) for index, row in enumerate(rows)], "magnitude")[1] + 0.5
    out.append(("lvlshift_duty_worst_pct", 100 * duty))
    out.append(("ring_current_max_ma", max(abs(row["iring"]) for row in rows) * 1e3))
    return out


def main():
    if len(sys.argv) > 1:
        path = Path(sys.argv[1])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "ring_sweep.dat"
    try:
        results = figures(read_sweep(path))
    except (OSError, DataError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
