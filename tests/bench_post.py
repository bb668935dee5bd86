import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$", re.MULTILINE)


def run_post(name, folder, arguments=(), **settings):
    """Run benches/NAME_post.py on folder from the project root, without PYTHONPATH.

    Returns the completed process and the figures it printed.
    """
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    environment["SIGNOFF_DIR"] = str(folder)
    environment.update({key: str(value) for key, value in settings.items()})
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{name}_post.py"), *arguments], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = {key: float(value) for key, value in FIGURE.findall(result.stdout)}
    return result, figures
