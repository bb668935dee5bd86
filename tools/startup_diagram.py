import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coreclock.datasheet import ReportError, write_block  # noqa: E402
from coreclock.startup import STEPS, Trace, TraceError  # noqa: E402

SHORT = {"bias and regulator": "start", "code calculation": "code", "release": "rel."}
COLOURS = ["#d9d9d9", "#9ecae1", "#fdd0a2", "#c7e9c0", "#dadaeb", "#fcbba1"]
PRESETS = {0: "low", 1: "mid", 2: "high"}
LANES = [
    ("rst_n", "reset released"),
    ("en", "bias, vbg, regulator"),
    ("psel", "preset on C1"),
    ("hold", "pump on hold"),
    ("cnt_en", "count window"),
    ("band", "band"),
    ("locked", "locked"),
    ("gate", "PLL clock on clk_out"),
]
LEAD_US = 0.6


def from_release(changes):
    """The outputs hold their reset values from reset release until the first logged change."""
    return [(0.0, changes[0][1])] + changes[1:]


def presets(trace):
    changes = []
    for row in trace.rows:
        value = PRESETS[row["psel"]] if row["pen"] else "released"
        if not changes or changes[-1][1] != value:
            changes.append((trace.time_us(row["cycle"]), value))
    return changes


def bits(axes, lane, changes, end):
    times = [-LEAD_US] + [time for time, _ in changes] + [end]
    values = [0] + [value for _, value in changes]
    levels = [lane + 0.15 + 0.6 * bool(value) for value in values] + [lane + 0.15 + 0.6 * bool(values[-1])]
    axes.step(times, levels, where="post", color="black", linewidth=0.9)


def bus(axes, lane, changes, end):
    spans = [(time, next_time, value) for (time, value), (next_time, _) in
             zip(changes, changes[1:] + [(end, None)])]
    for start, stop, value in spans:
        axes.fill_between([start, stop], lane + 0.15, lane + 0.75, color="white", edgecolor="black",
                          linewidth=0.7)
        if stop - start > 0.25:
            axes.text((start + stop) / 2, lane + 0.45, str(value), ha="center", va="center", fontsize=6)


def panel(axes, trace, divide_n):
    steps, locked = trace.steps()
    end = locked + 0.6
    lanes = len(LANES)
    for index, ((name, start, stop), colour) in enumerate(zip(steps, COLOURS)):
        axes.axvspan(start, stop, color=colour, alpha=0.45, linewidth=0)
        axes.text((start + stop) / 2, lanes + 0.35, SHORT.get(name, name), ha="center", va="center",
                  fontsize=6.5)
        axes.axvline(start, color="0.4", linewidth=0.5, linestyle=":")
        # neighbouring steps can start a few hundred ns apart, so their times alternate in height
        axes.text(start, -0.3 - 0.45 * (index % 2), f"{start:.2f}", ha="center", va="top", fontsize=6)
    axes.axvline(locked, color="black", linewidth=0.8)
    axes.text(locked, -0.45, f"{locked:.2f}", ha="center", va="top", fontsize=6, fontweight="bold")

    for index, (name, text) in enumerate(LANES):
        lane = lanes - 1 - index
        if name == "rst_n":
            bits(axes, lane, [(0.0, 1)], end)
        elif name == "psel":
            bus(axes, lane, from_release(presets(trace)), end)
        elif name == "band":
            bus(axes, lane, from_release(trace.signal(name)), end)
        else:
            bits(axes, lane, from_release(trace.signal(name)), end)
        axes.text(-LEAD_US - 0.1, lane + 0.45, text, ha="right", va="center", fontsize=7)

    axes.set_xlim(-LEAD_US, end)
    axes.set_ylim(-1.4, lanes + 0.8)
    axes.set_yticks([])
    for side in ("left", "right", "top"):
        axes.spines[side].set_visible(False)
    axes.set_title(f"N = {divide_n}: band {trace.band}, pump code {trace.icode}, locked at {locked:.2f} µs",
                   fontsize=8, loc="left")


def table(traces):
    lines = [
        "| step | " + " | ".join(f"N = {n}, from (µs) | N = {n}, length (µs)" for n in traces) + " |",
        "|---|" + "---|---|" * len(traces),
    ]
    timed = {n: trace.steps() for n, trace in traces.items()}
    for index, (name, _) in enumerate(STEPS):
        cells = []
        for n in traces:
            _, start, stop = timed[n][0][index]
            cells += [f"{start:.2f}", f"{stop - start:.2f}"]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    lines.append("| locked | " + " | ".join(f"{timed[n][1]:.2f} | " for n in traces) + " |")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description="start-up timing diagram from start-up runs of the sequencer")
    parser.add_argument("--run", action="append", required=True, metavar="N=STARTUP_JSON",
                        help="startup.json of benches/logic/startup.py at one N, given once for each N")
    parser.add_argument("--label", required=True, help="what made the runs, printed under the diagram")
    parser.add_argument("--png", type=Path, required=True)
    parser.add_argument("--datasheet", type=Path, help="write the step table between the markers of this file")
    options = parser.parse_args(arguments)

    try:
        traces = {}
        for given in options.run:
            n, _, path = given.partition("=")
            if not n.isdigit() or not path:
                raise TraceError(f"--run takes N=PATH, not {given}")
            traces[int(n)] = Trace(path)
        body = table(traces)

        figure, panels = plt.subplots(len(traces), 1, figsize=(8, 2.8 * len(traces)), squeeze=False)
        for axes, (n, trace) in zip(panels[:, 0], traces.items()):
            panel(axes, trace, n)
        panels[-1, 0].set_xlabel("time from reset release (µs)", fontsize=7)
        figure.text(0.01, 0.005, textwrap.fill(f"Generated by tools/startup_diagram.py from {options.label}", 150),
                    fontsize=6, color="0.3")
        figure.tight_layout(rect=(0.1, 0.04, 1, 1))
        options.png.parent.mkdir(parents=True, exist_ok=True)
        figure.savefig(options.png, dpi=100)
        plt.close(figure)
        with Image.open(options.png) as image:
            image.convert("RGB").quantize(colors=32).save(options.png, optimize=True)

        if options.datasheet:
            write_block(options.datasheet, "startup",
                        f"*Generated by tools/startup_diagram.py from {options.label}. "
                        f"Do not edit by hand.*\n\n{body}")
        else:
            print(body)
    except (TraceError, ReportError) as error:
        print(f"startup_diagram: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
