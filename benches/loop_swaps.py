import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from coreclock import spice  # noqa: E402

CELLS = ["refbuf", "pfd", "cpump", "bias", "lpf", "presets", "regulator",
         "ring", "lvlshift", "div2", "div23", "divchain", "prescaler", "outbuf"]

# cells swapped to transistors at each stage, cumulative
STAGES = [
    ("behavioural", []),
    ("detector", ["refbuf", "pfd"]),
    ("pump", ["cpump", "bias"]),
    ("filter", ["lpf", "presets"]),
    ("divider", ["divchain", "div23", "prescaler"]),
    ("div2", ["div2"]),
    ("regulator", ["regulator"]),
    ("oscillator", ["ring", "lvlshift"]),
    ("output", ["outbuf"]),
]


def stage_deck(stage_index, corner="tt"):
    transistor = {cell for _, cells in STAGES[:stage_index + 1] for cell in cells}
    behavioural = [cell for cell in CELLS if cell not in transistor]

    pll = (ROOT / "circuits" / "pll.sp").read_text()
    for cell in behavioural:
        pll = re.sub(rf"(?m)(\s){cell}$", rf"\1bhv_{cell}", pll)

    bench = (ROOT / "benches" / "loop.sp").read_text().splitlines()
    title, body = bench[0], [line for line in bench[1:] if not line.lower().startswith(".include")]

    lines = [f"{title} ({STAGES[stage_index][0]} stage)", spice.kit_header(corner)]
    lines.append(f".include {ROOT / 'benches' / 'standins.sp'}")
    # lockdet only reads the detector, so it stays on transistors at every stage
    lines.append(f".include {ROOT / 'circuits' / 'lockdet.sp'}")
    lines += [f".include {ROOT / 'circuits' / (cell + '.sp')}" for cell in CELLS if cell in transistor]
    lines.append(pll)
    lines += [line.replace("$ROOT", str(ROOT)) for line in body]
    return "\n".join(lines) + "\n"


def run_stage(stage_index, corner="tt"):
    name = STAGES[stage_index][0]
    folder = ROOT / "build" / "loop_swaps" / name
    deck = stage_deck(stage_index, corner)
    try:
        spice.run(deck, folder, name="run")
    except spice.SimulationError as error:
        return name, {"error": str(error)}
    environment = dict(os.environ, SIGNOFF_DIR=str(folder),
                       SIGNOFF_VDD=str(spice.CORNERS[corner][1]))
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "loop_post.py")],
                          capture_output=True, text=True, env=environment)
    if post.returncode != 0:
        return name, {"error": post.stderr.strip()}
    return name, dict(spice.figures(post.stdout))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("stages", nargs="*", help="stage names (default: all)")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    names = [name for name, _ in STAGES]
    chosen = arguments.stages or names
    unknown = set(chosen) - set(names)
    if unknown:
        parser.error(f"unknown stage {sorted(unknown)}")
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = dict(pool.map(run_stage, [names.index(name) for name in chosen]))
    failed = False
    for name in chosen:
        figures = results[name]
        if "error" in figures:
            failed = True
            print(f"{name}: FAILED {figures['error']}")
        else:
            print(f"{name}: " + ", ".join(f"{key} = {value:g}" for key, value in figures.items()))
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
