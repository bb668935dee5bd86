import argparse
import importlib.util
import json
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from coreclock import spice  # noqa: E402
from model.params import Params  # noqa: E402

FIGURES = ("first_phase_error_ps", "summed_error_ps", "count_ok", "sign_ok", "power_mw", "cpu_s")


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop_bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def parameters(step):
    text = (step / "step_params.sp").read_text()
    return {name: int(value) for name, value in re.findall(r"\b(band|icode|divide_p)=(\d+)", text)}


def copy_step(step, fine, ceiling):
    """The run folder's step deck in a folder of its own, with the ceiling on the time step."""
    if fine.exists():
        shutil.rmtree(fine)
    fine.mkdir(parents=True)
    for name in ("loop_step.sp", "step_params.sp", "step_start.cir"):
        shutil.copy(step / name, fine / name)

    # the alignment rewrites run.json, so only the keys the bench wrote before the run are kept
    setup = json.loads((step / "run.json").read_text())
    (fine / "run.json").write_text(json.dumps({key: setup[key] for key in ("vdd", "tstop", "static_error")}) + "\n")
    (fine / "next.sh").write_text(f'exec "{sys.executable}" "{ROOT / "benches" / "loop_bench.py"}" "$1" "{fine}"\n')
    (fine / ".spiceinit").write_text(spice.SPICEINIT)

    deck = (fine / "loop_step.sp").read_text()
    deck, count = re.subn(r"(?m)^\.tran 20p \{tstop\}\s*$", f".tran 20p {{tstop}} 0 {ceiling}", deck)
    if count != 1:
        sys.exit(f"loop_fine: {step / 'loop_step.sp'} has no line '.tran 20p {{tstop}}' to put the ceiling on")
    (fine / "loop_step.sp").write_text(deck)
    return fine / "loop_step.sp"


def figures(bench, step, codes):
    setup = json.loads((step / "run.json").read_text())
    divide_n = 2 * codes["divide_p"]
    result = bench.step_result(step, setup["vdd"], divide_n, setup["static_error"])
    result["cpu_s"] = bench.cpu_seconds(step)
    result["rail_start_v"] = float(re.search(r"\brail_start=(\S+)", (step / "step_params.sp").read_text()).group(1))
    params = Params.from_json(step.parent / "model" / "params.json")
    comparison = bench.model_comparison(params, codes["band"], codes["icode"], result, setup["static_error"])
    result["step_error_pct"] = comparison["error_pct"]
    result["time_points"] = sum(1 for _ in open(step / "step_waves.txt")) - 1
    return result


def main():
    parser = argparse.ArgumentParser(description="rerun a loop bench's transistor step run at a finer time-step ceiling")
    parser.add_argument("run", type=Path, help="the loop bench's run folder at one corner (holds step/, fit/ and model/)")
    parser.add_argument("--ceiling", default="10p")
    arguments = parser.parse_args()

    bench = loop_bench()
    run = arguments.run.resolve()
    step = run / "step"
    if not (step / "step_waves.txt").is_file():
        sys.exit(f"loop_fine: {step} holds no finished step run")
    codes = parameters(step)
    if set(codes) != {"band", "icode", "divide_p"}:
        sys.exit(f"loop_fine: {step / 'step_params.sp'} gives {codes}")

    fine = run / f"step_{arguments.ceiling}"
    deck = copy_step(step, fine, arguments.ceiling)
    bench.run_deck(deck, fine)
    if (fine / "align_error.txt").is_file():
        sys.exit(f"loop_fine: {(fine / 'align_error.txt').read_text().strip()}")

    before = figures(bench, step, codes)
    after = figures(bench, fine, codes)
    for name in (*FIGURES, "step_error_pct", "time_points"):
        print(f"{name} = {before[name]:.6g}  ({arguments.ceiling} ceiling: {after[name]:.6g})")


if __name__ == "__main__":
    main()
