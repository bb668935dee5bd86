import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coreclock.ring import BANDS, DataError, by_band, lock_points, read_sweep  # noqa: E402

DEFAULT_DATA = Path("build/signoff/coreclock.sim.ring/spec/ring/tt_vdd_1.2/ring_sweep.dat")
OUTPUT = Path("doc/plots/ring_tuning_tt.png")


def main():
    data = Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT_DATA
    try:
        rows = read_sweep(data)
        bands = by_band(rows)
        locks = lock_points(bands)
    except (OSError, DataError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    supply = rows[0]["supply"]

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for band in range(BANDS):
        rails = [row["rail"] for row in bands[band]]
        freqs = [row["freq"] / 1e6 for row in bands[band]]
        axes.plot(rails, freqs, marker=".", label=f"band {band}")
    axes.axhspan(600, 1000, color="0.9", zorder=0)
    axes.plot([lock[2] for lock in locks.values()], [target / 1e6 for target in locks], "kx",
              label="lock, nearest band at 0.82 V")
    axes.set_xlabel("rail (V)")
    axes.set_ylabel("frequency (MHz)")
    low, high = rows[0]["bottom_rail"], rows[0]["top_rail"]
    axes.set_title(f"ring bench, schematic, tt, VDD {supply:.2f} V, rail {low:.3f} to {high:.3f} V")
    axes.grid(True, alpha=0.4)
    axes.legend(ncol=2, fontsize="small")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
