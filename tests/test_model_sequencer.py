import pytest

from model.params import Params
from model.sequencer import Pick, exact_count, gain_code, gain_k, picks, window_counts


def flat_ring(frequencies):
    """Params whose bands run at fixed frequencies on every rail."""
    params = Params.typical()
    params.reg_offset_v = 0.0
    params.ring_hz = [[f] * len(params.rail_v) for f in frequencies]
    return params


# PUMP CODE
def test_code_of_straight_counts():
    # s = 112 counts a tap, so K N / s = 425 * 20 / 112 = 75.9
    assert gain_code(528, 640, 752, 10, 425) == 76


def test_equal_counts_give_codes_in_the_ratio_of_n():
    twelve = gain_code(500, 600, 700, 6, 425)
    twenty = gain_code(500, 600, 700, 10, 425)
    assert (twelve, twenty) == (51, 85)
    assert twelve / twenty == pytest.approx(12 / 20, rel=0.02)


def test_code_uses_the_slope_at_the_target():
    # counts 520 + 100 x + 20 x^2 over taps x = -1, 0, 1; the target 640 lies at x = 1,
    # where the slope is 140 counts a tap against 100 at the middle preset
    code = gain_code(440, 520, 640, 10, 425)
    assert code == round(425 * 20 / 140)
    assert code != round(425 * 20 / 100)


def test_code_without_a_crossing_uses_the_chord():
    # span 120 and bend -80: the parabola tops out below the target 640, and the
    # chord slope is 60 counts a tap
    assert gain_code(500, 600, 620, 10, 200) == round(200 * 20 / 60)


def test_code_limits():
    assert gain_code(640, 640, 640, 10, 425) == 127
    assert gain_code(0, 640, 60000, 10, 425) == 1


def test_gain_constant_is_read_from_the_rtl(tmp_path):
    path = tmp_path / "sequencer.sv"
    path.write_text("module sequencer #(\n    parameter int GAIN_K = 433\n) ();\nendmodule\n")
    assert gain_k(path) == 433
    path.write_text("module sequencer ();\nendmodule\n")
    with pytest.raises(ValueError):
        gain_k(path)


# WINDOWS
def test_window_counts_over_every_phase():
    assert window_counts(640.0) == [640]
    assert window_counts(640.3) == [640, 641]


def test_count_of_one_gigahertz():
    params = flat_ring([1e9] * 8)
    assert exact_count(params, 3, 1, 64) == pytest.approx(640)
    assert exact_count(params, 3, 1, 32, slow=0.8) == pytest.approx(256)


# BAND SEARCH
def test_search_keeps_the_nearer_band_either_way():
    # target for N = 20 is 320 div2 edges over 32 cycles, at 1 GHz
    slower_nearer = flat_ring([0.5e9, 0.6e9, 0.7e9, 0.8e9, 0.98e9, 1.06e9, 1.2e9, 1.4e9])
    faster_nearer = flat_ring([0.5e9, 0.6e9, 0.7e9, 0.8e9, 0.94e9, 1.02e9, 1.2e9, 1.4e9])
    assert {pick.band for pick in picks(slower_nearer, 10, 425)} == {4}
    assert {pick.band for pick in picks(faster_nearer, 10, 425)} == {5}


def test_search_reaches_both_ends():
    fast = flat_ring([1.02e9 * 1.2 ** band for band in range(8)])
    assert {pick.band for pick in picks(fast, 10, 425)} == {0}
    slow = flat_ring([0.98e9 / 1.2 ** (7 - band) for band in range(8)])
    assert {pick.band for pick in picks(slow, 10, 425)} == {7}


def test_no_band_reaches_gives_cal_fail():
    assert picks(flat_ring([0.5e9] * 8), 10, 425) == [Pick(7, 0, True)]
    assert picks(flat_ring([2.0e9] * 8), 10, 425) == [Pick(0, 0, True)]


def test_typical_ring_picks_the_band_nearest_at_the_middle_preset():
    params = Params.typical()
    for p in (6, 7, 8, 9, 10):
        rail = params.presets_v[1] + params.reg_offset_v
        target = 2 * p * 50e6
        nearest = min(range(8), key=lambda band: abs(params.ring_frequency(band, rail) - target))
        assert {pick.band for pick in picks(params, p, 425)} == {nearest}
