import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from model.loop import LoopValues  # noqa: E402

CASES = Path(__file__).parent / "cases"
BOLTZMANN = 1.380649e-23


def simple_loop(icp=20e-6, c2=5.8e-12, delay=0.0):
    return LoopValues(icp_a=icp, kvco_hz_per_v=3e9, divide_n=20, r_ohm=4.5e3, c1_f=180e-12, c2_f=c2,
                      reg_bandwidth_hz=None, delay_s=delay)


# LOOP TRANSFERS

def test_white_pump_noise_in_band_gives_period_over_icp():
    # Deep in band the loop cancels the pump's charge, so output timing is i T / Icp
    values = simple_loop(icp=20e-6)
    response = noise.transfers(values, [1e3])
    assert abs(response["pump"][0]) == pytest.approx(20e-9 / 20e-6, rel=0.005)
    assert abs(response["reference"][0]) == pytest.approx(1.0, rel=1e-3)
    assert abs(response["oscillator"][0]) < 1e-3


def test_resistor_noise_out_of_band_follows_the_ring_gain():
    # A slow loop with a small C2: at 1 MHz C1 is a short and C2 is open, so the noise
    # voltage i R sits on vctrl and the ring integrates it, tau = Kvco T v / (N 2 pi f)
    values = simple_loop(icp=0.05e-6, c2=0.18e-12)
    response = noise.transfers(values, [1e6])
    expected = 3e9 * 20e-9 * 4.5e3 / (20 * 2 * math.pi * 1e6)
    assert abs(response["resistor"][0]) == pytest.approx(expected, rel=0.02)
    assert abs(response["oscillator"][0]) == pytest.approx(1.0, rel=0.02)


def test_rail_noise_out_of_band_is_integrated_by_the_ring():
    values = simple_loop(icp=0.05e-6)
    response = noise.transfers(values, [2e6])
    expected = 3e9 * 20e-9 / (20 * 2 * math.pi * 2e6)
    assert abs(response["rail"][0]) == pytest.approx(expected, rel=0.01)


def test_reference_and_oscillator_responses_add_to_one():
    values = simple_loop(delay=300e-12)
    response = noise.transfers(values, np.logspace(4, 7.4, 30))
    assert np.allclose(response["reference"] + response["oscillator"], 1.0, atol=1e-9)


# INTEGRAL AND UNITS

def test_jitter_of_a_flat_spectrum():
    freq = np.logspace(3, 9, 2001)
    assert noise.jitter(freq, np.full(freq.size, 1e-30)) == pytest.approx(
        math.sqrt(1e-30 * (25e6 - 10e3)), rel=2e-3)


def test_jitter_of_a_flicker_spectrum():
    freq = np.logspace(3, 9, 2001)
    value = noise.jitter(freq, 1e-24 / freq)
    assert value == pytest.approx(math.sqrt(1e-24 * math.log(25e6 / 10e3)), rel=2e-3)


def test_jitter_needs_the_whole_band():
    freq = np.logspace(5, 9, 100)
    with pytest.raises(noise.NoiseError):
        noise.jitter(freq, np.full(freq.size, 1e-30))
    freq = np.logspace(3, 9, 100)
    with pytest.raises(noise.NoiseError):
        noise.jitter(freq, np.full(freq.size - 1, 1e-30))
    with pytest.raises(noise.NoiseError):
        noise.jitter(freq, np.full(freq.size, -1e-30))


def test_single_sideband_level():
    # (2 pi 1 GHz)^2 S / 2 = 1e-10 is -100 dBc/Hz
    timing = 2e-10 / (2 * math.pi * 1e9) ** 2
    assert noise.ssb_dbc(timing) == pytest.approx(-100.0, abs=1e-9)


def test_thermal_current_of_a_resistor():
    assert noise.thermal_current_psd(1e3, 26.85) == pytest.approx(4 * BOLTZMANN * 300 / 1e3, rel=1e-9)


