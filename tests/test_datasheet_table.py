import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_table  # noqa: E402
from coreclock.datasheet import ReportError, SignoffRun, replace_block  # noqa: E402

CORNERS = ["tt", "ss_hot", "ff_cold"]
EXTRACTED_CELLS = "* The cells of bench\n* ring, extracted by the project\n* lvlshift, extracted by the project\n" \
                  "* div2, extracted by the project\n"
BLOCKS = ["characteristics", "jitter", "cases", "flow", "drawn"]

# row: limit, unit, values by where; the worst is deliberately first at some corners and last at others
COVERAGE = {
    "coverage_low": ("at most 600", "MHz", {"tt vdd=1.14": [180.0], "ss_hot vdd=1.14": [150.0],
                                            "ff_cold vdd=1.14": [270.0]}),
    "coverage_high": ("at least 1000", "MHz", {"tt vdd=1.14": [1700.0], "ss_hot vdd=1.14": [1350.0],
                                               "ff_cold vdd=1.14": [2140.0]}),
    "band_overlap": ("at least 10", "%", {"tt vdd=1.14": [85.0], "ss_hot vdd=1.14": [81.0],
                                          "ff_cold vdd=1.14": [87.0]}),
    "bandwidth_low": ("at least 2", "MHz", {"tt": [2.25], "ss_hot": [2.3], "ff_cold": [2.35]}),
    "bandwidth_high": ("at most 3", "MHz", {"tt": [2.36], "ss_hot": [2.4], "ff_cold": [2.45]}),
    "peaking": ("at most 1.5", "dB", {"tt": [0.9], "ss_hot": [0.8], "ff_cold": [1.0]}),
    "lock_time": ("at most 20", "us", {"tt": [15.0], "ss_hot": [15.5], "ff_cold": [14.0]}),
    "jitter": ("at most 15", "ps", {"tt": [5.0], "ss_hot": [6.5], "ff_cold": [4.5]}),
    "static_phase_error": ("at most 50", "ps", {"tt": [3.0, 5.0, 4.0], "ss_hot": [7.0, 1.0, 2.0],
                                                "ff_cold": [0.5, 0.25, 0.75]}),
    "static_phase_error_mismatch": ("at most 50", "ps", {"tt sample 1": [20.0, 30.0],
                                                         "tt sample 2": [44.0, 10.0]}),
    "reference_spur": ("at most -35", "dBc", {"tt": [-70.0], "ss_hot": [-66.0], "ff_cold": [-72.0]}),
    "supply_ripple": ("at most 12", "ps", {"tt": [6.25], "ss_hot": [6.5], "ff_cold": [7.0]}),
    "power": ("at most 14", "mW", {"tt": [7.75]}),
    "lock_every_corner": ("at least 1", "", {"tt": [1.0], "ss_hot": [1.0], "ff_cold": [1.0]}),
    "model_agreement": ("at most 20", "%", {"tt": [5.5], "ss_hot": [4.5], "ff_cold": [7.5]}),
}
CASES_ROWS = {
    "prescaler_two_windows": ("at least 1", "", {"tt": [1.0], "ss_hot": [1.0], "ff_cold": [1.0]}),
    "pump_slow_cold": ("at most 50", "ps", {"ss_cold": [6.5, 11.5, 5.5]}),
    "lock_point_static_phase_error": ("at most 50", "ps", {"ss_cold": [21.5]}),
    "lock_point_supply_ripple": ("at most 12", "ps", {"ss_cold": [9.5]}),
    "supply_bandwidth_low": ("at least 2", "MHz", {"ss_hot": [2.3], "ff_cold": [2.25]}),
    "supply_bandwidth_high": ("at most 3", "MHz", {"ss_hot": [2.45], "ff_cold": [2.4]}),
    "supply_peaking": ("at most 1.5", "dB", {"ss_hot": [0.8], "ff_cold": [1.0]}),
    "supply_lock_time": ("at most 20", "us", {"ss_hot": [15.0], "ff_cold": [15.0]}),
    "supply_lock_vctrl": ("at most 0.9", "V", {"ss_hot": [0.84], "ff_cold": [0.83]}),
    "supply_pump_headroom": ("at most 3", "%", {"ss_hot": [0.75], "ff_cold": [0.25]}),
    "supply_pass_headroom": ("at most 20", "mV", {"ss_hot": [9.0], "ff_cold": [4.0]}),
}
FLOW_ROWS = ["flow_setup_slow", "flow_setup_fast", "flow_hold_slow", "flow_hold_fast", "flow_derate",
             "flow_route_violations"]
