import re

import numpy as np
import pytest

import bench_post

NAMES = ("point", "band_no", "vctl_v", "rail_v", "freq_hz", "duty_ratio", "iring_a", "div_ratio_out",
         "supply_v", "reg_top_rail", "reg_top_freq", "reg_bottom_rail", "reg_bottom_freq")

SUPPLY = 1.14
CONTROLS = 0.65 + 0.05 * np.arange(6)
RAIL_OFFSET = 0.02  # rail = control + 20 mV, 0.67 to 0.92 V
GAINS = (2.0, 2.2, 2.4, 2.6, 2.8, 3.0, 3.2, 3.4)  # GHz/V of each band before any kink
BOTTOM_MHZ = 205.0


# SYNTHETIC SWEEP

def band_frequencies(overlaps, kinks):
    """MHz of each band on the control grid, with the given overlaps in percent of the slower
    band's span. A kink (band, segment, gain) moves gain into that 50 mV segment and takes the
    same amount out of segment 1, so the band keeps its ends."""
    segments = [[gain] * 5 for gain in GAINS]
    for band, segment, gain in kinks:
        segments[band][1] -= gain - GAINS[band]
        segments[band][segment] = gain
    bands, bottom = [], BOTTOM_MHZ
    for band in range(8):
        steps = np.concatenate([[0.0], np.cumsum(segments[band]) * 50])
        bands.append(bottom + steps)
        if band < 7:
            span = steps[-1]
            bottom = bands[band][-1] - overlaps[band] / 100 * span
    return bands


def wrdata_line(fields):
    return "".join(f" {field:<16} " for field in fields) + "\n"


def write_sweep(path, bands, duty=None, current=None, ratio=1.0, supply=SUPPLY):
    """ring_sweep.dat as the ring bench writes it: band 7 first, control falling within a band."""
    duty = duty or {}
    current = current or {}
    rows = []
    for band in range(7, -1, -1):
        for step in range(5, -1, -1):
            rows.append([band, CONTROLS[step], CONTROLS[step] + RAIL_OFFSET, bands[band][step] * 1e6])
    text = wrdata_line(NAMES)
    for point, (band, control, rail, freq) in enumerate(rows):
        values = [point, band, control, rail, freq, duty.get(point, 0.5), current.get(point, 2e-3), ratio,
                  supply, CONTROLS[-1] + RAIL_OFFSET, bands[7][-1] * 1e6,
                  CONTROLS[0] + RAIL_OFFSET, bands[0][0] * 1e6]
        text += wrdata_line(f"{value:.10e}" for value in values)
    path.write_text(text)


def run_post(folder):
    return bench_post.run_post("ring", folder)


# KNOWN ANSWERS

# The two cases swap the smallest and second smallest overlap (bands 0/1 against 6/7).
# Duty and current put their worst row first in one case and last in the other.
CASES = {
    "worst_first": dict(overlaps=(25, 40, 45, 50, 55, 60, 30), kinks=[(2, 3, 2.6), (3, 2, 2.2)],
                        duty={0: 0.46, 47: 0.53}, current={0: 4.2e-3, 47: 3.9e-3}),
    "worst_last": dict(overlaps=(30, 40, 45, 50, 55, 60, 25), kinks=[(2, 3, 2.2), (3, 2, 2.6)],
                       duty={0: 0.53, 47: 0.46}, current={0: 3.9e-3, 47: 4.2e-3}),
}


def figures_of(tmp_path, overlaps, kinks, duty, current, **options):
    write_sweep(tmp_path / "ring_sweep.dat", band_frequencies(overlaps, kinks), duty, current, **options)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    return figures


@pytest.mark.parametrize("case", CASES)
def test_worst_figures_in_both_orders(tmp_path, case):
    figures = figures_of(tmp_path, **CASES[case])
    assert figures["band_overlap_pct"] == pytest.approx(25, rel=1e-6)
    assert figures["lvlshift_duty_worst_pct"] == pytest.approx(46, rel=1e-6)
    assert figures["ring_current_max_ma"] == pytest.approx(4.2, rel=1e-6)


