import numpy as np
import pytest

from model import measure
from model.loop import loop_values
from model.measure import MeasureError
from model.params import Params


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def square(time, period, delay=0.0, high=1.2):
    return np.where(((time - delay) % period) < period / 2, high, 0.0)


# DECKS
def test_named_ports_are_put_in_order():
    ports = measure.subckt_ports(".subckt ring rail band0\n+ p0 vdd vss\n.ends\n")
    assert ports == {"ring": ["rail", "band0", "p0", "vdd", "vss"]}
    deck = measure.expand("title\nx1 ring vss=0 p0=a rail=r band0=@B@ vdd=vdd $ note\n", ports, {"B": "b0"})
    assert "x1 r b0 a vdd 0 ring" in deck


def test_missing_port_or_field_fails():
    ports = {"ring": ["rail", "vdd", "vss"]}
    with pytest.raises(MeasureError):
        measure.expand("x1 ring rail=r vdd=vdd\n", ports, {})
    with pytest.raises(MeasureError):
        measure.expand("x1 ring rail=r vdd=vdd vss=0 extra=1\n", ports, {})
    with pytest.raises(MeasureError):
        measure.expand("v1 a 0 @LEVEL@\n", ports, {})


# RING
def test_ring_plan_follows_the_corner():
    step, levels = measure.ring_plan(7)
    fast_step, fast_levels = measure.ring_plan(7, speed=1.4)
    assert fast_step == pytest.approx(step / 1.4, rel=1e-9, abs=0)
    guess = measure.ring_guess(7, measure.RAIL_GRID[-1])
    assert 1 / (step * guess) == pytest.approx(measure.STEPS_PER_CYCLE * measure.STEP_MARGIN)
    for rail, start, settled, end in levels:
        assert (end - settled) * measure.ring_guess(7, rail) * measure.SLOWEST == pytest.approx(4)
    assert [level[0] for level in levels] == measure.RAIL_GRID
    assert fast_levels[-1][3] < levels[-1][3]


def test_ring_speed_from_header():
    lib = ".lib /pdk/models/cornerMOSlv.lib mos_{}\n.lib /pdk/models/cornerMOShv.lib mos_tt\n"
    assert measure.ring_speed(lib.format("ss")) == 0.8
    assert measure.ring_speed(lib.format("ff")) == 1.4
    assert measure.ring_speed(lib.format("tt")) == 1.0
    with pytest.raises(MeasureError):
        measure.ring_speed(".lib /pdk/models/cornerMOShv.lib mos_ff\n")


def test_ring_levels_known_frequencies(tmp_path):
    levels = [(0.70, 0.0, 3e-9, 20e-9), (0.74, 20e-9, 21e-9, 40e-9)]
    time = np.arange(0, 40e-9, 2e-12)
    first = time < 20e-9
    clk = np.where(first, square(time, 1 / 500e6), square(time, 1 / 800e6, delay=20e-9))
    half_edges = np.zeros_like(time)
    half = np.where(first, square(time, 2 / 500e6, delay=50e-12), square(time, 2 / 800e6, delay=20e-9 + 50e-12))
    rail = np.where(first, 0.70, 0.74)
    current = np.where(first, 1e-3, 2e-3) + half_edges
    path = write_table(tmp_path / "ring.dat", {"time": time, "clk_v": clk, "rail_v": rail,
                                               "ring_a": current, "half_v": half})
    points = measure.ring_levels(path, levels, 1.2, 5e-12, 3)
    assert points[0][1] == pytest.approx(500e6, rel=1e-3)
    assert points[1][1] == pytest.approx(800e6, rel=1e-3)
    assert points[1][2] == pytest.approx(2e-3, rel=1e-3)
    assert points[0][3] == pytest.approx(50e-12, abs=3e-12)


def test_ring_too_few_edges_or_steps_fails(tmp_path):
    time = np.arange(0, 20e-9, 2e-12)
    path = write_table(tmp_path / "ring.dat", {"time": time, "clk_v": square(time, 1 / 100e6),
                                               "rail_v": time * 0 + 0.7, "ring_a": time * 0 + 1e-3,
                                               "half_v": square(time, 2 / 100e6)})
    with pytest.raises(MeasureError):
        measure.ring_levels(path, [(0.7, 0.0, 3e-9, 20e-9)], 1.2, 5e-12, 0)
    fast = write_table(tmp_path / "fast.dat", {"time": time, "clk_v": square(time, 1 / 2e9),
                                               "rail_v": time * 0 + 0.7, "ring_a": time * 0 + 1e-3,
                                               "half_v": square(time, 1e-9)})
    with pytest.raises(MeasureError):
        measure.ring_levels(fast, [(0.7, 0.0, 3e-9, 20e-9)], 1.2, 20e-12, 0)
    with pytest.raises(MeasureError):
        measure.ring_levels(tmp_path / "none.dat", [(0.7, 0.0, 3e-9, 20e-9)], 1.2, 5e-12, 0)


