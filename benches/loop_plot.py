"""Lock transient plot (phase error and vctrl against time) from a loop run folder.

Usage: python3 benches/loop_plot.py RUN_FOLDER "caption naming the run"
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main(folder, caption):
    errors = np.loadtxt(folder / "loop_errors.txt")
    waves = np.loadtxt(folder / "loop_waves.txt", usecols=(0, 9))
    step = max(1, waves.shape[0] // 4000)
    waves = waves[::step]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e9, ".-", markersize=3)
    top.axhspan(-0.1, 0.1, color="tab:green", alpha=0.2, label="lock window, 100 ps")
    top.set_ylabel("phase error (ns)")
    top.legend(loc="upper right")
    bottom.plot(waves[:, 0] * 1e6, waves[:, 1])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.suptitle(caption, fontsize=10)
    figure.tight_layout()
    output = ROOT / "doc" / "plots" / "lock_transient_tt.png"
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(Path(sys.argv[1]), sys.argv[2])
