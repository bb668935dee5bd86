import math
import os
import sys
from pathlib import Path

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
    lines = Path(path).read_text().split("\n")
    header = lines[0].split()
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: non-finite value")
        rows.append({key: values[header.index(name)] for name, key in COLUMNS.items()})
    if len(rows) != BANDS * POINTS:
        raise DataError(f"{path}: {len(rows)} points, expected {BANDS * POINTS}")
    return rows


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


def band_overlap_pct(bands):
    """Smallest overlap of adjacent bands, as a share of the slower band's span."""
    worst = None
    for band in range(BANDS - 1):
        slow = [row["freq"] for row in bands[band]]
        fast = [row["freq"] for row in bands[band + 1]]
        share = 100 * (max(slow) - min(fast)) / (max(slow) - min(slow))
        worst = share if worst is None else min(worst, share)
    return worst


def kvco_max(bands, supply):
    """Largest df/drail over the lock window on bands running at 0.6 to 1.0 GHz there."""
    low, high = LOCK_LOW * supply, LOCK_HIGH * supply
    worst = None
    for points in bands.values():
        for left, right in zip(points, points[1:]):
            if right["vctl"] <= low or left["vctl"] >= high:
                continue
            if max(left["freq"], right["freq"]) < 0.6e9 or min(left["freq"], right["freq"]) > 1.0e9:
                continue
            gain = (right["freq"] - left["freq"]) / (right["rail"] - left["rail"])
            worst = gain if worst is None else max(worst, gain)
    if worst is None:
        raise DataError("no band runs at 0.6 to 1.0 GHz inside the lock window")
    return worst / 1e9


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
    for band in range(BANDS):
        vctls = [row["vctl"] for row in bands[band]]
        freqs = [row["freq"] for row in bands[band]]
        rails = [row["rail"] for row in bands[band]]
        preset = interpolate(vctls, freqs, LOCK_LOW * supply)
        if preset is not None:
            out.append((f"freq_b{band}_preset_low_mhz", preset / 1e6))
        rail = interpolate(freqs, rails, 1.0e9)
        if rail is not None:
            out.append((f"rail_1ghz_b{band}_v", rail))

    out.append(("rail_low_v", rows[0]["bottom_rail"]))
    out.append(("rail_high_v", rows[0]["top_rail"]))
    out.append(("coverage_low_mhz", rows[0]["bottom_freq"] / 1e6))
    out.append(("coverage_high_mhz", rows[0]["top_freq"] / 1e6))
    out.append(("band_overlap_pct", band_overlap_pct(bands)))
    out.append(("kvco_max_ghz_per_v", kvco_max(bands, supply)))
    out.append(("div2_ok", 1 if abs(ratio - 1) < 0.01 else 0))
    duty = max(rows, key=lambda row: abs(row["duty"] - 0.5))["duty"]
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
