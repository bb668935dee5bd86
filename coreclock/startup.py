import json
import math
from pathlib import Path

REFERENCE_PERIOD_NS = 20.0

# step of the datasheet, and the sequencer states that begin it
STEPS = [
    ("bias and regulator", ("start",)),
    ("band search", ("search", "end_count")),
    ("gain", ("gain",)),
    ("code calculation", ("calculate",)),
    ("release", ("release",)),
    ("lock test", ("acquire",)),
]


class TraceError(ValueError):
    pass


class Trace:
    """The start-up test's log of one run: every change of the sequencer's state and outputs."""

    def __init__(self, path):
        path = Path(path)
        try:
            result = json.loads(path.read_text())
        except OSError as error:
            raise TraceError(f"no start-up result: {error}") from None
        except json.JSONDecodeError as error:
            raise TraceError(f"{path} is not whole: {error}") from None
        trace = result.get("trace")
        if not isinstance(trace, dict) or not trace.get("rows"):
            raise TraceError(f"{path} holds no trace of the sequence")
        columns = trace.get("columns", [])
        if columns[:2] != ["cycle", "state"] or trace.get("release_cycle") is None:
            raise TraceError(f"{path}: the trace has columns {columns} and no reset release")
        if not result.get("locked") or result.get("lock_time_us") is None:
            raise TraceError(f"{path}: the run did not lock")
        self.path = path
        self.lock_time_us = float(result["lock_time_us"])
        self.band = result.get("band")
        self.icode = result.get("icode")
        self.columns = columns
        self.release_ns = (trace["release_cycle"] - 1) * REFERENCE_PERIOD_NS + REFERENCE_PERIOD_NS / 4
        self.rows = []
        last_cycle = None
        for row in trace["rows"]:
            if len(row) != len(columns):
                raise TraceError(f"{path}: a trace row has {len(row)} fields, not {len(columns)}")
            if last_cycle is not None and row[0] <= last_cycle:
                raise TraceError(f"{path}: the trace goes back in time at cycle {row[0]}")
            last_cycle = row[0]
            self.rows.append(dict(zip(columns, row)))

    def time_us(self, cycle):
        return (cycle * REFERENCE_PERIOD_NS - self.release_ns) / 1000

    def signal(self, name):
        """(time in us, value) at every change of one column."""
        if name not in self.columns:
            raise TraceError(f"{self.path}: no column {name}")
        changes = []
        for row in self.rows:
            if row[name] is not None and (not changes or changes[-1][1] != row[name]):
                changes.append((self.time_us(row["cycle"]), row[name]))
        return changes

    def steps(self):
        """(step, start, end) in us from reset release, and the time locked rose."""
        first = {}
        for row in self.rows:
            first.setdefault(row["state"], self.time_us(row["cycle"]))
        locked = next((self.time_us(row["cycle"]) for row in self.rows if row.get("locked")), None)
        if locked is None or not math.isclose(locked, self.lock_time_us, abs_tol=1e-6):
            raise TraceError(f"{self.path}: locked rises at {locked} us in the trace, "
                             f"not at the run's {self.lock_time_us} us")
        starts = [0.0]
        for name, states in STEPS[1:]:
            times = [first[state] for state in states if state in first]
            if not times:
                raise TraceError(f"{self.path}: the run has no {name} step")
            starts.append(min(times))
        ends = starts[1:] + [locked]
        if any(end <= start for start, end in zip(starts, ends)):
            raise TraceError(f"{self.path}: the steps are out of order")
        return [(name, start, end) for (name, _), start, end in zip(STEPS, starts, ends)], locked
