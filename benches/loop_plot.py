import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from coreclock.lock import EDGE_TOLERANCE, lock_figures  # noqa: E402
from coreclock.waves import read_table  # noqa: E402

USAGE = 'usage: python3 benches/loop_plot.py SETTLE_FOLDER "caption naming the run"'


def main(folder, caption):
    setup = json.loads((folder / "run.json").read_text())
    waves = read_table(folder / "settle_waves.txt", needed=("time", "v(refclk)", "v(xpll.fb)", "v(xpll.vctrl)"))
    time = waves["time"]
    result = lock_figures(time, waves["v(refclk)"], waves["v(xpll.fb)"], None, np.zeros_like(time),
                          setup["vdd"], release=setup["release"])
    step = max(1, time.size // 4000)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    top.plot(result["divider_edges"] * 1e6, result["errors"] * 1e9, ".-", markersize=3)
    top.axhspan(-EDGE_TOLERANCE * 1e9, EDGE_TOLERANCE * 1e9, color="tab:green", alpha=0.2,
                label="lock window, 100 ps")
    top.set_ylabel("phase error (ns)")
    top.legend(loc="upper right")
    bottom.plot(time[::step] * 1e6, waves["v(xpll.vctrl)"][::step])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (us)")
    figure.suptitle(caption, fontsize=10)
    figure.tight_layout()
    output = ROOT / "doc" / "plots" / "lock_transient_tt.png"
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(USAGE)
    main(Path(sys.argv[1]), sys.argv[2])