def test_coverage_ends_and_rails(tmp_path):
    figures = figures_of(tmp_path, **CASES["worst_first"])
    assert figures["coverage_low_mhz"] == pytest.approx(205, rel=1e-6)
    # band 7 starts at 2740 MHz and spans 850 MHz
    assert figures["coverage_high_mhz"] == pytest.approx(3590, rel=1e-6)
    assert figures["rail_low_v"] == pytest.approx(0.67, rel=1e-6)
    assert figures["rail_high_v"] == pytest.approx(0.92, rel=1e-6)
    assert figures["freq_b0_v0p650_mhz"] == pytest.approx(205, rel=1e-6)
    assert figures["freq_b7_v0p900_mhz"] == pytest.approx(3590, rel=1e-6)
    assert figures["div2_ok"] == 1


# LOCK POINTS AND PRESETS

# Every band is a straight line, m (1 + 3 (vctl - 0.82)) MHz, with m = 550 x 1.2^band unless
# replaced, so a lock is at vctl = 0.82 + (target / m - 1) / 3 with a relative gain of 3 m / target
def linear_bands(middles=None, relative=3.0):
    middles = middles or {}
    return [middles.get(band, 550 * 1.2 ** band) * (1 + relative * (CONTROLS - 0.82)) for band in range(8)]


def lock_figures(tmp_path, middles=None, relative=3.0):
    write_sweep(tmp_path / "ring_sweep.dat", linear_bands(middles, relative))
    return run_post(tmp_path)


def test_nearest_band_and_lock_points(tmp_path):
    # 600 MHz is 50 MHz from band 0 and 60 MHz from band 1; 1000 MHz stays in band 3
    result, figures = lock_figures(tmp_path)
    assert result.returncode == 0, result.stderr
    expected = {600: (0, 550), 700: (1, 660), 800: (2, 792), 900: (3, 950.4), 1000: (3, 950.4)}
    for target, (band, middle) in expected.items():
        assert figures[f"lock_band_{target}mhz"] == band
        control = 0.82 + (target / middle - 1) / 3
        assert figures[f"lock_rail_{target}mhz_v"] == pytest.approx(control + RAIL_OFFSET, abs=1e-6)
        assert figures[f"relative_gain_{target}mhz_per_v"] == pytest.approx(3 * middle / target, rel=1e-6)


# The lowest lock and the largest gain fall on 900 MHz in one case and on 600 MHz, listed
# first, in the other
LOWEST = {
    "last": (None, 900, 0.82 + (900 / 950.4 - 1) / 3, 3 * 950.4 / 900),
    "first": ({0: 650}, 600, 0.82 + (600 / 650 - 1) / 3, 3 * 650 / 600),
}


@pytest.mark.parametrize("case", LOWEST)
def test_lowest_lock_in_both_orders(tmp_path, case):
    middles, target, control, gain = LOWEST[case]
    result, figures = lock_figures(tmp_path, middles)
    assert result.returncode == 0, result.stderr
    assert figures["lock_target_low_mhz"] == pytest.approx(target)
    assert figures["lock_control_low_v"] == pytest.approx(control, abs=1e-6)
    assert figures["lock_rail_low_v"] == pytest.approx(control + RAIL_OFFSET, abs=1e-6)
    assert figures["relative_gain_low_lock_per_v"] == pytest.approx(gain, rel=1e-6)
    assert figures["relative_gain_max_per_v"] == pytest.approx(gain, rel=1e-6)
    # the steepest absolute gain is band 3's, 3 x 950.4 MHz/V, in both cases
    assert figures["kvco_lock_max_ghz_per_v"] == pytest.approx(2.8512, rel=1e-5)