def test_pump_noise_is_gated_by_the_reset_pulse():
    # a floor of 1e-24 scales with the 2 % duty cycle, the slow part above it with its square
    psd = np.array([4e-24, 1e-24, 1e-24])
    assert noise.gated(psd, 400e-12) == pytest.approx([0.02e-24 + 0.0004 * 3e-24, 0.02e-24, 0.02e-24],
                                                      rel=1e-12)
    with pytest.raises(ValueError):
        noise.gated(psd, 0.0)


# RING SENSITIVITY

def test_constant_sensitivity_passes_white_and_flicker_alike():
    phases = (np.arange(20) + 0.5) / 20
    ring = noise.ring_noise(np.full(20, 2e2), np.full(20, 1e-24), np.full(20, 1e-18), phases)
    assert ring.white == pytest.approx(3 * 4e4 * 1e-24, rel=1e-9)
    assert ring.flicker == pytest.approx(3 * 4e4 * 1e-18, rel=1e-9)


def test_sinusoidal_sensitivity_passes_half_the_white_and_no_flicker():
    phases = (np.arange(40) + 0.5) / 40
    sensitivity = 2e2 * np.sin(2 * np.pi * phases)
    ring = noise.ring_noise(sensitivity, np.full(40, 1e-24), np.full(40, 1e-18), phases)
    assert ring.white == pytest.approx(3 * 4e4 * 1e-24 / 2, rel=1e-9)
    assert ring.flicker == pytest.approx(0.0, abs=1e-12 * 3 * 4e4 * 1e-18)


def test_ring_density_of_white_noise():
    ring = noise.RingNoise(white=1e-17, flicker=0.0)
    assert ring.density(1e6) == pytest.approx(1e-17 / (2 * math.pi * 1e6) ** 2, rel=1e-12)


def test_negative_noise_at_a_bias_point_fails():
    phases = np.array([0.25, 0.75])
    with pytest.raises(noise.NoiseError):
        noise.ring_noise([1.0, 1.0], [1e-24, -1e-24], [0.0, 0.0], phases)


def synthetic_edges(shifts, period=1e-9, cycles=2, settle=6, bump=150e-15):
    count = settle + cycles * (len(shifts) + 1)
    quiet = np.arange(count) * period + 0.3e-12 * np.arange(count) ** 1.5   # drifting period
    kicks = [quiet[settle + k * cycles] + (k + 0.5) / len(shifts) * period for k in range(len(shifts))]
    kicked = quiet.copy()
    for kick, shift in zip(kicks, shifts):
        after = quiet > kick
        kicked[after] += shift
        first = np.flatnonzero(after)[0]
        kicked[first] += bump                                                 # amplitude still settling
    return quiet, kicked, kicks


def test_kick_shifts_recovered_in_both_signs():
    shifts = np.array([-300e-15, -120e-15, 80e-15, 210e-15, 190e-15, -40e-15])
    quiet, kicked, kicks = synthetic_edges(shifts)
    found, spread = noise.kick_shifts(quiet, kicked, kicks)
    assert found == pytest.approx(shifts, abs=1e-18)
    assert spread == pytest.approx(0.0, abs=1e-18)


def test_kick_shifts_refuse_a_lost_edge_or_unordered_kicks():
    quiet, kicked, kicks = synthetic_edges(np.array([100e-15, -100e-15]))
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(quiet, kicked[:-1], kicks)
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(quiet, kicked, kicks[::-1])


def test_kick_shifts_refuse_edges_that_keep_moving():
    quiet, kicked, kicks = synthetic_edges(np.array([100e-15, -100e-15]), cycles=4)
    kicked = kicked + 200e-15 * np.sin(np.arange(kicked.size))
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(quiet, kicked, kicks)


