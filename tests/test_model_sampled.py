import json

import pytest

from model.params import Params
from model.sampled import Controls, SampledLoop


def settled_loop(params=None, slow=1.0, **controls):
    loop = SampledLoop(params or Params.typical(), slow=slow)
    settings = Controls(band=5, divide_p=10, preset=1, **controls)
    for _ in range(60):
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
    for _ in range(30):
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
