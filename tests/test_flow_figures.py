import json
import shutil
from pathlib import Path

import pytest

from flow import figures

CASES = Path(__file__).resolve().parent / "cases"


def write_run(work, slack_report="flow_corner_slack.rpt", drc_errors=0):
    paths = figures.run_paths(work)
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / slack_report, paths["slack"])
    shutil.copy(CASES / "flow_constraints.sdc", paths["constraints"])
    shutil.copy(CASES / "flow_report.log", paths["finish_log"])
    paths["route"].write_text(json.dumps({
        "detailedroute__route__drc_errors__iter:0": 1466,
        "detailedroute__route__drc_errors": drc_errors,
    }))
    paths["finish"].write_text(json.dumps({
        "finish__design__instance__area__stdcell": 69213.9,
        "finish__design__die__area": 154111,
    }))
    return paths


# COMPLETE RUN
def test_complete_run(tmp_path, capsys):
    write_run(tmp_path, drc_errors=3)

    assert figures.main(["figures.py", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {
        "setup_slack_slow_ns": "1.409",
        "setup_slack_fast_ns": "1.767",
        "hold_slack_slow_ns": "0.336",
        "hold_slack_fast_ns": "0.112",
        "derate_pct": "5.00",
        "route_violations": "3",
        "cell_area_um2": "69214",
        "die_area_um2": "154111",
    }


# BROKEN RUNS
def test_truncated_slack_report_fails(tmp_path, capsys):
    write_run(tmp_path, slack_report="flow_corner_slack_truncated.rpt")

    assert figures.main(["figures.py", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "cut short" in output.err


@pytest.mark.parametrize("report", ["slack", "constraints", "route", "finish", "finish_log"])
def test_missing_report_fails(tmp_path, capsys, report):
    write_run(tmp_path)[report].unlink()

    assert figures.main(["figures.py", str(tmp_path)]) != 0
    assert capsys.readouterr().out == ""


def test_missing_corner_fails():
    text = (CASES / "flow_corner_slack.rpt").read_text().replace("fast setup 1.7670\n", "")
    with pytest.raises(figures.ReportError, match="no setup slack at fast"):
        figures.corner_slacks(text, "report")


def test_unconstrained_corner_fails():
    text = (CASES / "flow_corner_slack.rpt").read_text().replace("slow hold 0.3355", "slow hold 1e+30")
    with pytest.raises(figures.ReportError, match="nothing is timed"):
        figures.corner_slacks(text, "report")


def test_route_metric_missing_fails(tmp_path):
    paths = write_run(tmp_path)
    paths["route"].write_text(json.dumps({"detailedroute__route__drc_errors__iter:0": 1466}))
    with pytest.raises(figures.ReportError, match="drc_errors"):
        figures.figures(tmp_path)


def test_unannotated_parasitics_fail(tmp_path):
    paths = write_run(tmp_path)
    with paths["finish_log"].open("a") as log:
        log.write("[WARNING STA-1650] 6_final.spef line 18092, net clkbuf_0_q\\[3\\]_regs not found.\n")
    with pytest.raises(figures.ReportError, match="SPEF"):
        figures.figures(tmp_path)


# DERATES
def test_late_derate_missing_fails():
    text = (CASES / "flow_constraints.sdc").read_text().replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(figures.ReportError, match="no late derate"):
        figures.derate_pct(text, "constraints")


def test_derate_on_cells_alone_fails():
    text = "set_timing_derate -early 0.95\nset_timing_derate -cell_delay -late 1.05\n"
    with pytest.raises(figures.ReportError, match="no late derate on net delays"):
        figures.derate_pct(text, "constraints")


def test_smallest_derate_counts():
    text = ("set_timing_derate -early 0.95\nset_timing_derate -cell_delay -late 1.05\n"
            "set_timing_derate -net_delay -late 1.03\n"
            "set_timing_derate -cell_delay -late 1.10 [get_cells {macro}]\n")
    assert figures.derate_pct(text, "constraints") == pytest.approx(3.0, abs=1e-9)
