import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coreclock import spice  # noqa: E402

# RC of 1 kohm and 1 pF driven by a 1 V ramp over 1 ns
RC = ["rc measure deck", "vin in 0 pwl(0 0 1n 1)", "r1 in out 1k", "c1 out 0 1p", ".control",
      "set num_threads=1", "tran 10p 3n"]
END = [".endc", ".end", ""]


def deck(*control):
    return "\n".join(RC + list(control) + END)


def crossing_of_half(tau=1e-9, ramp=1e-9):
    """When the RC output crosses 0.5 V, after the ramp has ended at 0.37 V."""
    at_ramp_end = 1 - tau / ramp * (1 - math.exp(-ramp / tau))
    return ramp + tau * math.log((1 - at_ramp_end) / 0.5)


# GOOD RUN

def test_measure_prints_its_figure(tmp_path):
    log = spice.run(deck("meas tran t_half when v(out)=0.5 rise=1", 'echo "t_half = $&t_half"'), tmp_path)
    assert spice.figure(log, "t_half") == pytest.approx(crossing_of_half(), rel=0.01)
    assert (tmp_path / "run.log").read_text() == log


# FAILED MEASURES

def test_failed_measure_with_an_old_value_fails(tmp_path):
    # v(out) never reaches 2 V, so the measure fails and t_cross keeps -1
    text = deck("let t_cross = -1", "meas tran t_cross when v(out)=2 rise=1", 'echo "t_cross = $&t_cross"')
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.run(text, tmp_path)
    assert "t_cross = -1" in (tmp_path / "run.log").read_text()


def test_measure_failing_on_a_later_pass_fails(tmp_path):
    # the second level is never reached, so the figure would repeat the first pass's value
    text = deck("foreach level 0.5 2", "  meas tran t_cross when v(out)=$level rise=1",
                '  echo "t_cross = $&t_cross"', "end")
    with pytest.raises(spice.SimulationError, match="failed"):
        spice.run(text, tmp_path)
    log = (tmp_path / "run.log").read_text()
    values = [value for name, value in spice.figures(log) if name == "t_cross"]
    assert values[-1] == pytest.approx(crossing_of_half(), rel=0.01)


def test_batch_measure_that_fails_fails(tmp_path):
    text = "\n".join(["rc measure deck", "vin in 0 pwl(0 0 1n 1)", "r1 in out 1k", "c1 out 0 1p",
                      ".tran 10p 3n", ".meas tran t_cross when v(out)=2 rise=1", ".end", ""])
    with pytest.raises(spice.SimulationError):
        spice.run(text, tmp_path)


def test_quit_with_an_error_code_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="exited 1"):
        spice.run(deck("quit 1"), tmp_path)


# FIGURES IN THE LOG

def test_missing_or_non_finite_figure_fails():
    log = "t_half = 1.2e-09\nt_full = nan\n"
    assert spice.figure(log, "t_half") == pytest.approx(1.2e-9, rel=1e-9, abs=0)
    with pytest.raises(spice.SimulationError):
        spice.figure(log, "t_rise")
    with pytest.raises(spice.SimulationError):
        spice.figure(log, "t_full")


def test_last_value_of_a_figure_is_taken():
    assert spice.figure("delay = 1\ndelay = 3\n", "delay") == 3