JITTER = {"refbuf": 0.04, "pfd": 0.08, "div2": 0.07, "divchain": 0.06, "pump": 0.7, "resistor": 4.5,
          "regulator": 2.5, "ring": 1.5, "lvlshift": 0.1, "outbuf": 0.02}
POWER = {"tt": 7.75, "ss_hot": 5.5, "ff_cold": 9.0}


def worst_of(limit, values):
    flat = [value for found in values.values() for value in found]
    return max(flat) if limit.startswith("at most") else min(flat)


def write_configuration(folder, name, rows, notes=(), pending=()):
    items = [{"name": row, "status": "pass",
              "text": f"{worst_of(limit, values)} {unit} ({limit}) at somewhere"}
             for row, (limit, unit, values) in rows.items()]
    items += [{"name": row, "status": "fail", "text": "there is no [[bench]] named flow yet",
               "pending": "the sequencer has not been through the stock flow yet"} for row in pending]
    figures = {f"spec.{row}": worst_of(limit, values) for row, (limit, unit, values) in rows.items()}
    report = {"version": "test", "name": name, "verdict": "OPEN", "figures": figures,
              "checks": {"spec": {"status": "open", "items": items, "figures": {}, "notes": list(notes)}}}
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report))
    lines = ["row,where,value,unit,netlist"]
    for row, (limit, unit, values) in rows.items():
        for where, found in values.items():
            lines += [f"{row},{where},{value},{unit},schematic" for value in found]
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    return report


def write_cells(folder, bench, corner, extracted=True):
    path = folder / "spec" / bench / corner / "cells.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(EXTRACTED_CELLS if extracted else "* The cells of bench\n")


def write_run(root, flow=None):
    coreclock = root / "coreclock"
    write_configuration(coreclock, "coreclock", {**COVERAGE, **(flow or {})},
                        notes=["power: the specification states power at the typical corner"],
                        pending=() if flow else FLOW_ROWS)
    for corner in CORNERS:
        write_cells(coreclock, "ring", f"{corner}_vdd_1.14")
        for bench in ("model", "loop", "spur", "ripple"):
            write_cells(coreclock, bench, corner)
        write_cells(coreclock, "pump", corner, extracted=False)
        jitter = "\n".join(f"jitter_{name}_ps = {value}" for name, value in JITTER.items())
        rms = COVERAGE["jitter"][2][corner][0]
        (coreclock / "spec" / "model" / corner / "command.log").write_text(
            f"{jitter}\njitter_rms_ps = {rms}\nphase_noise_1mhz_dbc_per_hz = -96.5\nnoise_n = 20\nnoise_band = 5\n"
            f"noise_icode = 53\nnoise_kvco_ghz_per_v = 3.25\n")
        (coreclock / "spec" / "loop" / corner / "command.log").write_text(f"power_mw = {POWER[corner]}\n")
    for sample in (1, 2):
        write_cells(coreclock, "pump", f"tt_sample_{sample}", extracted=False)

    cases = root / "cases"
    write_configuration(cases, "cases", CASES_ROWS)
    for corner in CORNERS:
        write_cells(cases, "prescaler", corner, extracted=False)
    write_cells(cases, "pump", "ss_cold", extracted=False)
    write_cells(cases, "lock_point", "ss_cold")
    for corner in ("ss_hot", "ff_cold"):
        write_cells(cases, "supply", corner)

    oscillator = root / "oscillator"
    report = write_configuration(oscillator, "oscillator", {
        "drawn_coverage_high": ("at least 1000", "MHz", {"tt vdd=1.14": [1680.0], "ss_hot vdd=1.14": [1350.0],
                                                         "ff_cold vdd=1.14": [2140.0]})})
    report["checks"]["drc"] = {"items": [{"name": cell, "status": "pass", "text": "no violation"}
                                         for cell in ("ring", "lvlshift", "div2")]}
    report["checks"]["lvs"] = {"items": [{"name": cell, "status": "pass", "text": "devices and ports match"}
                                         for cell in ("ring", "lvlshift", "div2")]}
    report["figures"].update({"ring.wiring_fF": 650.0, "lvlshift.wiring_fF": 3100.0, "div2.wiring_fF": 9.25})
    (oscillator / "report.json").write_text(json.dumps(report))
    return root


