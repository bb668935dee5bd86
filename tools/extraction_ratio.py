"""Prints the extracted-to-schematic frequency ratio of each band at the top of the rail, from two ring bench runs."""
import sys

import numpy as np


def top_of_rail(path):
    data = np.genfromtxt(path, names=True)
    top = data["vctl_v"] == data["vctl_v"].max()
    return {int(band): freq for band, freq in zip(data["band_no"][top], data["freq_hz"][top])}


def main(*pairs):
    print("| corner | " + " | ".join(f"band {band}" for band in range(8)) + " |")
    print("|---|" + "---|" * 8)
    for pair in pairs:
        corner, schematic, extracted = pair.split(",")
        before, after = top_of_rail(schematic), top_of_rail(extracted)
        print(f"| {corner} | " + " | ".join(f"{after[band] / before[band]:.3f}" for band in range(8)) + " |")


if __name__ == "__main__":
    main(*sys.argv[1:])
