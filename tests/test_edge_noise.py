import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from coreclock import spice  # noqa: E402
from coreclock.edge_noise import (  # noqa: E402
    TimingNoise, WaveformError, edge_timing_noise, fit_white_flicker,
    integrated_power, read_noise, read_wrdata, sampled_white, timing_psd)
from coreclock.waves import edge  # noqa: E402

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


# SLOPE

def test_rising_ramp():
    time = np.linspace(0, 1e-9, 101)
    voltage = 0.1 + 2e9 * time
    instant, slope = edge(time, voltage, 0.55)
    assert instant == pytest.approx(0.225e-9, rel=1e-9, abs=0)
    assert slope == pytest.approx(2e9, rel=1e-9, abs=0)


def test_falling_ramp():
    time = np.linspace(0, 2e-9, 201)
    voltage = 1.1 - 0.5e9 * time
    instant, slope = edge(time, voltage, 0.6, "falling")
    assert instant == pytest.approx(1e-9, rel=1e-9, abs=0)
    assert slope == pytest.approx(-0.5e9, rel=1e-9, abs=0)


def test_swapped_edge_on_a_ramp_fails():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(WaveformError):
        edge(time, 0.1 + 2e9 * time, 0.6, "falling")
    with pytest.raises(WaveformError):
        edge(time, 1.1 - 2e9 * time, 0.6, "rising")


def test_edges_of_a_triangle_keep_their_own_slopes():
    # Up at 3 V/ns, down at 1 V/ns, sampled unevenly
    time = np.sort(np.concatenate([np.linspace(0, 1.6e-9, 37), [0.21e-9, 0.93e-9]]))
    voltage = np.where(time < 0.4e-9, 3e9 * time, 1.2 - 1e9 * (time - 0.4e-9))
    assert edge(time, voltage, 0.6, "rising") == pytest.approx((0.2e-9, 3e9), rel=1e-6, abs=0)
    assert edge(time, voltage, 0.6, "falling") == pytest.approx((1.0e-9, -1e9), rel=1e-6, abs=0)


def test_slope_of_a_curved_edge():
    # v = 0.6 (1 + tanh(t / 20 ps)) crosses 0.6 V at 1.2 V / 40 ps = 30 V/ns
    time = np.arange(-200e-12, 200e-12, 1.7e-12)
    voltage = 0.6 * (1 + np.tanh(time / 20e-12))
    instant, slope = edge(time, voltage, 0.6)
    assert instant == pytest.approx(0, abs=0.05e-12)
    assert slope == pytest.approx(30e9, rel=0.01, abs=0)


def test_crossing_index():
    time = np.linspace(0, 10e-9, 2001)
    voltage = 0.6 - 0.5 * np.cos(2 * np.pi * 1e9 * time)
    assert edge(time, voltage, 0.6, "rising", 2)[0] == pytest.approx(2.25e-9, abs=1e-13)
    assert edge(time, voltage, 0.6, "falling", -1)[0] == pytest.approx(9.75e-9, abs=1e-13)
    with pytest.raises(WaveformError):
        edge(time, voltage, 0.6, "rising", 10)


def test_waveform_without_a_crossing_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(WaveformError):
        edge(time, np.full(11, 0.2), 0.6)


@pytest.mark.parametrize("time, voltage", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1e-9, 2e-9], [0.0, 1.2]),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 1.2]),
])
def test_empty_or_broken_waveform_fails(time, voltage):
    with pytest.raises(WaveformError):
        edge(time, voltage, 0.6)


def test_bad_edge_name_fails():
    with pytest.raises(ValueError):
        edge([0, 1e-9], [0, 1.2], 0.6, "up")


# TIMING NOISE

def test_timing_psd_divides_by_squared_slope():
    assert timing_psd(1e-14, 1e10) == pytest.approx(1e-34, abs=0)
    assert timing_psd(1e-14, -1e10) == pytest.approx(1e-34, abs=0)
    with pytest.raises(ValueError):
        timing_psd(1e-14, 0.0)


def test_white_and_flicker_are_separated():
    freq = np.logspace(3, 9, 121)
    white, flicker = fit_white_flicker(freq, 4e-16 + 8e-8 / freq, (10e3, 25e6))
    assert white == pytest.approx(4e-16, rel=0.01, abs=0)
    assert flicker == pytest.approx(8e-8, rel=0.01, abs=0)


def test_spectrum_that_is_not_white_plus_flicker_fails():
    freq = np.logspace(3, 9, 121)
    with pytest.raises(WaveformError):
        fit_white_flicker(freq, 1e-6 / freq**2, (10e3, 25e6))


