import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coreclock.lock import lock_figures, rising_edges  # noqa: E402
from coreclock.waves import read_table  # noqa: E402

COLUMNS = {"reference": "v(refclk)", "divider": "v(xpll.fb)", "output": "v(clk_out)",
           "supply_current": "i(vdd)", "vctrl": "v(xpll.vctrl)", "preset_enable": "v(pen)"}


def run_stop(folder):
    """Stop time of the deck in folder, from its cycles parameter and its .tran line."""
    decks = sorted(folder.glob("*.sp"))
    if len(decks) != 1:
        raise ValueError(f"expected one deck in {folder}, found {len(decks)}")
    text = decks[0].read_text()
    cycles = re.search(r"(?mi)^\.param\b.*\bcycles\s*=\s*(\d+)", text)
    if not cycles or not re.search(r"(?mi)^\.tran\s+\S+\s+\{cycles\*20n\}", text):
        raise ValueError(f"{decks[0].name} gives no stop time as cycles*20n")
    return int(cycles.group(1)) * 20e-9


def read_waves(path, stop):
    table = read_table(path, needed=("time", *COLUMNS.values()), stop=stop)
    waves = {name: table[column] for name, column in COLUMNS.items()}
    waves["time"] = table["time"]
    return waves


def release_time(time, preset_enable, vdd):
    """The one falling edge of the presets' enable."""
    releases = rising_edges(time, -preset_enable, -vdd / 2)
    if releases.size != 1:
        raise ValueError(f"expected one release of the presets, found {releases.size}")
    return float(releases[0])


def cpu_seconds(path):
    text = path.read_text().strip() if path.is_file() else ""
    if not text:
        raise ValueError(f"{path} is missing or empty")
    return float(text)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_waves(folder / "loop_waves.txt", run_stop(folder))
    release = release_time(waves["time"], waves["preset_enable"], vdd)
    result = lock_figures(waves["time"], waves["reference"], waves["divider"],
                          waves["output"], waves["supply_current"], vdd, release=release)
    print(f"release_us = {release * 1e6:.6g}")
    for name in ("locked", "settling_time_us", "initial_phase_error_ps", "final_phase_error_ps",
                 "worst_last_error_ps", "final_drift_ps", "mean_output_period_ps", "power_mw"):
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
