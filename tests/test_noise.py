import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402
from coreclock.edge_noise import TimingNoise  # noqa: E402
from model.loop import LoopValues, loop_values  # noqa: E402
from model.params import Params  # noqa: E402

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
        math.sqrt(1e-30 * (25e6 - 10e3)), rel=2e-3, abs=0)


def test_jitter_of_a_flicker_spectrum():
    freq = np.logspace(3, 9, 2001)
    value = noise.jitter(freq, 1e-24 / freq)
    assert value == pytest.approx(math.sqrt(1e-24 * math.log(25e6 / 10e3)), rel=2e-3, abs=0)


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
    assert noise.thermal_current_psd(1e3, 26.85) == pytest.approx(4 * BOLTZMANN * 300 / 1e3, rel=1e-9, abs=0)
    assert noise.thermal_current_psd(1e3, 125.0) == pytest.approx(4 * BOLTZMANN * 398.15 / 1e3, rel=1e-9, abs=0)


PUMP_SWEEP = np.logspace(3, 11, 161)
BAND_GRID = np.logspace(4, math.log10(25e6), 61)


@pytest.mark.parametrize("edge", [0.0, 60e-12])
def test_gated_white_noise_keeps_the_mean_square_of_the_gate(edge):
    # a 400 ps gate at 50 MHz with ramps of t passes 50 MHz (400 ps - t/3) of a white spectrum
    found = noise.gated(PUMP_SWEEP, np.full(PUMP_SWEEP.size, 1e-23), BAND_GRID, 400e-12, edge)
    assert found == pytest.approx(np.full(BAND_GRID.size, 50e6 * (400e-12 - edge / 3) * 1e-23), rel=1e-9, abs=0)


def test_gated_slow_noise_scales_with_the_duty_squared():
    # 2 % duty: the white part passes 0.02 of its level and the slow part 0.0004. The
    # flicker near 50 MHz that folds onto 25 MHz adds 0.33 % there.
    psd = 1e-23 * (1 + 1e6 / PUMP_SWEEP)
    found = noise.gated(PUMP_SWEEP, psd, BAND_GRID, 400e-12, 60e-12)
    expected = 50e6 * (400e-12 - 20e-12) * 1e-23 + 0.02 ** 2 * 1e-23 * 1e6 / BAND_GRID
    assert found == pytest.approx(expected, rel=4e-3, abs=0)


def test_gated_noise_does_not_take_a_dip_above_the_band_as_its_floor():
    # a dip to a tenth between 150 and 170 MHz moves the aliased sum by a few percent at most
    psd = np.where((PUMP_SWEEP > 150e6) & (PUMP_SWEEP < 170e6), 1e-24, 1e-23)
    found = noise.gated(PUMP_SWEEP, psd, BAND_GRID, 400e-12, 60e-12)
    level = 50e6 * (400e-12 - 20e-12) * 1e-23
    assert np.all(found <= level * (1 + 1e-9))
    assert np.all(found >= 0.95 * level)


def test_gate_needs_its_harmonics_and_a_sensible_edge():
    with pytest.raises(noise.NoiseError):
        noise.gated(PUMP_SWEEP[:101], np.full(101, 1e-23), BAND_GRID, 400e-12)
    with pytest.raises(noise.NoiseError):
        noise.gated(PUMP_SWEEP[21:], np.full(140, 1e-23), BAND_GRID, 400e-12)
    with pytest.raises(ValueError):
        noise.gated(PUMP_SWEEP, np.full(161, 1e-23), BAND_GRID, 400e-12, 500e-12)
    with pytest.raises(ValueError):
        noise.gated(PUMP_SWEEP, np.full(161, 1e-23), BAND_GRID, 0.0)


# RING SENSITIVITY

def test_constant_sensitivity_passes_white_and_flicker_alike():
    phases = (np.arange(20) + 0.5) / 20
    ring = noise.ring_noise(np.full(20, 2e2), np.full(20, 1e-24), np.full(20, 1e-18), phases)
    assert ring.white == pytest.approx(3 * 4e4 * 1e-24, rel=1e-9, abs=0)
    assert ring.flicker == pytest.approx(3 * 4e4 * 1e-18, rel=1e-9, abs=0)


