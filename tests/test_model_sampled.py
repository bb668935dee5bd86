import json

import pytest

from model.params import Params
from model.sampled import Controls, SampledLoop


def settled_loop(params=None, slow=1.0, **controls):
    loop = SampledLoop(params or Params.typical(), slow=slow)
    settings = Controls(band=5, divide_p=10, preset=1, **controls)
    # past the presets' start, 622 ns in the typical set
    for _ in range(100):
        loop.cycle(settings)
    return loop, settings


# PARAMETERS
def test_json_round_trip(tmp_path):
    params = Params.typical()
    params.extra["note"] = "kept"
    path = tmp_path / "params.json"
    params.to_json(path)
    again = Params.from_json(path)
    assert again == params


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "params.json"
    data = json.loads(json.dumps(Params.typical().__dict__))
    data["icp_up_a"] = data["icp_up_a"][:100]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        Params.from_json(path)
    del data["icp_up_a"]
    path.write_text(json.dumps(data))
    with pytest.raises(TypeError):
        Params.from_json(path)
    path.write_text("{ not json")
    with pytest.raises(ValueError):
        Params.from_json(path)


def test_ring_table_interpolation_and_slope():
    params = Params.typical()
    params.rail_v = [0.7, 0.8, 0.9, 1.0]
    # f = 1 GHz + 2 GHz/V (v - 0.8) + 3 GHz/V^2 (v - 0.8)^2
    row = [1e9 + 2e9 * (v - 0.8) + 3e9 * (v - 0.8) ** 2 for v in params.rail_v]
    params.ring_hz = [list(row) for _ in range(8)]
    assert params.ring_frequency(3, 0.85) == pytest.approx((row[1] + row[2]) / 2)
    assert params.ring_slope(3, 0.85) == pytest.approx(2e9 + 6e9 * 0.05, rel=1e-9)
    assert params.ring_slope(3, 0.8) == pytest.approx(2e9, rel=1e-9)
    assert params.lock_rail(3, row[2]) == pytest.approx(0.9)
    assert params.lock_rail(3, 5e9) is None
    assert params.ring_frequency(3, 0.0) == 0.0
    with pytest.raises(ValueError):
        params.ring_slope(3, 1.2)


# SAMPLED LOOP
def test_div2_count_matches_frequency():
    loop, controls = settled_loop()
    edges = 0
    for _ in range(64):
        cycle = loop.cycle(controls)
        edges += len(cycle.div2_edges_ns)
    expected = cycle.ring_hz / 2 * 64 * 20e-9
    assert abs(edges - expected) <= 1
    assert cycle.rail_v == pytest.approx(0.82 + 0.005, abs=1e-4)


def test_slow_ring_counts_less():
    loop, controls = settled_loop(slow=0.8)
    edges = sum(len(loop.cycle(controls).div2_edges_ns) for _ in range(64))
    full, controls = settled_loop()
    reference = sum(len(full.cycle(controls).div2_edges_ns) for _ in range(64))
    assert edges == pytest.approx(0.8 * reference, abs=2)


def test_feedback_every_p_div2_edges():
    loop, controls = settled_loop()
    controls.divide_p = 6
    loop.cycle(controls)
    div2 = feedback = 0
    for _ in range(64):
        cycle = loop.cycle(controls)
        div2 += len(cycle.div2_edges_ns)
        feedback += len(cycle.feedback_edges_ns)
    assert abs(feedback - div2 / 6) <= 1


def test_late_reference_pumps_down():
    # ring at 1.03 GHz over N = 20: the feedback edge runs ahead of the reference
    loop, controls = settled_loop(reference_offset_ns=10.0)
    controls.hold = False
    controls.preset_en = False
    controls.icode = 40
    cycle = loop.cycle(controls)
    assert cycle.pfd_pulse_ns < 0
    vctrl = cycle.vctrl_v
    for _ in range(3):
        cycle = loop.cycle(controls)
    assert cycle.vctrl_v < vctrl


def test_hold_keeps_vctrl():
    loop, controls = settled_loop()
    controls.preset_en = False
    before = loop.cycle(controls).vctrl_v
    for _ in range(50):
        after = loop.cycle(controls).vctrl_v
    assert after == pytest.approx(before, abs=1e-9)


def test_swapped_parameters_move_the_ring():
    loop, controls = settled_loop()
    before = loop.cycle(controls).ring_hz
    faster = Params.typical()
    faster.ring_hz = [[1.1 * f for f in row] for row in faster.ring_hz]
    loop.use_params(faster)
    after = loop.cycle(controls).ring_hz
    assert after == pytest.approx(1.1 * before, rel=1e-3)


def test_power_down_stops_the_ring():
    loop, controls = settled_loop()
    controls.en = False
    for _ in range(20):
        cycle = loop.cycle(controls)
    assert cycle.div2_edges_ns == []
    assert cycle.rail_v < 0.01


# LIMITS AND DIVIDER FAULTS
def pumped_up(params, cycles):
    """Band 0 at N = 20 with the pump released: too slow, so the pump drives up throughout."""
    loop = SampledLoop(params)
    for _ in range(50):
        loop.cycle(Controls(band=0, divide_p=10, preset=1))
    controls = Controls(band=0, divide_p=10, preset=1, hold=False, preset_en=False, icode=64)
    rail = vctrl = 0.0
    for _ in range(cycles):
        cycle = loop.cycle(controls)
        rail = max(rail, cycle.rail_v)
        vctrl = max(vctrl, cycle.vctrl_v)
    return rail, vctrl


