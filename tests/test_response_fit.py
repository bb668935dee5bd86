import dataclasses
import tomllib
from pathlib import Path

import numpy as np
import pytest

from coreclock.response_fit import FitError, fit_response, settling_response, span_cycles
from model.loop import closed_loop, loop_values
from model.params import Params

ROOT = Path(__file__).resolve().parent.parent
# block measurements that benches/model_bench.py wrote at ss_hot, with the sequencer's codes there
PARAMS = ROOT / "tests" / "cases" / "response_fit" / "params_ss_hot.json"
BAND = 7
ICODE = 58
DIVIDE_N = 20

# start of the ss_hot settling run: first error, stand-in frequency error at release, settled error
FIRST_ERROR = 1.278e-9
START_FREQUENCY_ERROR = 3.0e6
STATIC_ERROR = -30e-12
CYCLES = 160                # the shortest run the bench makes at ss_hot


def rows():
    config = tomllib.loads((ROOT / "signoff" / "coreclock.toml").read_text())
    found = {row["name"]: row for row in config["spec"] if row["figure"].startswith("loop.fitted_")}
    assert set(found) == {"fitted_bandwidth", "fitted_peaking", "fitted_residual"}
    return found


def missed(fit):
    """Rows of the fitted loop that the fit misses."""
    figures = {"loop.fitted_bandwidth_mhz": fit.bandwidth_hz / 1e6, "loop.fitted_peaking_db": fit.peaking_db,
               "loop.fitted_residual_pct": fit.residual_pct}
    names = set()
    for name, row in rows().items():
        value = figures[row["figure"]]
        if value < row.get("min", -np.inf) or value > row.get("max", np.inf):
            names.add(name)
    return names


def params():
    return Params.from_json(PARAMS)


def model(changed=None):
    return loop_values(changed or params(), DIVIDE_N, BAND, ICODE)


def settling(values, cycles=CYCLES, frequency_error=START_FREQUENCY_ERROR):
    return settling_response(values, FIRST_ERROR, frequency_error, cycles, STATIC_ERROR)


def fit(errors, frequency_error=START_FREQUENCY_ERROR):
    return fit_response(model(), errors, frequency_error)


# START OF THE MODEL
def test_start_frequency_error_sets_the_divider_drift():
    # with almost no pump the error only drifts, by the frequency error's share of each period
    quiet = dataclasses.replace(model(), icp_a=1e-12)
    errors = settling_response(quiet, 0.0, 1e6, 20)
    assert np.diff(errors) == pytest.approx(np.full(19, -1e6 * 20e-9 * 20e-9), rel=1e-3, abs=0)


def test_settling_response_starts_at_the_first_error_and_settles_at_the_static_error():
    errors = settling(model(), cycles=600)
    assert errors[0] == pytest.approx(FIRST_ERROR, rel=1e-12, abs=0)
    assert errors[-1] == pytest.approx(STATIC_ERROR, rel=0, abs=0.1e-12)


# KNOWN LOOPS
def test_nominal_loop_is_recovered_and_meets_every_row():
    nominal = closed_loop(params(), DIVIDE_N, BAND, ICODE)
    found = fit(settling(model()))
    assert found.gain_scale == pytest.approx(1.0, abs=1e-4)
    assert found.c1_scale == pytest.approx(1.0, abs=1e-4)
    assert found.static_error_s == pytest.approx(STATIC_ERROR, rel=1e-3, abs=0)
    assert found.bandwidth_hz == pytest.approx(nominal.bandwidth_hz, rel=1e-4, abs=0)
    assert found.peaking_db == pytest.approx(nominal.peaking_db, abs=1e-3)
    assert found.cycles == CYCLES
    assert missed(found) == set()


@pytest.mark.parametrize("change, row", [
    ({"r_ohm": 0.7}, "fitted_bandwidth"),
    ({"r_ohm": 1.4}, "fitted_bandwidth"),
    ({"c1_f": 0.5}, "fitted_peaking"),
])
def test_a_changed_loop_misses_its_row(change, row):
    base = params()
    changed = dataclasses.replace(base, **{name: getattr(base, name) * scale for name, scale in change.items()})
    found = fit(settling(model(changed)))
    assert missed(found) == {row}


def test_changed_c1_is_found_as_c1():
    base = params()
    found = fit(settling(model(dataclasses.replace(base, c1_f=base.c1_f * 0.5))))
    assert found.c1_scale == pytest.approx(0.5, rel=1e-3)
    assert found.gain_scale == pytest.approx(1.0, rel=1e-3)


# RESPONSES THE MODEL CANNOT FOLLOW
def test_noisy_response_misses_the_residual_row():
    noise = np.random.default_rng(15).normal(0, 400e-12, CYCLES)
    assert "fitted_residual" in missed(fit(settling(model()) + noise))


def test_slow_regulator_passes_bandwidth_and_peaking_but_misses_the_residual_row():
    # a 3 MHz single-pole regulator leaves a response that no gain and C1 of the model follow,
    # while the fit's bandwidth and peaking would still pass
    slow = dataclasses.replace(model(), reg_bandwidth_hz=3e6, reg_num=None, reg_den=None)
    assert missed(fit(settling(slow))) == {"fitted_residual"}


def test_loop_without_gain_is_refused():
    drift = FIRST_ERROR - START_FREQUENCY_ERROR * 20e-9 * 20e-9 * np.arange(CYCLES)
    with pytest.raises(FitError):
        fit(drift)


def test_wrong_start_frequency_is_refused():
    with pytest.raises(FitError):
        fit(settling(model(), frequency_error=-START_FREQUENCY_ERROR))


# RUNS TOO SHORT OR INCOMPLETE
def test_run_shorter_than_three_time_constants_is_refused():
    values = model()
    span = span_cycles(values)
    assert span == int(np.ceil(3 * values.r_ohm * values.c1_f / 20e-9))
    errors = settling(values, cycles=span)
    assert fit(errors).cycles == span
    with pytest.raises(FitError, match="fewer than"):
        fit(errors[:-1])


def test_missing_edge_is_refused():
    errors = settling(model())
    errors[40] = np.nan
    with pytest.raises(FitError, match="missing"):
        fit(errors)