def test_sinusoidal_sensitivity_passes_half_the_white_and_no_flicker():
    phases = (np.arange(40) + 0.5) / 40
    sensitivity = 2e2 * np.sin(2 * np.pi * phases)
    ring = noise.ring_noise(sensitivity, np.full(40, 1e-24), np.full(40, 1e-18), phases)
    assert ring.white == pytest.approx(3 * 4e4 * 1e-24 / 2, rel=1e-9, abs=0)
    assert ring.flicker == pytest.approx(0.0, abs=1e-12 * 3 * 4e4 * 1e-18)


def test_flicker_of_devices_with_opposite_sensitivity_adds_in_power():
    # the pull-up is noisy in the first half cycle, where h = +100 fs/fC, and the pull-down
    # in the second, where h = -100 fs/fC: each gives (0.5 x 1e2 x 1e-9)^2 and three nodes add
    phases = (np.arange(20) + 0.5) / 20
    first = phases < 0.5
    sensitivity = np.where(first, 1e2, -1e2)
    devices = np.array([np.where(first, 1e-18, 0.0), np.where(first, 0.0, 1e-18)])
    ring = noise.ring_noise(sensitivity, np.full(20, 1e-24), devices, phases)
    assert ring.flicker == pytest.approx(3 * 2 * (0.5 * 1e2 * 1e-9) ** 2, rel=1e-9, abs=0)
    assert ring.white == pytest.approx(3 * 1e4 * 1e-24, rel=1e-9, abs=0)
    # taken as one source the two cancel
    together = noise.ring_noise(sensitivity, np.full(20, 1e-24), devices.sum(axis=0), phases)
    assert together.flicker == pytest.approx(0.0, abs=1e-9 * ring.flicker)


def test_ring_density_of_white_noise():
    ring = noise.RingNoise(white=1e-17, flicker=0.0)
    assert ring.density(1e6) == pytest.approx(1e-17 / (2 * math.pi * 1e6) ** 2, rel=1e-12, abs=0)
    ring = noise.RingNoise(white=0.0, flicker=1e-14)
    assert ring.density(1e5) == pytest.approx(1e-14 / 1e5 / (2 * math.pi * 1e5) ** 2, rel=1e-12, abs=0)


def test_negative_noise_at_a_bias_point_fails():
    phases = np.array([0.25, 0.75])
    with pytest.raises(noise.NoiseError):
        noise.ring_noise([1.0, 1.0], [1e-24, -1e-24], [0.0, 0.0], phases)
    with pytest.raises(noise.NoiseError):
        noise.ring_noise([1.0, 1.0], [1e-24, 1e-24], [[0.0, 0.0], [0.0, -1e-20]], phases)
    with pytest.raises(noise.NoiseError):
        noise.ring_noise([1.0, 1.0], [1e-24, 1e-24], [[0.0, 0.0, 0.0]], phases)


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
    assert white == pytest.approx(2e-24 + 3e-26, rel=1e-6, abs=0)
    assert flicker == pytest.approx(3e-17, rel=0.01, abs=0)
    # a floor that the low decade's f times psd would hold as 40 % of the flicker
    white, flicker = noise.white_and_flicker(freq, 3e-21 + 3e-17 / freq, 1e9)
    assert white == pytest.approx(3e-21 + 3e-26, rel=1e-6, abs=0)
    assert flicker == pytest.approx(3e-17, rel=0.01, abs=0)
    with pytest.raises(noise.NoiseError):
        noise.white_and_flicker(freq[10:], psd[10:], 1e9)
    with pytest.raises(noise.NoiseError):
        noise.white_and_flicker(freq, -psd, 1e9)


def test_silent_device_gives_no_noise():
    freq = np.logspace(3, 10, 71)
    assert noise.white_and_flicker(freq, np.zeros(71), 1e9) == (0.0, 0.0)
    white, flicker = noise.white_and_flicker(freq, np.where(freq < 1e6, 3e-17 / freq, 0.0), 1e9)
    assert white == 0.0
    assert flicker == pytest.approx(3e-17, rel=1e-9, abs=0)


# OPERATING POINTS