def test_whole_cycle_mean_counts_the_ends():
    time = np.arange(0, 10.001e-9, 1e-9)
    assert measure.whole_cycle_mean(time, 0.9 + 0 * time, 0.5e-9, 3.5e-9) == pytest.approx(0.9, rel=1e-12)
    ramp = time * 1e8
    assert measure.whole_cycle_mean(time, ramp, 0.5e-9, 3.5e-9) == pytest.approx(0.2, rel=1e-12)
    assert measure.whole_cycle_mean(time, ramp, 3.5e-9, 9.5e-9) == pytest.approx(0.65, rel=1e-12)


def test_grid_interpolation_and_reach():
    points = [(0.698, 1.0e9, 1e-3), (0.738, 1.2e9, 2e-3)]
    assert measure.onto_grid(points, [0.70, 0.73], 1) == pytest.approx([1.01e9, 1.16e9])
    with pytest.raises(MeasureError):
        measure.onto_grid(points, [0.752], 1)


# FILTER AND REGULATOR
def test_filter_fit_recovers_r_c1_c2():
    frequency = np.logspace(3, 8, 101)
    impedance = measure.filter_impedance(frequency, 4.5e3, 180e-12, 5.8e-12)
    r, c1, c2 = measure.fit_filter(frequency, impedance)
    assert (r, c1, c2) == pytest.approx((4.5e3, 180e-12, 5.8e-12), rel=1e-3, abs=0)


def test_filter_fit_refuses_another_network():
    frequency = np.logspace(3, 8, 101)
    with pytest.raises(MeasureError):
        measure.fit_filter(frequency, 1 / (2j * np.pi * frequency * 100e-12) + 1e3 * np.sqrt(frequency / 1e3))


def test_regulator_single_pole():
    frequency = np.logspace(5, 9, 161)
    response = 0.98 / (1 + 1j * frequency / 40e6)
    bandwidth, numerator, denominator = measure.fit_regulator(frequency, response)
    assert bandwidth == pytest.approx(40e6, rel=2e-3)
    assert len(denominator) == 2
    assert numerator[-1] / denominator[-1] == pytest.approx(1.0, rel=1e-3)
    assert denominator[0] / denominator[1] == pytest.approx(1.0, rel=1e-2)


def test_regulator_with_a_doublet_needs_more_order():
    frequency = np.logspace(5, 9, 161)
    s = 1j * frequency
    response = (1 + s / 12e6) / (1 + s / 10e6) / (1 + s / 45e6) / (1 + s / 200e6)
    bandwidth, numerator, denominator = measure.fit_regulator(frequency, response)
    assert len(denominator) >= 3
    scaled = 1j * frequency / bandwidth
    fitted = np.polyval(numerator, scaled) / np.polyval(denominator, scaled)
    keep = frequency < 4 * bandwidth
    assert np.max(np.abs(fitted[keep] / response[keep] - 1)) < 0.03


def test_regulator_that_never_falls_fails():
    frequency = np.logspace(5, 9, 161)
    with pytest.raises(MeasureError):
        measure.fit_regulator(frequency, np.ones(frequency.size, dtype=complex))


def test_ring_load_line():
    points = [(0.70, 0.0, 1.0e-3), (0.74, 0.0, 1.4e-3), (0.78, 0.0, 1.8e-3)]
    source, resistor, current = measure.regulator_load(points, 0.76)
    assert resistor == pytest.approx(100.0)
    assert current == pytest.approx(1.6e-3)
    assert source == pytest.approx(0.76 - 0.16)


# DETECTOR AND DIVIDERS
def detector_table(tmp_path, reset, widths, threshold):
    time = np.arange(0, len(widths) * 20e-9 + 2e-9, 5e-12)
    starts = [2e-9 + 20e-9 * i for i in range(len(widths))]
    ref = sum(np.where((time >= s) & (time < s + 10e-9), 1.2, 0.0) for s in starts)
    up = sum(np.where((time >= s) & (time < s + w + reset), 1.2, 0.0) for s, w in zip(starts, widths))
    dn = sum(np.where((time >= s + w) & (time < s + w + reset), 1.2, 0.0) for s, w in zip(starts, widths))
    wide = sum(np.where((time >= s + 10e-9) & (time < s + 30e-9), 1.2, 0.0)
               for s, w in zip(starts, widths) if w + reset > threshold)
    wide = np.minimum(wide, 1.2)
    return write_table(tmp_path / "pfd.dat", {"time": time, "up_v": up, "dn_v": dn, "ref_v": ref,
                                              "wide_v": wide})


