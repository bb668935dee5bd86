import sys
from pathlib import Path

import numpy as np
import pytest

from coreclock.lock import GAIN_TOLERANCE, PERIOD_FLOOR, loop_decision, step_figures
from model.loop import step_response
from model.params import Params

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop_bench  # noqa: E402

VDD = 1.2
PERIOD = 20e-9
STEP = 2e-9
BAND = 5
ICODE = 76
STATIC = -20e-12             # settled error of the settling run
START_ERROR = 15e-12         # edge 0 less the static error
START_OFFSET = -300e-6       # divider slow before release
EDGES = 32


# SYNTHETIC TRANSISTOR RUNS

def ramps(time, edges, levels, width=1e-9):
    """Piecewise constant from levels[0], moving to levels[k] over width after edges[k - 1]."""
    value = np.full_like(time, levels[0])
    for edge, before, after in zip(edges, levels[:-1], levels[1:]):
        value += (after - before) * np.clip((time - edge) / width, 0, 1)
    return value


def clock(time, edges, width, edge=20e-12):
    """Pulses of width rising at each of the sorted edges, none overlapping the next."""
    latest = np.searchsorted(edges, time, side="right") - 1
    since = time - np.asarray(edges)[np.maximum(latest, 0)]
    value = VDD * (np.clip(since / edge, 0, 1) - np.clip((since - width) / edge, 0, 1))
    return np.where(latest >= 0, value, 0.0)


def model_errors(params, gain_scale=1.0):
    return np.array(step_response(params, 20, BAND, ICODE, rail_of(params), STEP, EDGES, gain_scale=gain_scale,
                                  start_error_s=START_ERROR, frequency_offset=START_OFFSET))


def rail_of(params):
    return params.lock_rail(BAND, 1e9)


def transistor_run(errors, pump_scale=1.0, rail_mode="follows", ripple=10e-3):
    """Waveforms of a step run whose errors less the static error at edges 1 on are given.

    C1 and vctrl integrate the pump's charge. The rail copies vctrl with an offset and the
    ring's ripple, or stays where it started.
    """
    params = Params.typical()
    time = np.arange(0, 10e-9 + (EDGES + 1.5) * PERIOD, 5e-12)
    count = np.arange(EDGES + 1)
    reference_edges = 10e-9 + PERIOD * count + STEP * (count > 0)
    away = np.concatenate([[START_ERROR], errors])
    divider_edges = reference_edges + STATIC + away
    output_edges = np.concatenate([edge + np.arange(20) * 1e-9 for edge in divider_edges])

    icp = params.icp_dn_a[ICODE] * pump_scale
    charge = np.concatenate([[0.0], np.cumsum(icp * away[1:])])
    vctrl = ramps(time, reference_edges[1:], 0.8 + charge / (params.c1_f + params.c2_f))
    if rail_mode == "follows":
        rail = vctrl + 5e-3 + ripple * np.sin(2 * np.pi * 1e9 * time)
    else:
        rail = np.full_like(time, 0.805)
    current = np.full_like(time, -5e-3)
    return (time, clock(time, reference_edges, 10e-9), clock(time, divider_edges, 10e-9),
            clock(time, output_edges, 0.5e-9), current, vctrl.copy(), vctrl, rail)


def decide(run, params=None):
    time, reference, divider, output, current, c1, vctrl, rail = run
    step = step_figures(time, reference, divider, output, current, c1, vctrl, VDD, 20, 10, 30, STEP,
                        PERIOD / (1 + START_OFFSET), STATIC, rail=rail)
    step["rail_start_v"] = rail_of(Params.typical())
    comparison = loop_bench.model_comparison(params or Params.typical(), BAND, ICODE, step, STATIC)
    return step, comparison, loop_decision(1, step, comparison["worst_ps"], comparison["tolerance_ps"])


def free_errors():
    """The divider left at its start frequency: no correction reaches the ring."""
    count = np.arange(1, EDGES + 1)
    return START_ERROR - START_OFFSET * PERIOD * count - STEP


# KNOWN LOOPS