def test_white_part_folds_by_the_later_ratio_and_flicker_does_not():
    # S_t = A + B/f with A = 4e-34 s^2/Hz and B = 2e-28 s^2, divided by 10:
    # at 1 MHz the folded level is 10 A + B / 1 MHz = 4.2e-33 s^2/Hz
    freq = np.logspace(3, 9, 121)
    white, flicker = fit_white_flicker(freq, 4e-34 + 2e-28 / freq, (10e3, 25e6))
    folded = TimingNoise(white, flicker).folded(10)
    assert folded.density(1e6) == pytest.approx(4.2e-33, rel=0.02, abs=0)
    assert folded.flicker == pytest.approx(2e-28, rel=0.01, abs=0)
    assert folded.density(100.0) == pytest.approx(4e-33 + 2e-30, rel=0.02, abs=0)


def test_folding_below_one_fails():
    with pytest.raises(ValueError):
        TimingNoise(1e-34, 0).folded(0.1)


def test_sampling_folds_the_noise_above_half_the_edge_rate():
    # White A0 under a 1 GHz pole, sampled at 50 MHz. The power above 25 MHz
    # is A0 fp (pi/2 - atan(25 MHz / fp)), spread flat over 0 to 25 MHz.
    level, pole, rate = 1e-16, 1e9, 50e6
    freq = np.logspace(3, 12, 181)
    psd = level / (1 + (freq / pole) ** 2)
    expected = level + 2 / rate * level * pole * (math.pi / 2 - math.atan(rate / 2 / pole))
    assert sampled_white(freq, psd, rate, level) == pytest.approx(expected, rel=0.01, abs=0)


def test_sampling_needs_the_whole_roll_off():
    freq = np.logspace(3, 10, 141)
    with pytest.raises(WaveformError):
        sampled_white(freq, 1e-16 / (1 + (freq / 1e9) ** 2), 50e6, 1e-16)


def test_edge_estimate_from_a_voltage_spectrum():
    # Flat 1e-16 V^2/Hz plus 1e-8/f under a 1 GHz pole, at 10 V/ns, 50 MHz edges.
    # Above 25 MHz the flat part holds A0 fp (pi/2 - atan(x/fp)) and the
    # flicker part B ln(1 + (fp/x)^2)/2, and both alias into the white level.
    freq = np.logspace(3, 12, 181)
    psd = (1e-16 + 1e-8 / freq) / (1 + (freq / 1e9) ** 2)
    noise = edge_timing_noise(freq, psd, 10e9, 50e6, (10e3, 25e6))
    above = 1e-16 * 1e9 * (math.pi / 2 - math.atan(25e6 / 1e9)) + 1e-8 * math.log(1 + 40**2) / 2
    white = 1e-16 + 2 / 50e6 * above
    assert noise.white == pytest.approx(white / 1e20, rel=0.01, abs=0)
    assert noise.flicker == pytest.approx(1e-8 / 1e20, rel=0.03, abs=0)


def test_phase_noise_at_the_output():
    # (2 pi 1 GHz)^2 x 1e-33 s^2/Hz / 2 = 1.974e-14, or -137.05 dBc/Hz
    assert TimingNoise(1e-33, 0).phase_noise(1e9, 1e6) == pytest.approx(-137.05, abs=0.02)
    assert TimingNoise(0, 1e-27).phase_noise(1e9, 1e6) == pytest.approx(-137.05, abs=0.02)


def test_rms_jitter_over_the_band():
    assert TimingNoise(4e-34, 0).jitter(10e3, 25e6) == pytest.approx(99.98e-15, rel=1e-3, abs=0)
    assert TimingNoise(0, 1e-27).jitter(10e3, 25e6) == pytest.approx(88.45e-15, rel=1e-3, abs=0)


# FILES

def test_wrdata_ramp():
    columns = read_wrdata(CASES / "ramp_wrdata.txt")
    assert list(columns) == ["time", "v(out)"]
    assert edge(columns["time"], columns["v(out)"], 0.6) == pytest.approx((250e-12, 2e9), rel=1e-9, abs=0)


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "truncated_wrdata.txt", "missing_wrdata.txt"])
def test_bad_or_missing_wrdata_fails(name):
    with pytest.raises(WaveformError):
        read_wrdata(CASES / name)


def test_noise_file_without_its_spectrum_fails():
    with pytest.raises(WaveformError):
        read_noise(CASES / "ramp_wrdata.txt")


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run((CASES / "garbled.sp").read_text(), tmp_path)