def test_detector_reset_and_threshold(tmp_path):
    offsets = [0, 0] + [0.3e-9 + 0.15e-9 * i for i in range(12)]
    path = detector_table(tmp_path, 250e-12, offsets, 1.0e-9)
    found = measure.read_detector(path, 1.2, offsets, True)
    assert found["reset"] == pytest.approx(250e-12, abs=6e-12)
    assert found["lockdet"] == pytest.approx(1.0e-9, abs=0.08e-9)


def test_detector_flagging_every_pulse_fails(tmp_path):
    offsets = [0, 0] + [0.3e-9 + 0.15e-9 * i for i in range(12)]
    path = detector_table(tmp_path, 250e-12, offsets, 0.1e-9)
    with pytest.raises(MeasureError):
        measure.read_detector(path, 1.2, offsets, True)


def test_divider_delays(tmp_path):
    period = 1e-9
    time = np.arange(0, 46e-9, 2e-12)
    clk = square(time, period)
    half = square(time, 2 * period, delay=60e-12)
    fb = square(time, 20 * period, delay=60e-12 + 230e-12)
    path = write_table(tmp_path / "div.dat", {"time": time, "clk_v": clk, "half_v": half, "fb_v": fb})
    div2, chain = measure.read_dividers(path, 1.2, 10, period)
    assert div2 == pytest.approx(60e-12, abs=3e-12)
    assert chain == pytest.approx(230e-12, abs=3e-12)
    wrong = write_table(tmp_path / "wrong.dat", {"time": time, "clk_v": clk, "half_v": half,
                                                 "fb_v": square(time, 16 * period, delay=300e-12)})
    with pytest.raises(MeasureError):
        measure.read_dividers(wrong, 1.2, 10, period)


# PUMP
def pump_files(tmp_path, up_scale=1.0):
    codes = np.arange(128)
    for side, scale in (("up", up_scale), ("dn", 1.0)):
        write_table(tmp_path / f"pump_{side}.dat", {"code": codes, "pump_a": 0.25e-6 * codes * scale})
        for code in measure.FLATNESS_CODES:
            vout = np.array(measure.FLATNESS_VOUT)
            droop = 1 - 0.5 * np.maximum(vout - 0.86, 0)
            write_table(tmp_path / f"flat_{side}_{code}.dat", {"vout": vout, "pump_a": 0.25e-6 * code * scale * droop})
    return "preset 0 = 0.75\nvbg 0 = 0.36\npreset 1 = 0.82\nvbg 1 = 0.36\npreset 2 = 0.89\nvbg 2 = 0.36\n"


def test_pump_tables_and_figures(tmp_path):
    log = pump_files(tmp_path, up_scale=1.02)
    pump, presets, vbg = measure.read_dc(log, tmp_path)
    assert presets == [0.75, 0.82, 0.89]
    up = measure.pump_table(pump, "up")
    assert up[76] == pytest.approx(0.25e-6 * 76 * 1.02)
    figures = measure.pump_figures(pump)
    assert figures["icp_lsb_ua"] == pytest.approx(0.2525, rel=1e-3)
    assert figures["icp_mismatch_pct"] == pytest.approx(2 / 1.01, rel=1e-2)
    assert measure.pump_droop_pct(pump, 0.90) == pytest.approx(2.0, rel=1e-2)


def test_pump_missing_code_or_preset_fails(tmp_path):
    log = pump_files(tmp_path)
    with pytest.raises(MeasureError):
        measure.read_dc(log.replace("preset 2 = 0.89\n", ""), tmp_path)
    codes = np.arange(100)
    write_table(tmp_path / "pump_dn.dat", {"code": codes, "pump_a": 0.25e-6 * codes})
    with pytest.raises(MeasureError):
        measure.read_dc(log, tmp_path)


# START-UP
def startup_table(tmp_path, bias_ns, start_ns, move_ns):
    """vbg rising linearly to 0.6 V in bias_ns, and C1 ramping to each preset in the given times."""
    segments = measure.startup_plan()
    levels = [0.82, 0.75, 0.82, 0.89, 0.82]
    time = np.arange(0.0, segments[-1][2] + 0.5e-9, 1e-9)
    time[-1] = segments[-1][2]
    vbg = 0.6 * np.clip((time - measure.START_AT) / (bias_ns * 1e-9), 0.0, 1.0)
    c1 = np.zeros_like(time)
    here = 0.0
    for (preset, start, end), level, length in zip(segments, levels, [start_ns] + move_ns):
        inside = (time >= start) & (time <= end)
        share = np.clip((time[inside] - start) / (length * 1e-9), 0.0, 1.0)
        c1[inside] = here + share * (level - here)
        here = level
    return write_table(tmp_path / "startup.dat", {"time": time, "vbg_v": vbg, "c1_v": c1}), segments