ROWS = [
    {"n": 20, "band": 6, "icode": 66, "rail": 0.815, "vctrl": 0.810, "kvco": 3.00e9},
    {"n": 20, "band": 5, "icode": 60, "rail": 0.870, "vctrl": 0.865, "kvco": 3.10e9},
    {"n": 16, "band": 5, "icode": 63, "rail": 0.812, "vctrl": 0.807, "kvco": 2.60e9},
    {"n": 16, "band": 5, "icode": 63, "rail": 0.812, "vctrl": 0.807, "kvco": 2.60e9},
]


@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]])
def test_rows_at_n_20_keep_their_band_and_others_meet_every_band(rows):
    assert noise.lock_sites(rows) == {6: (0.815, 0.810), 5: (0.870, 0.865)}
    found = sorted((row["n"], row["band"], row["icode"], band) for row, band in noise.pairs(rows))
    assert found == [(16, 5, 63, 5), (16, 5, 63, 6), (20, 5, 60, 5), (20, 6, 66, 6)]


def test_lock_points_need_n_20():
    with pytest.raises(noise.NoiseError):
        noise.lock_sites(ROWS[2:])


def typical_row(params, n, band, icode):
    rail = params.lock_rail(band, n * 50e6)
    return {"n": n, "band": band, "icode": icode, "rail": rail, "vctrl": rail - params.reg_offset_v,
            "kvco": params.ring_slope(band, rail)}


def test_loop_point_carries_the_relative_gain_to_the_output_frequency():
    # a lock at 600 MHz keeps its code and its gain per hertz of output, at 1.0 GHz
    params = Params.typical()
    row = typical_row(params, 12, 2, 51)
    values = noise.loop_point(params, row)
    assert values.divide_n == 20
    assert values.kvco_hz_per_v == pytest.approx(row["kvco"] * 20 / 12, rel=1e-12, abs=0)
    assert values.icp_a == pytest.approx(loop_values(params, 12, 2, 51).icp_a, rel=1e-12, abs=0)
    own = noise.loop_point(params, typical_row(params, 20, 5, 53))
    assert own.kvco_hz_per_v == pytest.approx(loop_values(params, 20, 5, 53).kvco_hz_per_v, rel=1e-12, abs=0)


def edge_set(white, flicker=0.0):
    own = TimingNoise(white, flicker)
    return {"own": own, "folded": own.folded(1), "slope": 1e10}


def test_source_spectra_count_both_pfd_outputs_and_both_lvlshift_paths():
    grid = np.array([1e5, 1e6])
    loop = {"reference": np.full(2, 0.5 + 0j), "oscillator": np.full(2, 0.25j),
            "pump": np.full(2, 1e-3 + 0j), "resistor": np.full(2, 2e-4 + 0j), "rail": np.full(2, 3e-9 + 0j)}
    edges = {name: edge_set(level) for name, level in
             [("refbuf", 1e-33), ("pfd", 2e-33), ("pfd_dn", 3e-33), ("div2", 4e-33), ("divchain", 5e-33),
              ("lvlshift", 6e-33), ("outbuf", 7e-33)]}
    edges["div2"]["folded"] = edges["div2"]["own"].folded(10)
    ring = noise.RingNoise(white=1e-16, flicker=0.0)
    spectra = noise.source_spectra(loop, grid, edges, np.full(2, 1e-25), 1e-26, np.full(2, 1e-16), ring)
    assert list(spectra) == noise.SOURCES
    expected = {
        "refbuf": 0.25 * 1e-33, "pfd": 0.25 * 5e-33, "div2": 0.25 * 40e-33, "divchain": 0.25 * 5e-33,
        "pump": 1e-6 * 1e-25, "resistor": 4e-8 * 1e-26, "regulator": 9e-18 * 1e-16,
        "lvlshift": 0.0625 * 6e-33 + 0.25 * 20 * 6e-33, "outbuf": 7e-33}
    for name, value in expected.items():
        assert spectra[name] == pytest.approx(np.full(2, value), rel=1e-12, abs=0), name
    assert spectra["ring"] == pytest.approx(0.0625 * 1e-16 / (2 * np.pi * grid) ** 2, rel=1e-12, abs=0)