def test_simulated_ramp_and_rc_noise(tmp_path):
    # 1 kohm and 1 pF at 27 C: 4kTR under a 159 MHz pole, kT/C in total
    deck = "\n".join([
        "ramp and rc noise",
        ".option method=trap",
        "vramp ramp 0 pwl(0 0 1n 1.2)",
        "vin in 0 dc 0 ac 1",
        "r1 in out 1k",
        "c1 out 0 1p",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "tran 10p 1n",
        "wrdata ramp.txt v(ramp)",
        "noise v(out) vin dec 20 1k 1t",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
        ".end",
        "",
    ])
    spice.run(deck, tmp_path)

    waves = read_wrdata(tmp_path / "ramp.txt")
    assert edge(waves["time"], waves["v(ramp)"], 0.6)[1] == pytest.approx(1.2e9, rel=1e-6, abs=0)

    freq, psd = read_noise(tmp_path / "noise.txt")
    kelvin = 300.15
    assert psd[0] == pytest.approx(4 * BOLTZMANN * kelvin * 1e3, rel=0.01, abs=0)
    assert integrated_power(freq, psd) == pytest.approx(BOLTZMANN * kelvin / 1e-12, rel=0.02, abs=0)


# BENCH: EDGE CHOICE, BIAS INSTANT AND DIVISION

def bench_module():
    spec = importlib.util.spec_from_file_location("edge_noise_run", ROOT / "benches" / "edge_noise_run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def clock_with_slopes(slopes, period=20e-9, first=5e-9):
    """Rising ramps through 0.6 V at first + k * period, each at its own slope in V/s."""
    corners, levels = [0.0], [0.0]
    for index, slope in enumerate(slopes):
        middle = first + index * period
        corners += [middle - 0.6 / slope, middle + 0.6 / slope, middle + period / 2, middle + period / 2 + 50e-12]
        levels += [0.0, 1.2, 1.2, 0.0]
    time = np.arange(0, first + len(slopes) * period, 1e-12)
    return time, np.interp(time, corners, levels)


@pytest.mark.parametrize("slopes, chosen", [
    ([30e9, 20e9, 25e9, 28e9, 5e9], 1),
    ([30e9, 28e9, 25e9, 20e9, 5e9], 3),
])
def test_slowest_of_the_judged_edges_is_kept(slopes, chosen):
    # the fifth edge is slower still, but lies outside the edges judged
    bench = bench_module()
    time, clock = clock_with_slopes(slopes)
    instant, slope = bench.slowest_edge(time, clock, 0.6, range(1, 4), 50e6)
    assert instant == pytest.approx(5e-9 + chosen * 20e-9, rel=0, abs=1e-13)
    assert slope == pytest.approx(slopes[chosen], rel=1e-3, abs=0)


def test_edges_off_the_period_fail():
    bench = bench_module()
    time, clock = clock_with_slopes([30e9] * 5)
    with pytest.raises(WaveformError):
        bench.slowest_edge(time, clock, 0.6, range(1, 4), 100e6)


def test_bias_is_taken_at_the_crossing_instant():
    bench = bench_module()
    time = np.linspace(0, 10e-9, 1001)
    waves = {"time": time, "v(out)": 0.1e9 * time, "v(xdut.node)": 1.2 - 0.05e9 * time}
    bias = bench.bias_at(waves, ["out", "xdut.node"], 6.25e-9)
    assert bias == pytest.approx({"out": 0.625, "xdut.node": 0.8875}, rel=0, abs=1e-9)
    with pytest.raises(WaveformError):
        bench.bias_at(waves, ["out"], 11e-9)


@pytest.mark.parametrize("edge_rate, ratio", [(50e6, 1), (500e6, 10), (300e6, 6)])
def test_division_after_the_block(edge_rate, ratio):
    assert bench_module().later_division(edge_rate) == ratio


@pytest.mark.parametrize("edge_rate", [25e6, 525e6])
def test_division_that_is_not_whole_fails(edge_rate):
    with pytest.raises(ValueError):
        bench_module().later_division(edge_rate)


def test_blocks_fold_by_the_divider_that_follows_them():
    # at N = 20: refbuf, pfd and divchain edges at the reference, div2 edges at 500 MHz
    blocks = bench_module().BLOCKS
    ratios = {name: bench_module().later_division(block.edge_rate) for name, block in blocks.items()}
    assert ratios == {"refbuf": 1, "pfd": 1, "div2": 10, "divchain": 1}
