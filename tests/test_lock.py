"""Known-answer tests of the loop's lock figures."""

import numpy as np
import pytest

import bench_post

from coreclock.lock import lock_figures, phase_errors, rising_edges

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


def test_small_error_and_right_period_is_locked():
    result = lock_figures(*loop_waves(40e-12), VDD)
    assert result["locked"] == 1
    assert result["final_phase_error_ps"] == pytest.approx(40, abs=0.5)
    assert result["mean_output_period_ps"] == pytest.approx(1000, abs=0.1)
    assert result["power_mw"] == pytest.approx(6.0, rel=1e-3)


def test_error_past_100_ps_is_not_locked():
    assert lock_figures(*loop_waves(150e-12), VDD)["locked"] == 0
    assert lock_figures(*loop_waves(-150e-12), VDD)["locked"] == 0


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


def test_loop_post_reads_a_locked_run(tmp_path):
    time, reference, divider, output, current = loop_waves(30e-12)
    preset_enable = np.where(time < 50e-9, VDD, 0.0)
    columns = [reference, divider, output, current, np.full_like(time, 0.8), preset_enable]
    np.savetxt(tmp_path / "loop_waves.txt", np.column_stack([x for c in columns for x in (time, c)]))
    (tmp_path / "cpu_time.txt").write_text("12.5\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "locked = 1" in result.stdout
    assert "cpu_time_s = 12.5" in result.stdout


def test_loop_post_fails_on_garbled_or_missing_input(tmp_path):
    assert run_post(tmp_path).returncode != 0
    (tmp_path / "loop_waves.txt").write_text("0 0.1 0\n1e-9 garbled\n")
    (tmp_path / "cpu_time.txt").write_text("1\n")
    assert run_post(tmp_path).returncode != 0


def test_figures_count_from_the_release():
    time, reference, divider, output, current = loop_waves(0, cycles=60)
    divider = np.where(time < 100e-9, square(time, 20e-9, 1e-9 + 7e-9), divider)
    divider = np.where((time >= 100e-9) & (time < 200e-9), square(time, 20e-9, 1e-9 + 2e-9), divider)
    result = lock_figures(time, reference, divider, output, current, VDD, release=100e-9)
    assert result["initial_phase_error_ps"] == pytest.approx(2000, abs=1)
    assert result["settling_time_us"] == pytest.approx(0.101, abs=0.002)
    assert result["locked"] == 1
