import dataclasses
import math

import numpy as np
import pytest

from model.loop import (LoopError, LoopValues, bandwidth_and_peaking, closed_continuous, closed_loop, closed_loop_poles,
                        closed_sampled, loop_values, step_response)
from model.params import Params


def second_order(icp, kvco, n, r, c1):
    """Natural frequency, damping, -3 dB bandwidth (Hz) and peaking (dB) of the
    continuous type-II loop with a series R C1 filter."""
    wn = math.sqrt(icp * kvco / (n * c1))
    zeta = r / 2 * math.sqrt(icp * kvco * c1 / n)
    a = 1 + 2 * zeta ** 2
    w3 = wn * math.sqrt(a + math.sqrt(a * a + 1))
    x = (math.sqrt(1 + 8 * zeta ** 2) - 1) / (4 * zeta ** 2)
    peak = (1 + 4 * zeta ** 2 * x) / ((1 - x) ** 2 + 4 * zeta ** 2 * x)
    return wn, zeta, w3 / (2 * math.pi), 10 * math.log10(peak)


def slow_loop(**change):
    # bandwidth about 1/2000 of the reference, C2 and the regulator out of the way
    values = LoopValues(icp_a=1e-6, kvco_hz_per_v=1e8, divide_n=20, r_ohm=12.6e3,
                        c1_f=5e-9, c2_f=5e-14)
    return dataclasses.replace(values, **change)


# KNOWN ANSWERS
def test_continuous_matches_second_order_formula():
    values = slow_loop()
    _, zeta, bandwidth, peaking = second_order(values.icp_a, values.kvco_hz_per_v, values.divide_n,
                                               values.r_ohm, values.c1_f)
    assert 0.5 < zeta < 3
    found = bandwidth_and_peaking(lambda f: closed_continuous(values, f), 1e9, bottom_hz=10)
    assert found[0] == pytest.approx(bandwidth, rel=2e-3)
    assert found[1] == pytest.approx(peaking, abs=0.01)


def test_sampled_converges_to_continuous_at_low_bandwidth():
    values = slow_loop()
    _, _, bandwidth, peaking = second_order(values.icp_a, values.kvco_hz_per_v, values.divide_n,
                                            values.r_ohm, values.c1_f)
    assert bandwidth < 25e6 / 1000
    found = bandwidth_and_peaking(lambda f: closed_sampled(values, f), 24.9e6, bottom_hz=10)
    assert found[0] == pytest.approx(bandwidth, rel=5e-3)
    assert found[1] == pytest.approx(peaking, abs=0.02)


def test_factor_of_two_in_pump_current_is_seen():
    values = slow_loop()
    one = bandwidth_and_peaking(lambda f: closed_sampled(values, f), 24.9e6, bottom_hz=10)[0]
    doubled = dataclasses.replace(values, icp_a=2 * values.icp_a)
    two = bandwidth_and_peaking(lambda f: closed_sampled(doubled, f), 24.9e6, bottom_hz=10)[0]
    _, _, expected, _ = second_order(2 * values.icp_a, values.kvco_hz_per_v, values.divide_n,
                                     values.r_ohm, values.c1_f)
    assert two == pytest.approx(expected, rel=5e-3)
    assert two / one > 1.3


def test_sampling_adds_peaking_at_high_bandwidth():
    # at a tenth of the reference the sampled loop peaks more than its average
    values = LoopValues(icp_a=100e-6, kvco_hz_per_v=2.5e9, divide_n=20, r_ohm=4.5e3,
                        c1_f=180e-12, c2_f=5.8e-12)
    sampled = bandwidth_and_peaking(lambda f: closed_sampled(values, f), 24.9e6)
    averaged = bandwidth_and_peaking(lambda f: closed_continuous(values, f), 1e9)
    assert sampled[1] > averaged[1] + 0.3


def test_regulator_pole_raises_peaking():
    params = Params.typical()
    fast = closed_loop(params, 20, 5, 76)
    params.reg_bandwidth_hz = 10e6
    slow = closed_loop(params, 20, 5, 76)
    assert slow.peaking_db > fast.peaking_db + 0.1


def test_gain_is_the_local_slope_over_n():
    params = Params.typical()
    rail = params.lock_rail(5, 1e9)
    values = loop_values(params, 20, 5, 76)
    step = 1e-4
    slope = (params.ring_frequency(5, rail + step) - params.ring_frequency(5, rail - step)) / (2 * step)
    assert values.kvco_hz_per_v == pytest.approx(slope, rel=0.02)
    assert params.ring_frequency(5, rail) == pytest.approx(1e9, rel=1e-6)


def test_mismatch_takes_the_longer_pulse_side():
    params = Params.typical()
    params.icp_up_a = [1.1 * value for value in params.icp_up_a]
    values = loop_values(params, 20, 5, 76)
    assert values.icp_a == params.icp_dn_a[76]
    assert values.static_error_s < 0


# STEP RESPONSE
def test_step_starts_at_minus_step_and_settles():
    params = Params.typical()
    errors = step_response(params, 20, 5, 76, None, 1e-9, 400)
    assert errors[0] == pytest.approx(-1e-9, rel=1e-6, abs=0)
    assert abs(errors[-1]) < 1e-12
    assert min(errors) >= -1e-9 - 1e-15