def sheet(tmp_path):
    path = tmp_path / "datasheet.md"
    text = "# Datasheet\n"
    for name in BLOCKS:
        text += f"\n## {name}\n\n<!-- {name}: begin -->\nstale\n<!-- {name}: end -->\n"
    path.write_text(text)
    return path


def generate(tmp_path, run):
    path = sheet(tmp_path)
    code = datasheet_table.main(["--signoff", str(run), "--run", "test run", "--datasheet", str(path),
                                 "--limits", str(ROOT / "signoff" / "coreclock.limits.toml")])
    return code, path.read_text()


def row(text, label):
    return next(line for line in text.splitlines() if line.startswith(f"| {label}"))


# KNOWN ANSWERS
def test_rows_hold_the_worst_at_each_corner(tmp_path):
    code, text = generate(tmp_path, write_run(tmp_path / "run"))
    assert code == 0
    assert "stale" not in text
    assert row(text, "Static phase error, worst") .split(" | ")[1:4] == ["5.00", "7.00", "0.75"]
    assert row(text, "Slowest band").split(" | ")[1:5] == ["180.0", "150.0", "270.0", "at most 600"]
    assert row(text, "Fastest band").split(" | ")[1:5] == ["1700", "1350", "2140", "at least 1000"]
    assert row(text, "Closed-loop bandwidth").split(" | ")[1:5] == [
        "2.25 to 2.36", "2.30 to 2.40", "2.35 to 2.45", "2 to 3"]
    assert row(text, "Reference spur").split(" | ")[1:5] == ["−70.0", "−66.0", "−72.0", "at most −35"]


def test_every_block_names_its_generator_and_run(tmp_path):
    code, text = generate(tmp_path, write_run(tmp_path / "run"))
    assert code == 0
    assert text.count("*Generated by tools/datasheet_table.py from") == len(BLOCKS)
    assert text.count("sign-off run test run") == len(BLOCKS)


def test_sources_follow_the_netlists_of_each_bench(tmp_path):
    code, text = generate(tmp_path, write_run(tmp_path / "run"))
    assert code == 0
    assert row(text, "Static phase error, worst").endswith("| pump | schematic |")
    assert row(text, "Slowest band").endswith("| ring | ring, lvlshift, div2 extracted, other blocks schematic |")
    assert row(text, "Closed-loop peaking").endswith(
        "| model | model, blocks measured with ring, lvlshift, div2 extracted |")


def test_a_schematic_corner_is_named(tmp_path):
    run = write_run(tmp_path / "run")
    write_cells(run / "coreclock", "ripple", "ss_hot", extracted=False)
    code, text = generate(tmp_path, run)
    assert code == 0
    assert "ss_hot: schematic" in row(text, "Output phase deviation")


def test_rows_at_tt_alone(tmp_path):
    code, text = generate(tmp_path, write_run(tmp_path / "run"))
    assert code == 0
    assert row(text, "Static phase error with device mismatch").split(" | ")[1:4] == ["44.0", "not run", "not run"]
    assert ("Not run at ss_hot and ff_cold: static phase error with device mismatch, worst of 20 samples, "
            "because the mismatch run is made at tt.") in text
    assert row(text, "Supply power").split(" | ")[1:5] == ["7.75", "5.50", "9.00", "at most 14 at tt"]


def test_jitter_by_source(tmp_path):
    code, text = generate(tmp_path, write_run(tmp_path / "run"))
    assert code == 0
    assert row(text, "loop-filter R") == "| loop-filter R | 4.50 | 4.50 | 4.50 |"
    assert row(text, "**total") == "| **total, root sum of squares** | **5.00** | **6.50** | **4.50** |"


def test_cases_and_pending_flow(tmp_path):
    code, text = generate(tmp_path, write_run(tmp_path / "run"))
    assert code == 0
    assert row(text, "Static phase error at the slow and cold crossing, vctrl").startswith(
        "| Static phase error at the slow and cold crossing, vctrl 0.75 and 0.89 V, ideal 4 µA bias (ps) | "
        "11.50 at ss_cold | at most 50 | pump | schematic")
    assert row(text, "Supply ripple at the slow and cold crossing").startswith(
        "| Supply ripple at the slow and cold crossing, at that lock point (ps p-p) | 9.50 at ss_cold | "
        "at most 12 | lock_point | ring, lvlshift, div2 extracted")
    assert row(text, "Setup slack, slow corner") == "| Setup slack, slow corner (ns) | not run | at least 0 |"
    assert "Not run: the sequencer has not been through the stock flow yet." in text