def test_startup_times(tmp_path):
    path, segments = startup_table(tmp_path, 300, 900, [120, 150, 170, 110])
    found = measure.read_startup(path, segments)
    # 1% of vbg is reached 3 ns before the ramp ends, 0.1% of a 70 mV step 1.2 ns before
    assert found["bias"] == pytest.approx(297e-9, abs=0.2e-9)
    assert found["start"] == pytest.approx(900e-9 * (1 - 1e-3), abs=0.2e-9)
    assert found["rise"] == pytest.approx(170e-9 * (1 - 0.89e-3 / 0.07), abs=0.3e-9)
    assert found["fall"] == pytest.approx(120e-9 * (1 - 0.75e-3 / 0.07), abs=0.3e-9)
    assert found["levels"] == pytest.approx([0.82, 0.75, 0.82, 0.89, 0.82])


def test_startup_that_does_not_settle_fails(tmp_path):
    path, segments = startup_table(tmp_path, 300, 1800, [120, 150, 170, 110])
    with pytest.raises(MeasureError, match="too near the end"):
        measure.read_startup(path, segments)
    path, segments = startup_table(tmp_path, 5000, 900, [120, 150, 170, 110])
    with pytest.raises(MeasureError):
        measure.read_startup(path, segments)


def test_startup_selects_follow_the_plan():
    segments = measure.startup_plan()
    sel0 = measure.select_pwl(segments, 0, 1.2).split()
    sel1 = measure.select_pwl(segments, 1, 1.2).split()
    assert sel0[:2] == ["0", "1.2"] and sel1[:2] == ["0", "0.0"]
    # middle, low, middle, high, middle
    assert [float(value) for value in sel0[3::2]] == [1.2, 0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 1.2]
    assert [float(value) for value in sel1[3::2]] == [0.0, 1.2, 1.2, 0.0]


# WHOLE CORNER
class StubBench:
    def __init__(self, *args):
        pass

    def run(self, *args):
        raise AssertionError("no deck runs here")


def canned_results(div2=45e-12, divchain=310e-12):
    """What the jobs of measure() return, in their order, for the typical ring."""
    typical = Params.typical()
    rings = []
    for band in reversed(range(8)):
        rings.append([(rail, typical.ring_frequency(band, rail), 1e-3 * rail, div2) for rail in measure.RAIL_GRID])
    pump = {}
    for side in ("up", "dn"):
        for code in range(128):
            pump[(side, code, measure.PUMP_VOUT)] = 0.25e-6 * code
        for code in measure.FLATNESS_CODES:
            for vout in measure.FLATNESS_VOUT:
                pump[(side, code, vout)] = 0.25e-6 * code
    start = {"bias": 3e-7, "start": 9e-7, "rise": 1.5e-7, "fall": 1.2e-7}
    return rings + [(pump, [0.75, 0.82, 0.89], [0.6, 0.6, 0.6]), (None, None),
                    {"reset": 2.5e-10, "lockdet": 1e-9}, (div2, divchain), start]


def test_corner_delay_counts_div2_and_the_chain(monkeypatch):
    monkeypatch.setattr(measure, "Bench", StubBench)
    monkeypatch.setattr(measure, "run_all", lambda jobs, workers: canned_results())
    monkeypatch.setattr(measure, "filter_values", lambda path: (4.5e3, 180e-12, 5.8e-12))
    params, details = measure.measure("header", "netlist", "folder", "tt", 1.2)
    assert params.div2_delay_s == pytest.approx(45e-12)
    assert params.div_delay_s == pytest.approx(355e-12)
    assert (params.bias_start_s, params.preset_start_s) == (3e-7, 9e-7)
    assert (params.preset_rise_s, params.preset_fall_s) == (1.5e-7, 1.2e-7)

    # the loop's delay runs from the ring edge, so div2's share is in it
    assert loop_values(params, 20, 5, 76, rail=0.82).delay_s == pytest.approx(355e-12)


@pytest.mark.parametrize("slower", ["heavy", "light"])
def test_slower_regulator_point_sets_the_model(monkeypatch, slower):
    bandwidths = {"heavy": 30e6, "light": 40e6} if slower == "heavy" else {"heavy": 50e6, "light": 35e6}

    def point(bench, name, points, rail, offset_guess=0.0):
        kind = name.split("_")[1]
        width = bandwidths.get(kind, 60e6)
        return {"rail": rail, "current": 1e-3, "offset": 0.004, "bandwidth": width,
                "num": [width], "den": [1.0, width], "noise_10m": 2e-9, "noise_1m": 3e-9}

    monkeypatch.setattr(measure, "regulator_point", point)
    params = Params.typical()
    details = {"bench": None}
    measure.add_regulator(params, details, [(5, 0.80), (3, 0.86)], workers=1)
    assert params.reg_bandwidth_hz == bandwidths[slower]
    assert params.reg_num == [bandwidths[slower]]
    assert params.reg_den == [1.0, bandwidths[slower]]
