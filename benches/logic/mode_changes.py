import argparse
import json
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True
import run  # noqa: E402


def main():
    parser = argparse.ArgumentParser(
        description="what clk_out does at each register write and event, sequencer RTL against the sampled model")
    parser.add_argument("--params", type=Path, help="model parameters (JSON, default the typical set)")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    if args.params is not None and not args.params.is_file():
        parser.error(f"no parameter file {args.params}")
    out = args.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    result_path = out / "modes.json"
    if result_path.exists():
        result_path.unlink()

    env = {"MODE_RESULT": str(result_path)}
    if args.params is not None:
        env["MODE_PARAMS"] = str(args.params.resolve())
    runner = run.build(out)
    cases = run.run_cases(runner, out, "test_mode_changes", env)
    if not result_path.is_file():
        raise RuntimeError(f"the run wrote no result, see {out / 'test_mode_changes.log'}")
    result = json.loads(result_path.read_text())

    for name, row in result.items():
        if name != "errors":
            print(f"{name}: " + ", ".join(f"{key} {value}" for key, value in row.items()))
    print(f"cpu_time_s = {run.cpu_seconds():.1f}")
    for error in result["errors"]:
        print(f"check failed: {error}", file=sys.stderr)
    if result["errors"] or len(cases) != 3 or not all(passed for _, passed in cases):
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, subprocess.CalledProcessError, OSError, ValueError) as error:
        print(f"mode-change run did not finish: {error}", file=sys.stderr)
        sys.exit(1)