def test_rail_stops_at_the_regulator_top():
    params = Params.typical()
    rail, vctrl = pumped_up(params, 300)
    assert params.rail_top() == pytest.approx(1.13)
    assert rail == pytest.approx(params.rail_top(), abs=1e-9)
    assert vctrl <= params.vdd
    unbounded = Params.typical()
    unbounded.rail_top_v = 2.0
    assert pumped_up(unbounded, 300)[0] > params.rail_top() + 0.05


def test_div2_stops_above_its_top():
    loop, controls = settled_loop()
    ring = loop.cycle(controls).ring_hz
    loop.div2_top_hz = 0.95 * ring

    # a feedback edge already on its way through the divider still arrives
    first = loop.cycle(controls)
    assert first.div2_edges_ns == []
    assert all(edge <= loop.params.div_delay_s * 1e9 for edge in first.feedback_edges_ns)
    for _ in range(10):
        cycle = loop.cycle(controls)
        assert cycle.div2_edges_ns == [] and cycle.feedback_edges_ns == []
    loop.div2_top_hz = 1.05 * ring
    assert len(loop.cycle(controls).div2_edges_ns) >= 9


@pytest.mark.parametrize("change", [-3, 2])
def test_div2_edges_added_or_removed(change):
    loop, controls = settled_loop()
    again, _ = settled_loop()
    for _ in range(5):
        loop.cycle(controls)
        again.cycle(controls)
    loop.div2_change = change
    edited = loop.cycle(controls).div2_edges_ns
    plain = again.cycle(controls).div2_edges_ns
    assert len(edited) == len(plain) + change
    assert edited == sorted(edited)
    # the next cycle is not edited
    assert abs(len(loop.cycle(controls).div2_edges_ns) - len(again.cycle(controls).div2_edges_ns)) <= 1


# START-UP
def started(params, cycles, **controls):
    """C1 and rail at the end of each cycle from en, the middle preset on C1."""
    loop = SampledLoop(params)
    settings = Controls(band=5, divide_p=10, preset=1, **controls)
    ends = []
    for _ in range(cycles):
        cycle = loop.cycle(settings)
        ends.append((loop.time_ns, float(loop.state[1]), cycle.rail_v))
    return loop, settings, ends


def first_settled(ends, target, start_ns=0.0):
    return next(time for time, c1, _ in ends if time > start_ns and abs(c1 / target - 1) <= 1e-3)


def test_presets_reach_the_middle_at_the_measured_time():
    params = Params.typical()
    params.preset_start_s = 700e-9
    _, _, ends = started(params, 60)
    assert first_settled(ends, 0.82) == pytest.approx(700.0)
    halfway = next(c1 for time, c1, _ in ends if time == pytest.approx(360.0))
    assert halfway == pytest.approx(0.82 * 360 / 700, rel=1e-9)


def test_regulator_waits_for_the_bias():
    params = Params.typical()
    params.bias_start_s = 300e-9
    _, _, ends = started(params, 20)
    assert all(rail == 0.0 for time, _, rail in ends if time <= 300.0)
    assert all(rail > 0.1 for time, _, rail in ends if time >= 340.0)


def test_preset_moves_take_the_measured_times():
    params = Params.typical()
    params.preset_rise_s, params.preset_fall_s = 160e-9, 100e-9
    loop, settings, _ = started(params, 60)
    for preset, target, length in ((2, 0.89, 160.0), (1, 0.82, 100.0), (0, 0.75, 100.0)):
        settings.preset = preset
        begin = loop.time_ns
        ends = []
        for _ in range(20):
            loop.cycle(settings)
            ends.append((loop.time_ns, float(loop.state[1]), 0.0))
        assert first_settled(ends, target) - begin == pytest.approx(length)


def test_power_down_restarts_the_presets():
    params = Params.typical()
    params.preset_start_s = 640e-9
    loop, settings, _ = started(params, 60)
    settings.en = False
    for _ in range(5):
        loop.cycle(settings)
    settings.en = True
    begin = loop.time_ns
    ends = []
    for _ in range(60):
        loop.cycle(settings)
        ends.append((loop.time_ns, float(loop.state[1]), 0.0))
    assert first_settled(ends, 0.82) - begin == pytest.approx(640.0)


def test_missing_start_time_fails():
    params = Params.typical()
    params.preset_start_s = None
    with pytest.raises(ValueError, match="preset_start_s"):
        SampledLoop(params)


def test_preset_change_during_the_start_goes_on_from_c1():
    params = Params.typical()
    params.preset_start_s, params.preset_rise_s = 600e-9, 100e-9
    loop, settings, ends = started(params, 15)
    here = ends[-1][1]
    assert here == pytest.approx(0.82 * 300 / 600, rel=1e-9)
    settings.preset = 2
    loop.cycle(settings)
    assert here < loop.state[1] < 0.89
    ends = []
    for _ in range(10):
        loop.cycle(settings)
        ends.append((loop.time_ns, float(loop.state[1]), 0.0))
    assert first_settled(ends, 0.89) == pytest.approx(400.0)