def test_step_agrees_with_time_domain_loop():
    from model.sampled import Controls, SampledLoop
    params = Params.typical()
    loop = SampledLoop(params)
    controls = Controls(band=5, divide_p=10, preset=1, reference_offset_ns=10.0)
    for _ in range(40):
        loop.cycle(controls)
    controls.preset_en = False
    controls.hold = False
    controls.icode = 76
    for _ in range(600):
        cycle = loop.cycle(controls)
    rail = cycle.rail_v

    def error(cycle, offset):
        edges = cycle.feedback_edges_ns
        assert len(edges) == 1
        return edges[0] - offset

    settled = error(cycle, 10.0)
    controls.reference_offset_ns = 10.5
    measured = []
    for _ in range(60):
        cycle = loop.cycle(controls)
        measured.append((error(cycle, 10.5) - settled) * 1e-9)
    predicted = step_response(params, 20, 5, 76, rail, 0.5e-9, 60)
    difference = max(abs(m - p) for m, p in zip(measured, predicted))
    assert measured[0] == pytest.approx(-0.5e-9, abs=5e-12)
    assert difference < 0.02 * 0.5e-9


# FAILURES
def test_band_that_cannot_reach_fails():
    with pytest.raises(LoopError):
        closed_loop(Params.typical(), 20, 0, 76)


def test_zero_pump_current_fails():
    with pytest.raises(LoopError):
        closed_loop(Params.typical(), 20, 5, 0)


def test_unstable_loop_fails():
    values = slow_loop(icp_a=1.0, c2_f=1e-15)
    with pytest.raises(LoopError):
        bandwidth_and_peaking(lambda f: closed_sampled(values, f), 24.9e6)
    params = Params.typical()
    params.icp_up_a = [value * 400 for value in params.icp_up_a]
    params.icp_dn_a = list(params.icp_up_a)
    with pytest.raises(LoopError):
        closed_loop(params, 20, 5, 100)


def test_poles_outside_the_circle_with_small_real_part_fail():
    # 26 times the pump current puts a complex pair at -0.91 +- 0.44j, just outside the unit circle
    params = Params.typical()
    params.icp_up_a = [value * 26 for value in params.icp_up_a]
    params.icp_dn_a = list(params.icp_up_a)
    poles = closed_loop_poles(loop_values(params, 20, 5, 76))
    outside = poles[np.abs(poles) > 1.0]
    assert outside.size == 2 and np.all(outside.real < 0)
    with pytest.raises(LoopError, match="unstable"):
        closed_loop(params, 20, 5, 76)


def test_response_that_never_falls_fails():
    with pytest.raises(LoopError):
        bandwidth_and_peaking(lambda f: np.ones(np.size(f)), 1e6)


def test_regulator_polynomials_match_the_single_pole():
    params = Params.typical()
    single = closed_loop(params, 20, 5, 76)
    params.reg_num = [2.0]
    params.reg_den = [2.0, 2.0]
    same = closed_loop(params, 20, 5, 76)
    assert same.bandwidth_hz == pytest.approx(single.bandwidth_hz, rel=1e-9)
    assert same.peaking_db == pytest.approx(single.peaking_db, rel=1e-9)

    # a second pole at the same frequency adds phase lag, so more peaking
    params.reg_num = [1.0]
    params.reg_den = [1.0, 2.0, 1.0]
    assert closed_loop(params, 20, 5, 76).peaking_db > single.peaking_db


# START FROM A HELD EDGE
def test_held_start_without_pump_drifts_by_the_frequency_error():
    # with no pump current the loop runs free from its settled start, so the error moves by
    # the frequency error times the period at every edge
    params = Params.typical()
    errors = step_response(params, 20, 5, 76, None, 0.0, 10, start_error_s=30e-12, frequency_offset=-500e-6,
                           gain_scale=0.0)
    expected = [30e-12 + 500e-6 * 20e-9 * k for k in range(1, 11)]
    assert errors == pytest.approx(expected, rel=1e-6, abs=0)


def test_held_start_drift_holds_with_a_regulator_of_several_poles():
    params = Params.typical()
    params.reg_num = [0.5, 10.0, 1.0]
    params.reg_den = [0.6, 6.5, 14.8, 11.5, 1.0]
    errors = step_response(params, 20, 5, 76, None, 0.0, 10, frequency_offset=800e-6, gain_scale=0.0)
    assert errors == pytest.approx([-800e-6 * 20e-9 * k for k in range(1, 11)], rel=1e-6, abs=0)


def test_held_start_error_acts_as_a_step_from_rest():
    params = Params.typical()
    held = step_response(params, 20, 5, 76, None, 0.0, 60, start_error_s=-300e-12)
    rest = step_response(params, 20, 5, 76, None, 300e-12, 60)
    assert held == pytest.approx(rest, rel=1e-9, abs=1e-20)
    assert held[0] == pytest.approx(-300e-12, rel=1e-9, abs=0)


def test_frequency_error_at_the_start_is_pulled_in():
    params = Params.typical()
    errors = step_response(params, 20, 5, 76, None, 0.0, 400, frequency_offset=-500e-6)
    # a slow start makes the divider later at first, until the loop takes it back
    assert errors[0] == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert errors[1] > errors[0]
    assert abs(errors[-1]) < 0.5e-12


def test_gain_scale_is_the_pump_current():
    params = Params.typical()
    half = Params.typical()
    half.icp_up_a = [value / 2 for value in half.icp_up_a]
    half.icp_dn_a = [value / 2 for value in half.icp_dn_a]
    scaled = step_response(params, 20, 5, 76, None, 1e-9, 60, gain_scale=0.5)
    assert scaled == pytest.approx(step_response(half, 20, 5, 76, None, 1e-9, 60), rel=1e-9, abs=1e-20)
    assert max(abs(a - b) for a, b in zip(scaled, step_response(params, 20, 5, 76, None, 1e-9, 60))) > 0.2e-9
