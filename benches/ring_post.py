import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from coreclock.ring import DataError, figures, read_sweep  # noqa: E402


def main():
    if len(sys.argv) > 1:
        path = Path(sys.argv[1])
    else:
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "ring_sweep.dat"
    try:
        results = figures(read_sweep(path))
    except (OSError, DataError) as error:
        print(f"ERROR: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
