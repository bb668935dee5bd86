"""Known-answer tests of the loop's lock figures."""

import numpy as np
import pytest

import bench_post

from coreclock.lock import (lock_figures, next_edge, phase_errors, ring_fit, rising_edges, step_error_pct,
                            step_figures)

VDD = 1.2


def square(time, period, delay, vdd=VDD, edge=20e-12):
    """Trapezoidal clock with linear edges, first rising edge starting at delay."""
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * (rise - fall) * (time >= delay)


def loop_waves(divider_offset, output_period=1e-9, cycles=40, step=5e-12):
    time = np.arange(0, cycles * 20e-9, step)
    reference = square(time, 20e-9, 1e-9)
    divider = square(time, 20e-9, 1e-9 + divider_offset)
    output = square(time, output_period, 0.3e-9)
    current = np.full_like(time, -5e-3)
    return time, reference, divider, output, current


def test_rising_edge_of_a_ramp_lands_at_its_crossing():
    time = np.linspace(0, 1e-9, 101)
    ramp = 1.2e9 * time
    assert rising_edges(time, ramp, 0.6) == pytest.approx([0.5e-9], abs=1e-15)
    assert rising_edges(time, -ramp, -0.6).size == 0


def test_phase_error_has_the_sign_of_a_late_divider():
    reference = np.arange(10) * 20e-9
    assert phase_errors(reference, reference[2:5] + 50e-12) == pytest.approx([50e-12] * 3, abs=1e-18)
    assert phase_errors(reference, reference[2:5] - 50e-12) == pytest.approx([-50e-12] * 3, abs=1e-18)


def edges_clock(time, edges, width=10e-9, vdd=VDD, edge=20e-12):
    """Clock whose rising edges start at the given times, each high for width."""
    value = np.zeros_like(time)
    for start in edges:
        rise = np.clip((time - start) / edge, 0, 1)
        fall = np.clip((time - start - width) / edge, 0, 1)
        value += vdd * (rise - fall)
    return value


def divider_case(edges, width=10e-9, with_output=True):
    time, reference, _, output, current = loop_waves(0)
    return time, reference, edges_clock(time, edges, width), output if with_output else None, current


REFERENCE_EDGES = 1e-9 + 20e-9 * np.arange(40)


def test_clean_lock_is_locked():
    result = lock_figures(*loop_waves(40e-12), VDD)
    assert result["locked"] == 1
    assert result["final_phase_error_ps"] == pytest.approx(40, abs=0.5)
    assert abs(result["final_drift_ps"]) < 0.5
    assert result["mean_output_period_ps"] == pytest.approx(1000, abs=0.1)
    assert result["power_mw"] == pytest.approx(6.0, rel=1e-3)


def test_error_past_100_ps_is_not_locked():
    assert lock_figures(*loop_waves(150e-12), VDD)["locked"] == 0
    assert lock_figures(*loop_waves(-150e-12), VDD)["locked"] == 0


def test_mean_past_50_ps_is_not_locked():
    result = lock_figures(*loop_waves(-60e-12), VDD)
    assert result["locked"] == 0
    assert result["final_phase_error_ps"] == pytest.approx(-60, abs=0.5)


def test_loop_200_ppm_fast_is_not_locked():
    # centred on the window so that neither the mean nor any edge is out of bounds
    period = 20e-9 * (1 - 200e-6)
    edges = REFERENCE_EDGES[24] + period * (np.arange(40) - 24)
    result = lock_figures(*divider_case(edges), VDD)
    assert result["locked"] == 0
    assert abs(result["final_phase_error_ps"]) < 50
    assert abs(result["worst_last_error_ps"]) < 100
    assert result["final_drift_ps"] == pytest.approx(-124, abs=1)


def test_dropped_divider_edge_is_not_locked():
    edges = np.delete(REFERENCE_EDGES, 30) + 20e-12
    result = lock_figures(*divider_case(edges), VDD)
    assert result["locked"] == 0
    assert result["window_edges_ok"] == 0


def test_divider_that_stalls_before_the_end_is_not_locked():
    edges = REFERENCE_EDGES[:36] + 20e-12
    result = lock_figures(*divider_case(edges, with_output=False), VDD)
    assert result["locked"] == 0
    assert result["window_edges_ok"] == 0


