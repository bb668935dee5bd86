import argparse
import json
import math
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True
import run  # noqa: E402


def main():
    parser = argparse.ArgumentParser(
        description="sequencer RTL from reset release against the sampled model, until lock or cal_fail")
    parser.add_argument("--params", type=Path, required=True, help="model parameters (JSON)")
    parser.add_argument("--divide-n", type=int, required=True, choices=range(12, 21, 2))
    parser.add_argument("--phase-ns", type=float, default=0.0,
                        help="delay from div2 to the prescaler, which moves the count windows against the ring")
    parser.add_argument("--slow", type=float, default=1.0, help="ring frequency scale")
    parser.add_argument("--run-params", type=Path, help="parameters swapped in when the pump is released")
    parser.add_argument("--gain-k", type=int, help="GAIN_K of the RTL (default: the RTL's own)")
    parser.add_argument("--cycles", type=int, default=2500, help="reference cycles before the run is undecided")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    for path in (args.params, args.run_params):
        if path is not None and not path.is_file():
            parser.error(f"no parameter file {path}")
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    result_path = out / "startup.json"
    if result_path.exists():
        result_path.unlink()

    settings = {
        "params": str(args.params.resolve()),
        "run_params": str(args.run_params.resolve()) if args.run_params else None,
        "divide_n": args.divide_n,
        "phase_ns": args.phase_ns,
        "slow": args.slow,
        "cycles": args.cycles,
        "result": str(result_path),
    }
    runner = run.build(out, args.gain_k)

    # Assertions are rewritten in the test module only. cocotb's default rewrites every module
    # the test imports, numpy and scipy included, and without written bytecode it compiles them
    # again on every run. One BLAS thread, because the model's matrices are small and starting
    # and parking a thread pool costs more CPU time than the run.
    environment = {"LOGIC_STARTUP": json.dumps(settings), "COCOTB_REWRITE_ASSERTION_FILES": "test_*.py",
                   "OPENBLAS_NUM_THREADS": "1"}
    cases = run.run_cases(runner, out, "test_startup", environment)
    if not result_path.is_file():
        raise RuntimeError(f"the start-up run wrote no result, see {out / 'test_startup.log'}")
    result = json.loads(result_path.read_text())

    def figure(value):
        return "nan" if value is None else value

    print(f"lock_time_us = {figure(result['lock_time_us'])}")
    print(f"band = {result['band']}")
    print(f"icode = {result['icode']}")
    print(f"cal_fail = {result['cal_fail']}")
    print(f"locked = {result['locked']}")
    print(f"lock_rail_v = {figure(result['lock_rail_v'])}")
    print(f"cpu_time_s = {run.cpu_seconds():.1f}")
    for error in result["errors"]:
        print(f"check failed: {error}", file=sys.stderr)

    undecided = not result["decided"] or (result["locked"] and math.isnan(float(figure(result["lock_time_us"]))))
    if undecided or result["errors"] or not all(passed for _, passed in cases):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"start-up run did not finish: {error}", file=sys.stderr)
        sys.exit(1)
