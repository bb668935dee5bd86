import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.noise import BAND, F_OUT, SOURCES, jitter, ssb_dbc  # noqa: E402


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    header, body = rows[0], rows[1:]
    expected = ["frequency_hz", *SOURCES, "total"]
    if header != expected or not body:
        raise ValueError(f"{path}: columns {header}, expected {expected}")
    data = np.array(body, dtype=float)
    return {name: data[:, i] for i, name in enumerate(header)}


def main(arguments):
    parser = argparse.ArgumentParser(description="output phase noise by source from a model bench run")
    parser.add_argument("spectrum", help="phase_noise.csv in the model bench's noise folder")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--run", required=True, help="the command that made the spectrum, for the title")
    parser.add_argument("--omit", nargs="*", default=[], choices=SOURCES,
                        help="sources whose estimate was refused, left out of the total")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(arguments)
    try:
        data = read(options.spectrum)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    freq = data["frequency_hz"]
    shown = [name for name in SOURCES if name not in options.omit]
    if options.omit:
        data["total"] = sum(data[name] for name in shown)
    figure, axes = plt.subplots(figsize=(8, 5))
    for name in [*shown, "total"]:
        share = jitter(freq, data[name]) * 1e12
        style = {"color": "black", "linewidth": 2} if name == "total" else {"linewidth": 1}
        axes.semilogx(freq, ssb_dbc(np.maximum(data[name], 1e-60)), label=f"{name} ({share:.2f} ps)", **style)
    axes.axvspan(BAND[0], BAND[1], color="0.93", zorder=0)
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    title = f"Output phase noise at {F_OUT / 1e9:.1f} GHz, {options.corner}, model estimate\n{options.run}"
    if options.omit:
        title += f"\n{', '.join(options.omit)} refused and left out of the total"
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(options.out, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
