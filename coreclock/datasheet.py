import csv
import hashlib
import json
import math
import re
from pathlib import Path

from coreclock.spice import figures as printed_figures

CORNERS = ["tt", "ss_hot", "ff_cold"]
LIMIT = re.compile(r"\((at most|at least) ([-+0-9.eE]+)\)")
EXTRACTED = re.compile(r"^\* (\S+), extracted by the project$", re.MULTILINE)


class ReportError(ValueError):
    pass


# GENERATED BLOCKS
def markers(name):
    return f"<!-- {name}: begin -->", f"<!-- {name}: end -->"


def replace_block(text, name, body):
    """text with the lines between the two markers of name replaced by body."""
    begin, end = markers(name)
    if text.count(begin) != 1 or text.count(end) != 1:
        raise ReportError(f"the document needs exactly one pair of {name} markers")
    start, stop = text.index(begin) + len(begin), text.index(end)
    if start > stop:
        raise ReportError(f"the {name} markers are in the wrong order")
    return text[:start] + "\n" + body.strip("\n") + "\n" + text[stop:]


def write_block(path, name, body):
    path = Path(path)
    path.write_text(replace_block(path.read_text(), name, body))


# FIGURES
def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what} is {value}")
    return value


def formatted(value, decimals=None):
    """A value with a fixed number of decimals, or in its shortest form, and a typeset minus."""
    text = f"{value:g}" if decimals is None else f"{value:.{decimals}f}"
    return text.replace("-", "−") if text.startswith("-") else text


class SignoffRun:
    """What one `signoff run` of a configuration left in build/signoff/NAME."""

    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / "report.json"
        try:
            raw = path.read_bytes()
            self.report = json.loads(raw)
        except OSError as error:
            raise ReportError(f"no report: {error}") from None
        except json.JSONDecodeError as error:
            raise ReportError(f"{path} is not whole: {error}") from None
        self.digest = hashlib.sha256(raw).hexdigest()[:12]
        try:
            self.name = self.report["name"]
            self.verdict = self.report["verdict"]
            self.spec = self.report["checks"]["spec"]
            self.items = {item["name"]: item for item in self.spec["items"]}
        except (KeyError, TypeError):
            raise ReportError(f"{path} lacks its name, verdict or spec items") from None
        self.values = self._read_values(self.folder / "spec" / "values.csv")

    @staticmethod
    def _read_values(path):
        try:
            with open(path, newline="") as handle:
                rows = list(csv.reader(handle))
        except OSError as error:
            raise ReportError(f"no values table: {error}") from None
        if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
            raise ReportError(f"{path} has no header row")
        values = {}
        for line, row in enumerate(rows[1:], start=2):
            if len(row) != 5:
                raise ReportError(f"{path} line {line} has {len(row)} fields")
            name, where, value = row[:3]
            values.setdefault(name, []).append((where, number(value, f"{path} line {line}")))
        return values

    def item(self, row):
        if row not in self.items:
            raise ReportError(f"{self.name}: the report has no row {row}")
        return self.items[row]

    def limit(self, row):
        """('max' or 'min', value) of a row, from the report's text."""
        found = LIMIT.search(self.item(row).get("text", ""))
        if not found:
            raise ReportError(f"{self.name}: no limit in the text of {row}")
        return ("max" if found.group(1) == "at most" else "min"), number(found.group(2), row)

    def limit_text(self, row):
        kind, value = self.limit(row)
        return f"{'at most' if kind == 'max' else 'at least'} {formatted(value)}"

    def pending(self, row):
        return self.item(row).get("pending")

    def note(self, row):
        """The configuration's reason for the corners of a row, if the report gives one."""
        for note in self.spec.get("notes", []):
            if note.startswith(row + ": "):
                return note[len(row) + 2:]
        return None

    def at(self, row):
        """Values of a row by corner, in the order written."""
        self.item(row)
        if row not in self.values:
            raise ReportError(f"{self.name}: no value of {row} in values.csv")
        by_corner = {}
        for where, value in self.values[row]:
            by_corner.setdefault(where.split()[0], []).append(value)
        figure = self.report.get("figures", {}).get(f"spec.{row}")
        if figure is None or not any(math.isclose(value, figure, rel_tol=1e-5, abs_tol=1e-9)
                                     for _, value in self.values[row]):
            raise ReportError(f"{self.name}: values.csv and report.json are not of the same run ({row})")
        return by_corner

    def worst(self, row, corner):
        values = self.at(row).get(corner)
        if not values:
            return None
        kind, _ = self.limit(row)
        return max(values) if kind == "max" else min(values)

    def extracted(self, bench, corner):
        """Cells that a bench simulated from their extraction at a corner, from its cells.spice."""
        folders = sorted(self.folder.glob(f"spec/{bench}/{corner}*/cells.spice"))
        if not folders:
            raise ReportError(f"{self.name}: no cells.spice of bench {bench} at {corner}")
        found = {frozenset(EXTRACTED.findall(path.read_text())) for path in folders}
        if len(found) != 1:
            raise ReportError(f"{self.name}: the {bench} runs at {corner} differ in their netlists")
        return set(found.pop())

    def bench_figures(self, bench, corner):
        """Every 'name = value' that a command bench printed at a corner."""
        path = self.folder / "spec" / bench / corner / "command.log"
        try:
            log = path.read_text()
        except OSError as error:
            raise ReportError(f"no log of bench {bench}: {error}") from None
        return dict(printed_figures(log))

    def bench_figure(self, bench, corner, name):
        found = self.bench_figures(bench, corner)
        if name not in found:
            raise ReportError(f"{self.name}: bench {bench} printed no {name} at {corner}")
        return number(found[name], f"{bench} {name} at {corner}")