def test_flow_figures_once_measured(tmp_path):
    flow = {name: ("at least 0", "ns", {"tt": [0.125]}) for name in FLOW_ROWS[:4]}
    flow["flow_derate"] = ("at least 5", "%", {"tt": [5.0]})
    flow["flow_route_violations"] = ("at most 0", "", {"tt": [0.0]})
    code, text = generate(tmp_path, write_run(tmp_path / "run", flow))
    assert code == 0
    assert row(text, "Setup slack, slow corner") == "| Setup slack, slow corner (ns) | 0.125 | at least 0 |"
    assert row(text, "Detailed-route violations") == "| Detailed-route violations | 0 | at most 0 |"
    assert "Not run" not in text.split("<!-- flow: begin -->")[1]


# INPUTS THAT MUST FAIL
def remove_row_at(run, name, row, where):
    path = run / name / "spec" / "values.csv"
    kept = [line for line in path.read_text().splitlines() if not line.startswith(f"{row},{where},")]
    path.write_text("\n".join(kept) + "\n")


def test_a_missing_figure_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    remove_row_at(run, "coreclock", "peaking", "ss_hot")
    code, text = generate(tmp_path, run)
    assert code == 1
    assert 'no peaking at ss_hot and no reason given' in capsys.readouterr().err
    assert "stale" in text


def test_a_missing_report_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    (run / "cases" / "report.json").unlink()
    assert generate(tmp_path, run)[0] == 1
    assert 'no report' in capsys.readouterr().err


def test_a_truncated_report_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    shutil.copy(CASES / "truncated_report.json", run / "coreclock" / "report.json")
    assert generate(tmp_path, run)[0] == 1
    assert 'is not whole' in capsys.readouterr().err


def test_values_of_another_run_fail(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    path = run / "coreclock" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("jitter,ss_hot,6.5,", "jitter,ss_hot,6.25,"))
    assert generate(tmp_path, run)[0] == 1
    assert 'not of the same run (jitter)' in capsys.readouterr().err


def test_a_missing_netlist_record_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    (run / "coreclock" / "spec" / "spur" / "ff_cold" / "cells.spice").unlink()
    assert generate(tmp_path, run)[0] == 1
    assert 'no cells.spice of bench spur at ff_cold' in capsys.readouterr().err


def test_a_missing_jitter_term_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    log = run / "coreclock" / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text().replace("jitter_ring_ps", "jitter_rings_ps"))
    assert generate(tmp_path, run)[0] == 1
    assert 'printed no jitter_ring_ps at tt' in capsys.readouterr().err


def test_a_missing_printed_power_fails(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    (run / "coreclock" / "spec" / "loop" / "ff_cold" / "command.log").write_text("locked = 1\n")
    assert generate(tmp_path, run)[0] == 1
    assert 'bench loop printed no power_mw at ff_cold' in capsys.readouterr().err


def test_a_garbled_value_fails(tmp_path):
    run = write_run(tmp_path / "run")
    path = run / "cases" / "spec" / "values.csv"
    path.write_text(path.read_text().replace("supply_peaking,ss_hot,0.8,", "supply_peaking,ss_hot,nan,"))
    with pytest.raises(ReportError):
        SignoffRun(run / "cases")


def test_markers_must_be_there_once():
    with pytest.raises(ReportError):
        replace_block("no markers here", "jitter", "body")
    with pytest.raises(ReportError):
        replace_block("<!-- jitter: end -->\n<!-- jitter: begin -->", "jitter", "body")
    twice = "<!-- jitter: begin -->\n<!-- jitter: end -->\n" * 2
    with pytest.raises(ReportError):
        replace_block(twice, "jitter", "body")
    assert replace_block("a\n<!-- jitter: begin -->\nold\n<!-- jitter: end -->\nb", "jitter", "new") == \
        "a\n<!-- jitter: begin -->\nnew\n<!-- jitter: end -->\nb"
