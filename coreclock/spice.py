"""Run ngspice decks in batch mode and read what they print."""

import os
import re
import subprocess
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"

# process, vdd, temperature and passive corners, as in the locked limits
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_hot": ("ss", 1.14, 125, "wcs"),
    "ff_cold": ("ff", 1.26, -40, "bcs"),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+|nan|inf)(\s|$)")
ERROR = re.compile(r"^\s*(Error|ERROR)\b|\berror:|failed!|no such vector|could not find|[Uu]nknown (subckt|model)")


class SimulationError(RuntimeError):
    pass


def kit_header(corner="tt"):
    """Model and temperature lines for a standalone deck at one corner."""
    process, vdd, temp, passive = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passive}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]) + "\n"


SPICEINIT = "\n".join([
    f"osdi '{OSDI}/psp103.osdi'",
    f"osdi '{OSDI}/psp103_nqs.osdi'",
    f"osdi '{OSDI}/r3_cmc.osdi'",
    f"osdi '{OSDI}/mosvar.osdi'",
]) + "\n"


def run(deck, workdir, name="run"):
    """Write deck into workdir, run ngspice in batch mode, return its log.

    Raises SimulationError when ngspice fails or its log reports an error,
    because a failed measure otherwise leaves an old or empty value behind.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    return simulate(path)


def simulate(path):
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=path.parent, capture_output=True,
        text=True)
    log = result.stdout + result.stderr
    (path.parent / f"{path.stem}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}")
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if bad:
        raise SimulationError(f"{path}: " + "; ".join(bad[:3]))
    return log


def figures(log):
    """Every 'name = number' line of a log, in order, as (name, value) pairs."""
    found = []
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def figure(log, name):
    """The last value printed under name; a missing or non-finite one fails."""
    values = [value for key, value in figures(log) if key == name]
    if not values:
        raise SimulationError(f"no figure {name} in the log")
    value = values[-1]
    if value != value or value in (float("inf"), float("-inf")):
        raise SimulationError(f"figure {name} is {value}")
    return value