def sources_at(levels):
    """Measured sources of each band, white enough that the ring sets the order."""
    shared = {name: edge_set(1e-34) for name in ("refbuf", "pfd", "pfd_dn", "div2", "divchain", "outbuf")}
    grid = np.unique(np.concatenate([noise.GRID, noise.PLOT_GRID]))
    measured = {band: {"lvlshift": edge_set(1e-34), "gated": {60: np.full(grid.size, 1e-26), 66: np.full(grid.size, 1e-26)},
                       "supply": np.full(grid.size, 1e-17), "ring_noise": noise.RingNoise(white=level, flicker=0.0)}
                for band, level in levels.items()}
    return grid, shared, measured


@pytest.mark.parametrize("levels", [{5: 1e-14, 6: 4e-14}, {5: 4e-14, 6: 1e-14}])
@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_is_kept_in_both_orders(levels, order):
    params = Params.typical()
    rows = [typical_row(params, 20, 5, 60), typical_row(params, 20, 6, 66)][::order]
    grid, shared, measured = sources_at(levels)
    results = noise.evaluate(params, noise.pairs(rows), grid, shared, measured, 1e-26)
    worst = max(results, key=lambda result: result[0])
    assert worst[2] == max(levels, key=levels.get)
    assert worst[0] == max(result[0] for result in results)
    assert len(results) == 2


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
    assert noise.on_grid(freq, 1 / freq, np.array([1e5])) == pytest.approx([1e-5], rel=1e-9, abs=0)


LISTING = """
Current Plot :  Noise Spectral Density Curves
    frequency: frequency, real, 2 long [default scale]
    inoise_spectrum: voltage-density, real, 2 long
    onoise_n.xring.x3.nsg13_lv_pmos: voltage-density, real, 2 long
    onoise_n.xring.x3.nsg13_lv_pmos_flicker: voltage-density, real, 2 long
    onoise_n.xring.x3.nsg13_lv_pmos_idid: voltage-density, real, 2 long
    onoise_n.xring.x6.nsg13_lv_nmos: voltage-density, real, 2 long
    onoise_n.xring.x6.nsg13_lv_nmos_flicker: voltage-density, real, 2 long
    onoise_r.xring.rfloat0: voltage-density, real, 2 long
    onoise_r.xring.rfloat0_thermal: voltage-density, real, 2 long
    onoise_spectrum     : voltage-density, real, 2 long
"""

DEVICES = ["onoise_n.xring.x3.nsg13_lv_pmos", "onoise_n.xring.x6.nsg13_lv_nmos", "onoise_r.xring.rfloat0"]


def test_device_totals_are_told_from_their_generators():
    assert noise.device_vectors(LISTING) == DEVICES
    with pytest.raises(noise.NoiseError):
        noise.device_vectors("onoise_spectrum: voltage-density, real, 2 long\n")


def test_device_spectra_must_add_up_to_the_total(tmp_path):
    rows = [(1e3, 3e-12, 4e-12, 0.0), (1e4, 1.2e-12, 0.5e-12, 1e-13)]
    text = "frequency onoise_spectrum " + " ".join(DEVICES) + "\n"

    def write(total_scale):
        lines = [f"{f:e} {total_scale * math.sqrt(a * a + b * b + c * c):e} {a:e} {b:e} {c:e}" for f, a, b, c in rows]
        path = tmp_path / f"point_{total_scale}.dat"
        path.write_text(text + "\n".join(lines) + "\n")
        return path

    freq, spectra = noise.device_spectra(write(1.0), DEVICES)
    assert freq == pytest.approx([1e3, 1e4], rel=1e-12, abs=0)
    assert spectra[0] == pytest.approx([9e-24, 1.44e-24], rel=1e-6, abs=0)
    assert spectra[2] == pytest.approx([0.0, 1e-26], rel=1e-6, abs=0)
    with pytest.raises(noise.NoiseError):
        noise.device_spectra(write(1.1), DEVICES)
    with pytest.raises(noise.NoiseError):
        noise.device_spectra(write(1.0), DEVICES + ["onoise_n.xring.x9.nsg13_lv_nmos"])


def test_both_pfd_outputs_are_measured():
    blocks = noise.edge_blocks(1.2, 0.85)
    assert (blocks["pfd"].cell, blocks["pfd"].output) == ("pfd", "up")
    assert (blocks["pfd_dn"].cell, blocks["pfd_dn"].output) == ("pfd", "dn")
    assert blocks["pfd_dn"].instance == blocks["pfd"].instance