def test_curved_band_lock(tmp_path):
    # band 3 is m (1 + 3 x + 8 x^2) with x = vctl - 0.82, which a parabola holds exactly
    middle = 550 * 1.2 ** 3
    bands = linear_bands()
    x = CONTROLS - 0.82
    bands[3] = middle * (1 + 3 * x + 8 * x ** 2)
    write_sweep(tmp_path / "ring_sweep.dat", bands)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    offset = (-3 + np.sqrt(9 + 32 * (900 / middle - 1))) / 16
    assert figures["lock_band_900mhz"] == 3
    assert figures["lock_rail_900mhz_v"] == pytest.approx(0.82 + offset + RAIL_OFFSET, abs=1e-6)
    assert figures["relative_gain_900mhz_per_v"] == pytest.approx(middle * (3 + 16 * offset) / 900, rel=1e-5)
    assert figures["freq_b3_preset_high_mhz"] == pytest.approx(middle * (1 + 0.21 + 8 * 0.07 ** 2), rel=1e-6)


def test_preset_frequencies(tmp_path):
    # presets at 0.75 and 0.89 V of control, whatever the supply
    result, figures = lock_figures(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["freq_b0_preset_low_mhz"] == pytest.approx(550 * 0.79, rel=1e-6)
    assert figures["freq_b0_preset_high_mhz"] == pytest.approx(550 * 1.21, rel=1e-6)
    assert figures["freq_b7_preset_high_mhz"] == pytest.approx(550 * 1.2 ** 7 * 1.21, rel=1e-5)
    assert figures["band_step_max"] == pytest.approx(1.2, rel=1e-6)
    assert figures["preset_span_min"] == pytest.approx(1.21 / 0.79, rel=1e-5)
    assert figures["preset_span_over_step_min"] == pytest.approx(1.21 / 0.79 / 1.2, rel=1e-5)


def test_lock_out_of_the_control_range_fails(tmp_path):
    # at 0.5 /V band 0 tops out at 572 MHz, short of 600 MHz
    result, _ = lock_figures(tmp_path, relative=0.5)
    assert result.returncode != 0
    assert "band 0 does not reach 600 MHz" in result.stderr


def test_gap_between_bands_is_negative(tmp_path):
    figures = figures_of(tmp_path, overlaps=(40, 45, -10, 50, 55, 60, 30), kinks=[], duty={}, current={})
    assert figures["band_overlap_pct"] == pytest.approx(-10, rel=1e-6)


def test_divider_miscount(tmp_path):
    figures = figures_of(tmp_path, **CASES["worst_first"], ratio=0.0)
    assert figures["div2_ok"] == 0


# BAD INPUT

def replace_line(path, number, edit):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = edit(lines[number])
    path.write_text("".join(lines))


BAD_INPUTS = {
    "missing": lambda path: path.unlink(),
    "empty": lambda path: path.write_text(""),
    "header_only": lambda path: path.write_text(path.read_text().splitlines(keepends=True)[0]),
    "comma": lambda path: replace_line(path, 40, lambda line: line.replace(".", ",", 3)),
    "cut_row": lambda path: path.write_text(path.read_text()[:-60]),
    "nan": lambda path: replace_line(path, 12, lambda line: line.replace(line.split()[4], "nan")),
    "no_freq_column": lambda path: path.write_text(path.read_text().replace("freq_hz", "freq", 1)),
    "row_dropped": lambda path: replace_line(path, 30, lambda line: ""),
    "band_mislabelled": lambda path: replace_line(path, 12, lambda line: line.replace(line.split()[1], "7.0000000000e+00")),
    "no_divider_check": None,
    "supply_zero": None,
}


@pytest.mark.parametrize("fault", BAD_INPUTS)
def test_bad_input_fails(tmp_path, fault):
    path = tmp_path / "ring_sweep.dat"
    case = CASES["worst_first"]
    bands = band_frequencies(case["overlaps"], case["kinks"])
    if fault == "no_divider_check":
        write_sweep(path, bands, ratio=-1.0)
    elif fault == "supply_zero":
        write_sweep(path, bands, supply=0.0)
    else:
        write_sweep(path, bands)
        BAD_INPUTS[fault](path)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "ERROR" in result.stderr
