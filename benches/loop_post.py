"""Lock figures of the loop bench, from the waveforms it wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coreclock.lock import lock_figures, rising_edges  # noqa: E402

COLUMNS = ("reference", "divider", "output", "supply_current", "vctrl", "preset_enable")


def read_waves(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path}: expected {2 * len(COLUMNS)} columns, found {data.shape}")
    waves = {name: data[:, 2 * k + 1] for k, name in enumerate(COLUMNS)}
    waves["time"] = data[:, 0]
    return waves


def cpu_seconds(path):
    text = path.read_text().strip()
    if not text:
        raise ValueError(f"{path} is empty")
    return float(text)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_waves(folder / "loop_waves.txt")
    releases = rising_edges(waves["time"], -waves["preset_enable"], -vdd / 2)
    if releases.size != 1:
        raise ValueError(f"expected one release of the presets, found {releases.size}")
    result = lock_figures(waves["time"], waves["reference"], waves["divider"],
                          waves["output"], waves["supply_current"], vdd, release=releases[0])
    print(f"release_us = {releases[0] * 1e6:.6g}")
    for name in ("locked", "settling_time_us", "initial_phase_error_ps",
                 "final_phase_error_ps", "worst_last_error_ps",
                 "mean_output_period_ps", "power_mw"):
        print(f"{name} = {result[name]:.6g}")
    print(f"vctrl_final_v = {waves['vctrl'][-1]:.6g}")
    print(f"cpu_time_s = {cpu_seconds(folder / 'cpu_time.txt'):.6g}")
    np.savetxt(folder / "loop_errors.txt",
               np.column_stack([result["divider_edges"], result["errors"]]),
               header="divider edge time (s), phase error (s)")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"loop_post: {error}", file=sys.stderr)
        sys.exit(1)
