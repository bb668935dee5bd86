import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "logic"
SOURCES = [ROOT / "rtl" / name for name in
           ("registers.sv", "count_window.sv", "ref_monitor.sv", "gain_calc.sv", "sequencer.sv")]


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def reset_test(out):
    """Unknown output bits after reset, from the Icarus reset test."""
    image = out / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES),
                    str(BENCH / "reset_test.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    (out / "reset_test.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^reset_unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if not found:
        raise RuntimeError("the reset test printed no count")
    return int(found.group(1))


def div_register_test(out):
    """Divider register values read back wrong, over every 16-bit write, from the Icarus sweep."""
    image = out / "div_register_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES),
                    str(BENCH / "div_register_test.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    (out / "div_register_test.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^div_register_errors = (\d+)$", run.stdout, re.MULTILINE)
    if not found:
        raise RuntimeError("the divider register sweep printed no count")
    return int(found.group(1))


def lint_warnings(out):
    """Warnings of Verilator's lint with every warning on."""
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "sequencer",
                          *map(str, SOURCES)], capture_output=True, text=True)
    (out / "lint.log").write_text(run.stdout + run.stderr)
    warnings = len(re.findall(r"^%Warning", run.stderr, re.MULTILINE))
    if re.search(r"^%Error(?!: Exiting due to \d+ warning)", run.stderr, re.MULTILINE):
        raise RuntimeError("Verilator's lint stopped on an error, see lint.log")
    if run.returncode and not warnings:
        raise RuntimeError("Verilator's lint failed without a warning, see lint.log")
    return warnings


def latches(out):
    """Latches left after a generic Yosys synthesis."""
    report = out / "latches.txt"
    if report.exists():
        report.unlink()
    cells = " ".join(f"t:{cell}" for cell in ("$_DLATCH_*", "$_DLATCHSR_*", "$_SR_*", "$dlatch",
                                                "$adlatch", "$dlatchsr", "$sr"))
    script = (f"read_slang {' '.join(map(str, SOURCES))} --top sequencer; synth -top sequencer; "
              f"tee -o {report} select -count {cells}")
    run = subprocess.run(["yosys", "-q", "-p", script], cwd=out, capture_output=True, text=True)
    (out / "yosys.log").write_text(run.stdout + run.stderr)
    found = re.search(r"^(\d+) objects\.$", report.read_text() if report.exists() else "", re.MULTILINE)
    if run.returncode or not found:
        raise RuntimeError("Yosys did not synthesise the sequencer, see yosys.log")
    return int(found.group(1))


def build(out, gain_k=None, toplevel="sequencer"):
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    if gain_k is None and toplevel == "gain_calc":
        if str(ROOT) not in sys.path:
            sys.path.insert(0, str(ROOT))
        from model.sequencer import gain_k as rtl_gain_k
        gain_k = rtl_gain_k()
    parameters = {"GAIN_K": gain_k} if gain_k is not None else {}
    runner.build(sources=SOURCES, hdl_toplevel=toplevel, build_dir=out / f"sim_{toplevel}",
                 timescale=("1ns", "1ps"), parameters=parameters, always=True,
                 log_file=out / f"build_{toplevel}.log")
    return runner


def run_cases(runner, out, test_module, extra_env=None, testcase=None, toplevel="sequencer"):
    """Run a cocotb module; returns (name, passed) for each case in the results file."""
    results = out / f"{test_module}.xml"
    if results.exists():
        results.unlink()
    # the runner passes its own sys.path on as the simulator's PYTHONPATH
    for folder in (str(BENCH), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    env = {
        "PYTHONDONTWRITEBYTECODE": "1",
        "COCOTB_RANDOM_SEED": "1",
        **(extra_env or {}),
    }
    runner.test(test_module=test_module, hdl_toplevel=toplevel, build_dir=out / f"sim_{toplevel}",
                test_dir=out, results_xml=str(results), extra_env=env, testcase=testcase,
                log_file=out / f"{test_module}.log")
    if not results.is_file():
        raise RuntimeError(f"no results file from {test_module}")
    cases = []
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        if case.find("skipped") is not None:
            continue
        failed = case.find("failure") is not None or case.find("error") is not None
        cases.append((case.get("name"), not failed))
    return cases


def main():
    parser = argparse.ArgumentParser(description="cocotb cases and reset test of the sequencer")
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR or build/logic)")
    parser.add_argument("--case", help="run one case only")
    args = parser.parse_args()
    out = args.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    out = out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    started = time.time()

    warnings = lint_warnings(out)
    latch_count = latches(out)
    unknown = reset_test(out)
    runner = build(out)
    record = out / "cases.jsonl"
    if record.exists():
        record.unlink()
    cases = run_cases(runner, out, "test_sequencer", {"LOGIC_RECORD": str(record)}, args.case)
    if args.case is None:
        arithmetic = build(out, toplevel="gain_calc")
        cases += run_cases(arithmetic, out, "test_gain_calc", toplevel="gain_calc")
        cases.append(("div_register_sweep", div_register_test(out) == 0))
    if not cases:
        raise RuntimeError("no cocotb case ran")

    for name, passed in cases:
        print(f"case {name}: {'pass' if passed else 'FAIL'}")
    failed = [name for name, passed in cases if not passed]
    if failed:
        print("failing cases: " + ", ".join(failed))
    print(f"cases_run = {len(cases)}")
    print(f"failures = {len(failed)}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"lint_warnings = {warnings}")
    print(f"latches = {latch_count}")
    print(f"cpu_time_s = {cpu_seconds():.1f}")
    print(f"wall_time_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.CalledProcessError, OSError) as error:
        print(f"logic bench did not run: {error}", file=sys.stderr)
        sys.exit(1)