def test_divider_at_half_rate_is_not_locked():
    edges = REFERENCE_EDGES[::2] + 20e-12
    assert lock_figures(*divider_case(edges), VDD)["locked"] == 0


def test_divider_at_twice_the_rate_is_not_locked():
    edges = np.sort(np.concatenate([REFERENCE_EDGES, REFERENCE_EDGES + 10e-9])) + 20e-12
    result = lock_figures(*divider_case(edges, width=4e-9), VDD)
    assert result["locked"] == 0
    assert result["window_edges_ok"] == 0


def test_window_mixing_errors_inside_and_outside_100_ps_is_not_locked():
    offsets = np.where(np.arange(40) % 2 == 0, 110e-12, -90e-12)
    result = lock_figures(*divider_case(REFERENCE_EDGES + offsets), VDD)
    assert result["locked"] == 0
    assert abs(result["final_phase_error_ps"]) < 50
    assert result["worst_last_error_ps"] == pytest.approx(110, abs=0.5)


def test_lock_window_holds_the_last_32_reference_edges():
    # one edge 150 ps out: the 32nd edge from the end is in the window, the 33rd is not
    inside = REFERENCE_EDGES + 20e-12
    inside[8] += 150e-12
    result = lock_figures(*divider_case(inside), VDD)
    assert result["locked"] == 0
    assert result["worst_last_error_ps"] == pytest.approx(170, abs=0.5)
    outside = REFERENCE_EDGES + 20e-12
    outside[7] += 150e-12
    result = lock_figures(*divider_case(outside), VDD)
    assert result["locked"] == 1
    assert result["worst_last_error_ps"] == pytest.approx(20, abs=0.5)


def test_run_without_an_output_clock_is_judged_on_the_divider():
    result = lock_figures(*divider_case(REFERENCE_EDGES + 30e-12, with_output=False), VDD)
    assert result["locked"] == 1
    assert np.isnan(result["mean_output_period_ps"])


def test_output_period_off_by_two_per_mille_is_not_locked():
    result = lock_figures(*loop_waves(0, output_period=1.002e-9), VDD)
    assert result["locked"] == 0
    assert result["mean_output_period_ps"] == pytest.approx(1002, abs=0.2)


def test_settling_time_is_the_first_edge_of_the_last_run_inside():
    time, reference, divider, output, current = loop_waves(0)
    late = time < 200e-9
    divider = np.where(late, square(time, 20e-9, 1e-9 + 500e-12), divider)
    result = lock_figures(time, reference, divider, output, current, VDD)
    assert result["settling_time_us"] == pytest.approx(0.201, abs=0.002)


def test_missing_or_short_waveform_fails():
    with pytest.raises(ValueError):
        lock_figures(np.array([]), np.array([]), np.array([]), np.array([]), np.array([]), VDD)
    time, reference, divider, output, current = loop_waves(0, cycles=10)
    with pytest.raises(ValueError):
        lock_figures(time, reference, divider, output, current, VDD)


def run_post(folder):
    return bench_post.run_post("loop", folder, SIGNOFF_VDD=VDD)[0]


def post_figures(folder):
    return bench_post.run_post("loop", folder, SIGNOFF_VDD=VDD)[1]


def write_loop_run(folder, preset_enable=None, cpu="12.5\n", divider_offset=30e-12, deck_cycles=40):
    time, reference, divider, output, current = loop_waves(divider_offset)
    time = time + (40 * 20e-9 - time[-1])  # last row at the stop time
    preset_enable = VDD * (time < 50e-9) if preset_enable is None else preset_enable(time)
    columns = {"v(refclk)": reference, "v(xpll.fb)": divider, "v(clk_out)": output, "i(vdd)": current,
               "v(xpll.vctrl)": np.full_like(time, 0.8), "v(pen)": preset_enable}
    rows = np.column_stack([time, *columns.values()])
    text = " ".join(["time", *columns]) + "\n" + "\n".join(" ".join(f"{x:.12e}" for x in row) for row in rows)
    (folder / "loop_waves.txt").write_text(text + "\n")
    (folder / "cpu_time.txt").write_text(cpu)
    (folder / "run.sp").write_text(f"whole loop\n.param cycles={deck_cycles}\n.tran 20p {{cycles*20n}}\n.end\n")
    return time


