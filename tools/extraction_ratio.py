"""Prints the extracted-to-schematic frequency ratio of each band at the top of the rail, from two ring bench runs."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coreclock.ring import BANDS, by_band, read_sweep  # noqa: E402


def top_of_rail(path):
    return {band: points[-1]["freq"] for band, points in by_band(read_sweep(path)).items()}


def main(*pairs):
    print("| corner | " + " | ".join(f"band {band}" for band in range(BANDS)) + " |")
    print("|---|" + "---|" * BANDS)
    for pair in pairs:
        corner, schematic, extracted = pair.split(",")
        before, after = top_of_rail(schematic), top_of_rail(extracted)
        print(f"| {corner} | " + " | ".join(f"{after[band] / before[band]:.3f}" for band in range(BANDS)) + " |")


if __name__ == "__main__":
    main(*sys.argv[1:])
