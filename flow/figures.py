import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
VARIANT = "base"
CORNERS = ("slow", "fast")
SLACK_TABLE = "worst slack by corner, ns"
FORMATS = {
    "setup_slack_slow_ns": ".3f",
    "setup_slack_fast_ns": ".3f",
    "hold_slack_slow_ns": ".3f",
    "hold_slack_fast_ns": ".3f",
    "derate_pct": ".2f",
    "route_violations": "d",
    "cell_area_um2": ".0f",
    "die_area_um2": ".0f",
}


class ReportError(Exception):
    pass


def run_paths(work):
    work = Path(work)
    tail = Path(PLATFORM, DESIGN, VARIANT)
    return {
        "slack": work / "reports" / tail / "6_corner_slack.rpt",
        "constraints": work / "reports" / tail / "6_final_constraints.sdc",
        "route": work / "logs" / tail / "5_2_route.json",
        "finish": work / "logs" / tail / "6_report.json",
        "finish_log": work / "logs" / tail / "6_report.log",
    }


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def read_metrics(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from error


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path} gives {key} as {value!r}")
    return value


def corner_slacks(text, path):
    """Worst setup and hold slack of each corner, from the table that closes the report."""
    lines = [line.strip() for line in text.strip().splitlines()]
    if not lines or lines[-1] != "end of report":
        raise ReportError(f"{path} is cut short")
    if SLACK_TABLE not in lines:
        raise ReportError(f"{path} has no table of slack by corner")
    found = {}
    for line in lines[lines.index(SLACK_TABLE) + 1:-1]:
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line)
        if not match:
            raise ReportError(f"{path}: unreadable line {line!r}")
        corner, check, value = match.groups()
        if (corner, check) in found:
            raise ReportError(f"{path} gives {corner} {check} twice")
        found[corner, check] = float(value)

    slacks = {}
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in found:
                raise ReportError(f"{path} has no {check} slack at {corner}")
            value = found[corner, check]
            # OpenSTA gives a huge slack where nothing is constrained
            if abs(value) > 1e6:
                raise ReportError(f"{path}: nothing is timed for {check} at {corner} ({value})")
            slacks[corner, check] = value
    return slacks


def derate_pct(text, path):
    """Smallest early and late derate, in percent, that covers both cell and net delays."""
    factors = {(sense, kind): [] for sense in ("early", "late") for kind in ("cell", "net")}
    for line in text.replace("\\\n", " ").splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        # derates on timing checks or on chosen cells and instances are not the design-wide one
        if "-cell_check" in words or "[get_" in line:
            continue
        try:
            value = float(words[-1])
        except ValueError as error:
            raise ReportError(f"{path}: unreadable derate line {line!r}") from error
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        senses = [sense for sense in ("early", "late") if f"-{sense}" in words]
        if len(senses) != 1:
            raise ReportError(f"{path}: derate line without one of -early and -late: {line!r}")
        for kind in kinds:
            factors[senses[0], kind].append(value)

    margins = []
    for (sense, kind), values in factors.items():
        if not values:
            raise ReportError(f"{path} has no {sense} derate on {kind} delays")
        margins += [1 - value if sense == "early" else value - 1 for value in values]
    return 100 * min(margins)


def check_parasitics(text, path):
    """The final timing must run on the extracted parasitics of every net."""
    if "RCX-0443" not in text:
        raise ReportError(f"{path} shows no finished extraction")
    missed = re.findall(r"STA-16(?:48|50)\] .*", text)
    if missed:
        raise ReportError(f"{path}: {len(missed)} SPEF names not found, first: {missed[0]}")


def figures(work):
    paths = run_paths(work)
    check_parasitics(read_text(paths["finish_log"]), paths["finish_log"])
    slacks = corner_slacks(read_text(paths["slack"]), paths["slack"])
    derate = derate_pct(read_text(paths["constraints"]), paths["constraints"])
    route = read_metrics(paths["route"])
    finish = read_metrics(paths["finish"])

    violations = metric(route, "detailedroute__route__drc_errors", paths["route"])
    return {
        "setup_slack_slow_ns": slacks["slow", "setup"],
        "setup_slack_fast_ns": slacks["fast", "setup"],
        "hold_slack_slow_ns": slacks["slow", "hold"],
        "hold_slack_fast_ns": slacks["fast", "hold"],
        "derate_pct": derate,
        "route_violations": int(violations),
        "cell_area_um2": metric(finish, "finish__design__instance__area__stdcell", paths["finish"]),
        "die_area_um2": metric(finish, "finish__design__die__area", paths["finish"]),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py WORK_DIR", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:{FORMATS[name]}}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