def test_loop_post_reads_a_locked_run(tmp_path):
    write_loop_run(tmp_path)
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = post_figures(tmp_path)
    assert figures["locked"] == 1
    assert figures["release_us"] == pytest.approx(0.05, abs=1e-5)
    assert figures["initial_phase_error_ps"] == pytest.approx(30, abs=0.5)
    assert figures["cpu_time_s"] == 12.5


def test_loop_post_needs_exactly_one_release(tmp_path):
    write_loop_run(tmp_path, preset_enable=lambda time: np.full_like(time, VDD))
    assert run_post(tmp_path).returncode != 0
    write_loop_run(tmp_path, preset_enable=lambda time: VDD * ((time < 50e-9) | ((time > 100e-9) & (time < 150e-9))))
    assert run_post(tmp_path).returncode != 0


def test_loop_post_fails_on_an_empty_cpu_time(tmp_path):
    write_loop_run(tmp_path, cpu="")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cpu_time.txt" in result.stderr


def test_loop_post_fails_on_garbled_or_missing_input(tmp_path):
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "loop_waves.txt").write_text("time v(refclk)\n0 0.1\n1e-9 garbled\n")
    (tmp_path / "cpu_time.txt").write_text("1\n")
    assert run_post(tmp_path).returncode != 0


def test_loop_post_fails_on_a_run_that_stops_early_or_a_cut_row(tmp_path):
    write_loop_run(tmp_path, deck_cycles=41)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "not at" in result.stderr
    write_loop_run(tmp_path)
    waves = tmp_path / "loop_waves.txt"
    waves.write_text(waves.read_text()[:-20])
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "cut" in result.stderr


def test_loop_post_needs_the_stop_time_of_its_deck(tmp_path):
    write_loop_run(tmp_path)
    (tmp_path / "run.sp").write_text("whole loop\n.tran 20p 800n\n.end\n")
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "run.sp").unlink()
    assert run_post(tmp_path).returncode != 0


def test_figures_count_from_the_release():
    time, reference, divider, output, current = loop_waves(0, cycles=60)
    divider = np.where(time < 100e-9, square(time, 20e-9, 1e-9 + 7e-9), divider)
    divider = np.where((time >= 100e-9) & (time < 200e-9), square(time, 20e-9, 1e-9 + 2e-9), divider)
    result = lock_figures(time, reference, divider, output, current, VDD, release=100e-9)
    assert result["initial_phase_error_ps"] == pytest.approx(2000, abs=1)
    assert result["settling_time_us"] == pytest.approx(0.101, abs=0.002)
    assert result["locked"] == 1


# TRANSISTOR STEP RUN AND RING FIT

def test_next_edge_continues_a_steady_clock():
    time = np.arange(0, 70e-9, 5e-12)
    clock = square(time, 20.1e-9, 3e-9)
    first, period = next_edge(time, clock, VDD / 2, 73e-9)
    assert period == pytest.approx(20.1e-9, rel=1e-4)
    assert first == pytest.approx(3e-9 + 4 * 20.1e-9 + 10e-12, abs=2e-12)


def test_next_edge_refuses_an_unsteady_or_missing_clock():
    time = np.arange(0, 100e-9, 5e-12)
    with pytest.raises(ValueError):
        next_edge(time, edges_clock(time, [5e-9, 25e-9, 50e-9], width=5e-9), VDD / 2, 70e-9)
    with pytest.raises(ValueError):
        next_edge(time, np.zeros_like(time), VDD / 2, 70e-9)


def step_run(step=2e-9, divide_n=20, response=None, offset=0.0, c1_step=-2e-3, stop=33 * 20e-9,
             late_current=-5e-3):
    """Reference edges from 10 ns, stepped after edge 0; divider following a given response."""
    time = np.arange(0, stop, 5e-12)
    reference_edges = 10e-9 + 20e-9 * np.arange(33) + step * (np.arange(33) > 0)
    if response is None:
        response = -step * np.exp(-np.arange(32) / 4.0)
    errors = offset + np.concatenate([[0.0], response])
    divider_edges = reference_edges + errors
    output_edges = np.concatenate([edge + np.arange(divide_n) * 1e-9 for edge in divider_edges])
    reference = edges_clock(time, reference_edges)
    divider = edges_clock(time, divider_edges)
    output = edges_clock(time, output_edges, width=0.5e-9)
    current = np.where(time < reference_edges[15], -8e-3, late_current)
    stepped = time > reference_edges[1]
    c1 = 0.8 + c1_step * stepped * (time - reference_edges[1]) / 1e-6
    vctrl = c1.copy()
    return time, reference, divider, output, current, c1, vctrl, response