def test_the_model_loop_is_locked():
    # 30 ps between the settling run's static error and the transistor run's own
    step, comparison, decision = decide(transistor_run(model_errors(Params.typical()) + 30e-12))
    assert decision == {"count_ok": 1, "sign_ok": 1, "follows_model": 1, "period_against_error": 1,
                        "rail_follows": 1, "locked": 1}
    assert comparison["worst_ps"] == pytest.approx(30, abs=0.5)
    assert comparison["tolerance_ps"] > 100
    assert step["period_correction_ps"] > 10 * PERIOD_FLOOR * 1e12
    assert step["rail_gain"] == pytest.approx(1, abs=0.01)


def test_ring_without_gain_is_not_locked():
    step, comparison, decision = decide(transistor_run(free_errors()))
    assert decision["count_ok"] == 1 and decision["sign_ok"] == 1 and decision["rail_follows"] == 1
    assert decision["follows_model"] == 0
    assert decision["period_against_error"] == 0
    assert decision["locked"] == 0
    assert comparison["worst_ps"] > 5 * comparison["tolerance_ps"]
    assert abs(step["period_correction_ps"]) < 1


def test_regulator_with_its_input_held_is_not_locked():
    step, comparison, decision = decide(transistor_run(free_errors(), rail_mode="held"))
    assert decision["follows_model"] == 0
    assert decision["period_against_error"] == 0
    assert decision["rail_follows"] == 0
    assert decision["locked"] == 0
    assert abs(step["rail_gain"]) < 0.01


def test_held_rail_that_sags_is_not_a_correction():
    # the held rail sags by 30 uV over the run, so each divider period is 1 ps longer than
    # the last: the right sign, but far below a correction of the step
    count = np.arange(1, EDGES + 1)
    run = list(transistor_run(free_errors() + 0.5e-12 * count * (count + 1), rail_mode="held"))
    run[7] = run[7] - 30e-6 * run[0] / run[0][-1]
    step, _, decision = decide(tuple(run))
    assert 0 < step["period_correction_ps"] < PERIOD_FLOOR * 1e12
    assert decision["period_against_error"] == 0
    assert decision["rail_follows"] == 0


def test_loop_at_half_the_gain_is_not_locked():
    params = Params.typical()
    step, comparison, decision = decide(transistor_run(model_errors(params, 0.5), pump_scale=0.5))
    assert decision["follows_model"] == 0
    assert decision["period_against_error"] == 1
    assert decision["rail_follows"] == 1
    assert decision["locked"] == 0
    assert comparison["worst_ps"] > 2 * comparison["tolerance_ps"]


def test_loops_a_fifth_off_in_gain_lie_on_the_tolerance():
    params = Params.typical()
    nominal = model_errors(params)
    low = np.max(np.abs(model_errors(params, 1 - GAIN_TOLERANCE) - nominal))
    high = np.max(np.abs(model_errors(params, 1 + GAIN_TOLERANCE) - nominal))
    assert low != pytest.approx(high, rel=0.05)
    _, comparison, _ = decide(transistor_run(nominal))
    assert comparison["tolerance_ps"] == pytest.approx(min(low, high) * 1e12, rel=1e-9)
    assert comparison["worst_ps"] == pytest.approx(0, abs=0.5)


def test_model_starts_from_the_runs_own_state():
    # the same loop started 200 ps late and 1000 ppm slow by the model is far from this run
    run = transistor_run(model_errors(Params.typical()))
    time, reference, divider, output, current, c1, vctrl, rail = run
    step = step_figures(time, reference, divider, output, current, c1, vctrl, VDD, 20, 10, 30, STEP,
                        PERIOD / (1 + START_OFFSET), STATIC, rail=rail)
    assert step["first_phase_error_ps"] == pytest.approx((STATIC + START_ERROR) * 1e12, abs=0.2)
    assert step["start_frequency_error_ppm"] == pytest.approx(START_OFFSET * 1e6, abs=1)
    step.update(rail_start_v=rail_of(Params.typical()), first_phase_error_ps=(STATIC + 215e-12) * 1e12,
                start_frequency_error_ppm=-1000)
    comparison = loop_bench.model_comparison(Params.typical(), BAND, ICODE, step, STATIC)
    assert comparison["worst_ps"] > 150


def test_worst_edge_is_found_early_or_late_and_of_either_sign():
    nominal = model_errors(Params.typical())
    for edge, size in ((1, 150e-12), (29, -150e-12), (29, 150e-12), (1, -150e-12)):
        bent = nominal.copy()
        bent[edge] += size
        _, comparison, _ = decide(transistor_run(bent))
        assert comparison["worst_ps"] == pytest.approx(150, abs=0.5)


