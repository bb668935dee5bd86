import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "logic"))

from reference import GAIN_K, gain_code, nearest_band, search_band  # noqa: E402

from model.params import Params  # noqa: E402
from model.sequencer import gain_k  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


# GAIN CODE
def test_linear_counts_give_k_n_over_slope():
    # 112 counts a tap on a straight line: s = 112 exactly, so code = round(425 N / 112)
    assert gain_code(640 - 112, 640, 640 + 112, 20, gain_k=425) == 76
    assert gain_code(384 - 112, 384, 384 + 112, 12, gain_k=425) == 46


def test_code_scales_with_n_for_equal_slopes():
    codes = {n: gain_code(32 * n - 100, 32 * n, 32 * n + 100, n) for n in (12, 20)}
    assert abs(codes[12] - codes[20] * 12 / 20) <= 0.5


def test_doubled_slope_halves_the_code():
    assert gain_code(640 - 224, 640, 640 + 224, 20, gain_k=425) == 38


def test_slope_is_taken_at_the_target_not_the_chord():
    # concave table: slope 115 at the low tap, 95 at the high tap
    low, mid, high = 530, 640, 740
    at_mid = gain_code(low, mid, high, 20, gain_k=425)
    above = gain_code(low - 40, mid - 40, high - 40, 20, gain_k=425)
    below = gain_code(low + 40, mid + 40, high + 40, 20, gain_k=425)
    assert at_mid == round(425 * 20 / 105)
    # target above the middle count sits where the curve is flatter, so the code rises
    assert above > at_mid > below


def test_flat_or_reversed_table_gives_the_largest_code():
    assert gain_code(640, 640, 640, 20) == 127


@pytest.mark.parametrize("counts, n", [((10, 20, 4096), 20), ((-1, 20, 30), 20), ((1, 2, 3), 13),
                                       ((1, 2, 3), 22)])
def test_garbled_input_is_refused(counts, n):
    with pytest.raises(ValueError):
        gain_code(*counts, n)


# BAND SEARCH
def test_search_keeps_the_nearer_band_either_way():
    # target 320: band 3 gives 300, band 4 gives 330, so band 4 is nearer
    counts = {4: 330, 2: 270, 3: 300}
    assert search_band(counts, 20) == 4
    counts = {4: 345, 2: 270, 3: 315}
    assert search_band(counts, 20) == 3


def test_search_ends():
    slow_ring = {4: 100, 6: 150, 7: 200}
    assert search_band(slow_ring, 20, {(7, 2): 330}) == 7
    assert search_band(slow_ring, 20, {(7, 2): 310}) is None
    fast_ring = {4: 900, 2: 700, 1: 500}
    assert search_band(fast_ring, 12, {(0, 1): 150}) == 0
    assert search_band(fast_ring, 12, {(0, 1): 400, (0, 0): 180}) == 0
    assert search_band(fast_ring, 12, {(0, 1): 400, (0, 0): 200}) is None


def test_search_without_its_counts_fails():
    with pytest.raises(ValueError):
        search_band({4: 330, 2: 270}, 20)


def test_nearest_band_of_the_typical_ring():
    params = Params.typical()
    rail = params.presets_v[1] + params.reg_offset_v
    for n in (12, 16, 20):
        band = nearest_band(params, n)
        error = abs(params.ring_frequency(band, rail) - 50e6 * n)
        for other in range(8):
            assert error <= abs(params.ring_frequency(other, rail) - 50e6 * n)


# GAIN CONSTANT
def test_gain_constant_has_one_source():
    rtl = (ROOT / "rtl").glob("*.sv")
    settings = [path.name for path in rtl if re.search(r"GAIN_K\s*=\s*\d", path.read_text())]
    assert settings == ["sequencer.sv"]
    assert GAIN_K == gain_k()
    stated = re.search(r"GAIN_K of rtl/sequencer.sv, now (\d+)", (ROOT / "doc" / "sequencer.md").read_text())
    assert stated and int(stated.group(1)) == gain_k()