def figures_of(run, divider_period=20e-9, static_error=0.0, divide_n=20, step=2e-9):
    time, reference, divider, output, current, c1, vctrl, _ = run
    return step_figures(time, reference, divider, output, current, c1, vctrl, VDD, divide_n, 10, 30, step,
                        divider_period, static_error)


def test_step_figures_of_a_clean_run():
    run = step_run()
    result = figures_of(run, divider_period=20.004e-9)
    assert result["count_ok"] == 1
    assert result["counts"] == [20] * 10
    assert result["sign_ok"] == 1
    assert result["start_frequency_error_ppm"] == pytest.approx(-200, abs=1)
    assert result["summed_error_ps"] == pytest.approx(np.sum(run[-1][:10]) * 1e12, abs=1)
    assert result["errors_after_step"].size == 30
    assert result["errors_after_step"] == pytest.approx(run[-1][:30], abs=1e-13)


def test_power_is_taken_over_the_last_cycles():
    # 8 mA until edge 15, then 5 mA: only the last nine periods count
    assert figures_of(step_run())["power_mw"] == pytest.approx(6.0, rel=1e-3)
    assert figures_of(step_run(late_current=-8e-3))["power_mw"] == pytest.approx(9.6, rel=1e-3)


def test_errors_after_the_step_count_from_edge_0():
    run = step_run(offset=-30e-12)
    result = figures_of(run)
    assert result["first_phase_error_ps"] == pytest.approx(-30, abs=0.1)
    assert result["errors_after_step"] == pytest.approx(run[-1][:30], abs=1e-13)


def test_wrong_count_fails():
    assert figures_of(step_run(divide_n=18))["count_ok"] == 0
    assert figures_of(step_run(divide_n=21))["count_ok"] == 0


def test_step_that_pulls_c1_up_fails():
    assert figures_of(step_run(c1_step=2e-3))["sign_ok"] == 0
    assert figures_of(step_run(c1_step=-2e-3))["sign_ok"] == 1


def test_correction_that_turns_within_the_count_cycles_fails():
    # right sign over the first four cycles, then a rise that leaves the ten cycles' net charge positive
    run = list(step_run())
    time, edges = run[0], 10e-9 + 20e-9 * np.arange(33) + 2e-9 * (np.arange(33) > 0)
    rise = 2e-3 * np.clip((time - edges[5]) / (edges[10] - edges[5]), 0, 1)
    run[5] = run[5] + rise
    run[6] = run[6] + rise
    result = figures_of(tuple(run))
    assert result["late_charge_v"] < 0 < result["early_charge_v"]
    assert result["sign_ok"] == 0


def test_small_summed_error_leaves_the_sign_to_the_first_cycles():
    # a 1 ps step: below the floor summed, so the count window's charge is not judged
    run = list(step_run(step=1e-12, c1_step=-2e-3))
    time, edges = run[0], 10e-9 + 20e-9 * np.arange(33)
    rise = 2e-3 * np.clip((time - edges[5]) / (edges[10] - edges[5]), 0, 1)
    run[5] = run[5] + rise
    run[6] = run[6] + rise
    result = figures_of(tuple(run), step=1e-12)
    assert abs(result["summed_error_ps"]) < 125
    assert result["early_charge_v"] > 0
    assert result["sign_ok"] == 1
    assert figures_of(step_run(step=1e-12, c1_step=2e-3), step=1e-12)["sign_ok"] == 0


def test_summed_error_is_counted_from_the_static_error():
    run = step_run(offset=-40e-12)
    summed = np.sum(run[-1][:10]) * 1e12
    assert figures_of(run, static_error=-40e-12)["summed_error_ps"] == pytest.approx(summed, abs=1)
    assert figures_of(run, static_error=0.0)["summed_error_ps"] == pytest.approx(summed - 400, abs=1)