def test_kick_phases():
    edges = np.arange(10) * 1e-9
    phases = noise.kick_phases(edges, [2.25e-9, 5.9e-9], 1e-9)
    assert phases == pytest.approx([0.25, 0.9], abs=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.kick_phases(edges, [-1e-9], 1e-9)


def test_white_and_flicker_of_a_device_spectrum():
    freq = np.logspace(3, 10, 71)
    psd = 2e-24 + 3e-17 / freq
    white, flicker = noise.white_and_flicker(freq, psd, 1e9)
    assert white == pytest.approx(2e-24 + 3e-26, rel=1e-6)
    assert flicker == pytest.approx(3e-17, rel=0.01)
    with pytest.raises(noise.NoiseError):
        noise.white_and_flicker(freq[10:], psd[10:], 1e9)


# OPERATING POINT

ROWS = [
    {"n": 20, "band": 6, "icode": 66, "rail": 0.815, "kvco": 3.00e9},
    {"n": 20, "band": 6, "icode": 67, "rail": 0.815, "kvco": 3.10e9},
    {"n": 16, "band": 5, "icode": 63, "rail": 0.812, "kvco": 2.60e9},
]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_operating_point_takes_the_largest_gains(rows):
    chosen, relative = noise.operating_point(None, rows)
    assert chosen["icode"] == 67
    assert relative == pytest.approx(2.60e9 / 800e6, rel=1e-12)


def test_operating_point_needs_n_20():
    with pytest.raises(noise.NoiseError):
        noise.operating_point(None, [ROWS[2]])


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_edge_in_both_orders(order):
    # ramps through 0.6 V at the middle of each nanosecond, at 20 or 10 V/ns
    time = np.linspace(0, 3e-9, 30001)
    offset = time % 1e-9 - 0.5e-9
    slopes = np.array([2e10, 1e10, 2e10]) if order == 1 else np.array([1e10, 2e10, 2e10])
    slope_now = slopes[np.minimum((time // 1e-9).astype(int), 2)]
    voltage = np.clip(0.6 + slope_now * offset, 0, 1.2)
    instant, slope = noise.slowest_edge(time, voltage, 0.6, range(0, 2), 1e9)
    assert slope == pytest.approx(1e10, rel=1e-3)
    assert instant == pytest.approx((1.5 if order == 1 else 0.5) * 1e-9, abs=1e-13)


def test_slowest_edge_refuses_a_missed_edge():
    time = np.linspace(0, 4e-9, 4001)
    voltage = np.where((time % 2e-9) < 1e-9, 0.0, 1.2)
    with pytest.raises(noise.NoiseError):
        noise.slowest_edge(time, voltage, 0.6, range(0, 2), 1e9)


# NETLISTS AND FILES

NETLIST = """
.subckt inner a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
cw_y y vss 1f $ 5 um
.ends
.subckt outer in out vdd vss
x1 in mid vdd vss inner
x2 mid out vdd vss inner
.ends
"""


def test_inner_nodes_are_flattened_as_ngspice_names_them():
    cells = noise.library(NETLIST)
    assert noise.inner_nodes(cells, "outer", "xdut") == ["xdut.mid"]


def test_garbled_netlist_fails():
    with pytest.raises(noise.NoiseError):
        noise.inner_nodes(noise.library(NETLIST.replace("sg13_lv_nmos", "nokit_nmos")), "outer", "xdut")
    with pytest.raises(noise.NoiseError):
        noise.inner_nodes(noise.library(NETLIST.replace("cw_y", "bw_y")), "outer", "xdut")
    with pytest.raises(noise.NoiseError):
        noise.inner_nodes(noise.library(NETLIST), "ring", "xring")


def test_missing_or_garbled_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "none.dat")
    garbled = tmp_path / "noise.dat"
    garbled.write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 oops\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(garbled)


def test_resonant_frozen_spectrum_fails():
    freq = np.logspace(3, 11, 161)
    flat = 1e-12 * (1 + 1e5 / freq) / (1 + (freq / 2e9) ** 2)
    noise.check_resonance("flat", freq, flat)
    peaked = flat * (1 + 1e3 / (1 + ((freq - 5.6e8) / 2e7) ** 2))
    with pytest.raises(noise.NoiseError):
        noise.check_resonance("peaked", freq, peaked)


def test_spectrum_must_cover_the_grid():
    freq = np.logspace(3, 8, 51)
    with pytest.raises(noise.NoiseError):
        noise.on_grid(freq, np.ones(51), np.logspace(2, 7, 10))
    assert noise.on_grid(freq, 1 / freq, np.array([1e5])) == pytest.approx([1e-5], rel=1e-9)