def test_period_moving_with_the_error_fails():
    # the divider's periods lengthen after late edges: errors of a loop with the ring's gain reversed
    count = np.arange(1, EDGES + 1)
    errors = -STEP * (1 + 0.05 * count)
    step, _, decision = decide(transistor_run(errors))
    assert step["period_correction_ps"] < -PERIOD_FLOOR * 1e12
    assert decision["period_against_error"] == 0


def test_rail_gain_outside_a_fifth_of_one_fails():
    for scale, expected in ((0.75, 0), (0.85, 1), (1.15, 1), (1.25, 0)):
        run = list(transistor_run(model_errors(Params.typical())))
        vctrl = run[6]
        run[7] = 0.805 + scale * (vctrl - 0.8)
        step, _, decision = decide(tuple(run))
        assert step["rail_gain"] == pytest.approx(scale, abs=0.01)
        assert decision["rail_follows"] == expected


def test_settling_run_not_locked_is_not_locked():
    step, comparison, _ = decide(transistor_run(model_errors(Params.typical())))
    assert loop_decision(0, step, comparison["worst_ps"], comparison["tolerance_ps"])["locked"] == 0


def test_undecided_figures_are_not_locked():
    step, comparison, _ = decide(transistor_run(model_errors(Params.typical())))
    nan = float("nan")
    assert loop_decision(1, step, nan, nan)["follows_model"] == 0
    assert loop_decision(1, step | {"rail_gain": nan}, 0.0, 100.0)["rail_follows"] == 0
    assert loop_decision(1, step | {"period_correction_ps": nan}, 0.0, 100.0)["period_against_error"] == 0
    assert loop_decision(1, step, nan, nan)["locked"] == 0


def test_missing_divider_edge_fails_the_comparison():
    run = list(transistor_run(model_errors(Params.typical())))
    time = run[0]
    count = np.arange(EDGES + 1)
    reference_edges = 10e-9 + PERIOD * count + STEP * (count > 0)
    away = np.concatenate([[START_ERROR], model_errors(Params.typical())])
    run[2] = clock(time, np.delete(reference_edges + STATIC + away, 20), 10e-9)
    with pytest.raises(ValueError):
        decide(tuple(run))


# START RAIL

def parabola_fit():
    rail = np.array(loop_bench.FIT_RAILS)
    return rail, 1e9 + 3e9 * (rail - 0.8) - 4e9 * (rail - 0.8) ** 2, np.zeros_like(rail)


def test_start_rail_lies_on_the_parabola_of_the_fit():
    rail, ring_hz, current = parabola_fit()
    # 1.1 GHz: 3 x - 4 x^2 = 0.1 with x the rail above 0.8 V
    x = (3 - np.sqrt(9 - 1.6)) / 8
    assert loop_bench.lock_rail((rail, ring_hz, current), 1.1e9) == pytest.approx(0.8 + x, abs=1e-9)
    # a straight line between the fit points is 0.75 mV off here
    assert abs(np.interp(1.1e9, ring_hz, rail) - (0.8 + x)) > 0.5e-3


def test_start_rail_of_a_reversed_table_is_the_same():
    rail, ring_hz, current = parabola_fit()
    forward = loop_bench.lock_rail((rail, ring_hz, current), 1.1e9)
    assert loop_bench.lock_rail((rail[::-1], ring_hz[::-1], current[::-1]), 1.1e9) == pytest.approx(forward, abs=1e-12)
    assert loop_bench.lock_rail((rail[::-1], ring_hz[::-1], current[::-1]), 0.9e9) == pytest.approx(
        loop_bench.lock_rail((rail, ring_hz, current), 0.9e9), abs=1e-12)


def test_start_rail_refuses_a_falling_ring_or_a_frequency_off_the_fit():
    rail, ring_hz, current = parabola_fit()
    with pytest.raises(loop_bench.BenchError):
        loop_bench.lock_rail((rail, ring_hz[::-1], current), 1.1e9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.lock_rail((rail, ring_hz, current), 2e9)
    with pytest.raises(loop_bench.BenchError):
        loop_bench.lock_rail((rail, ring_hz, current), 0.1e9)