def test_step_run_that_stops_early_fails():
    with pytest.raises(ValueError):
        figures_of(step_run(stop=615e-9))
    with pytest.raises(ValueError):
        figures_of(step_run(stop=400e-9))


def test_step_error_is_the_largest_difference_as_a_share_of_the_step():
    measured = np.array([-2e-9, -1.5e-9, -1e-9])
    assert step_error_pct(measured, measured + [0, 0.1e-9, 0.3e-9], 2e-9) == pytest.approx(15)
    assert step_error_pct(measured, measured + [0.3e-9, 0.1e-9, 0], 2e-9) == pytest.approx(15)
    assert step_error_pct(measured, measured * 2, 2e-9) == pytest.approx(100)
    with pytest.raises(ValueError):
        step_error_pct(measured, measured[:2], 2e-9)
    with pytest.raises(ValueError):
        step_error_pct([np.nan, 0, 0], [0, 0, 0], 2e-9)


def test_ring_fit_of_a_known_clock():
    time = np.arange(0, 40e-9, 2e-12)
    clock = np.where(time < 20e-9, square(time, 1e-9, 0.1e-9), square(time, 0.8e-9, 0.1e-9))
    current = np.where(time < 20e-9, 2e-3, 3e-3)
    frequency, rail_current = ring_fit(time, clock, current, VDD, [3e-9, 23e-9], [20e-9, 40e-9])
    assert frequency == pytest.approx([1e9, 1.25e9], rel=1e-4)
    assert rail_current == pytest.approx([2e-3, 3e-3], rel=1e-4)
    with pytest.raises(ValueError):
        ring_fit(time, np.zeros_like(time), current, VDD, [3e-9], [20e-9])


# SETTLING RUN TOP LEVEL

def test_settling_top_keeps_every_block_but_those_at_ring_rate():
    import re
    import sys
    from pathlib import Path
    benches = Path(__file__).resolve().parent.parent / "benches"
    sys.path.insert(0, str(benches))
    import loop_bench

    pll = (benches.parent / "circuits" / "pll.sp").read_text()
    settle = loop_bench.settle_netlist()
    instances = set(re.findall(r"(?m)^(x\w+)", pll))
    kept = set(re.findall(r"(?m)^(x\w+)", settle))
    assert instances - kept == {"xring", "xlvlshift", "xdiv2", "xdivchain", "xprescaler", "xoutbuf"}
    assert kept - instances == {"xstandin"}
    assert re.search(r"(?m)^\.subckt pll_settle .*", settle)
    assert "bypass wide vdd vss run" in settle


def test_stand_ins_have_the_ports_of_their_blocks():
    import re
    from pathlib import Path
    root = Path(__file__).resolve().parent.parent
    standins = (root / "benches" / "standins.sp").read_text()
    found = dict(re.findall(r"(?m)^\.subckt bhv_(\w+) ([^\n]*)$", standins))
    assert len(found) >= 10
    for cell, ports in found.items():
        circuit = (root / "circuits" / f"{cell}.sp").read_text()
        block = re.search(rf"(?m)^\.subckt {cell} ([^\n]*)$", circuit)
        assert block, cell
        assert ports.split("params:")[0].split() == block.group(1).split(), cell


def test_charge_at_the_release_of_hold_is_left_out_of_the_sign():
    # a +3 mV jump on c1 1 ns after edge 0, the bench's release of hold, ahead of a correct fall
    time, reference, divider, output, current, c1, vctrl, _ = step_run()
    jump = 3e-3 * (time > 11e-9)
    result = step_figures(time, reference, divider, output, current, c1 + jump, vctrl + jump, VDD, 20, 10, 30,
                          2e-9, 20e-9)
    assert result["sign_ok"] == 1
    # the same jump inside the window, half a period after edge 0, still counts
    late_jump = 3e-3 * (time > 25e-9)
    result = step_figures(time, reference, divider, output, current, c1 + late_jump, vctrl + late_jump, VDD, 20,
                          10, 30, 2e-9, 20e-9)
    assert result["sign_ok"] == 0
