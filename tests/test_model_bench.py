import importlib.util
from pathlib import Path

import pytest

from model.params import Params
from model.sequencer import settle_cycles, start_cycles

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


def row(bandwidth_mhz, peaking_db, kvco=3e9, rail=0.82):
    return {"n": 20, "band": 5, "icode": 76, "rail": rail, "vctrl": rail - 0.005, "kvco": kvco,
            "bandwidth": bandwidth_mhz * 1e6, "peaking": peaking_db, "rtl": True, "predicted": True}


def details():
    pump = {("up" if index % 2 else "dn", code, vout): 20e-6 for index in range(2)
            for code in (32, 76, 100) for vout in (0.74, 0.78, 0.82, 0.86, 0.90)}
    point = {"bandwidth": 40e6, "offset": 0.004}
    return {"pump_figures": {"icp_lsb_ua": 0.25, "icp_inl_lsb": 0.1, "icp_mismatch_pct": 1.0,
                             "icp_flatness_pct": 0.5},
            "pump": pump, "regulator": {"heavy": point, "light": point, "top": point},
            "divchain_delay": 300e-12}


# LOOP ROWS
@pytest.mark.parametrize("order", [1, -1])
def test_worst_rows_in_either_order(order):
    rows = [row(2.1, 0.4), row(2.9, 1.3), row(2.5, 0.8)][::order]
    summary = model_bench.loop_summary(rows)
    assert summary == {"bandwidth_min_mhz": pytest.approx(2.1), "bandwidth_max_mhz": pytest.approx(2.9),
                       "peaking_db": pytest.approx(1.3)}


def test_corner_figures_report_the_largest_peaking():
    rows = [row(2.4, 1.1, kvco=3.2e9, rail=0.86), row(2.2, 0.3, kvco=2.8e9, rail=0.78)]
    figures = model_bench.corner_figures(Params.typical(), details(), rows, 375, 380.0, wait_cycles=48)
    assert figures["peaking_db"] == pytest.approx(1.1)
    assert figures["bandwidth_min_mhz"] == pytest.approx(2.2)
    assert figures["kvco_lock_max_ghz_per_v"] == pytest.approx(3.2)
    assert (figures["lock_rail_min_v"], figures["lock_rail_max_v"]) == (0.78, 0.86)


# START-UP
def test_startup_margin_against_the_wait():
    params = Params.typical()
    params.preset_start_s = 943e-9
    params.preset_rise_s, params.preset_fall_s = 174e-9, 127e-9
    figures = model_bench.startup_figures(params, wait_cycles=48)
    assert figures["startup_margin_ns"] == pytest.approx(17.0)
    assert figures["preset_move_margin_ns"] == pytest.approx(400.0 - 174.0)
    params.preset_start_s = 1.0e-6
    assert model_bench.startup_figures(params, wait_cycles=48)["startup_margin_ns"] == pytest.approx(-40.0)


def test_startup_figures_need_every_time():
    params = Params.typical()
    params.bias_start_s = None
    with pytest.raises(model_bench.BenchError, match="bias_start_s"):
        model_bench.startup_figures(params, wait_cycles=48)


def test_start_wait_read_from_the_rtl(tmp_path):
    assert start_cycles() == 48
    path = tmp_path / "sequencer.sv"
    path.write_text("    localparam logic [5:0] START_CYCLES  = 6'd40;\n")
    assert start_cycles(path) == 40
    path.write_text("    localparam int START = 40;\n")
    with pytest.raises(ValueError):
        start_cycles(path)


def test_settle_wait_read_from_the_rtl(tmp_path):
    assert settle_cycles() == 20
    path = tmp_path / "sequencer.sv"
    path.write_text("    localparam logic [5:0] START_CYCLES  = 6'd48;\n    localparam logic [5:0] SETTLE_CYCLES = 6'd16;\n")
    assert settle_cycles(path) == 16
    assert start_cycles(path) == 48
