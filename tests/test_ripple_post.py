import re
import sys
from pathlib import Path

import numpy as np
import pytest

import bench_post

ROOT = Path(__file__).resolve().parent.parent
RIPPLE_HZ = 40e6
SUPPLY = 1.2
START = 30e-9
STOP = 110e-9
STEP = 5e-12
EDGE = 40e-12

sys.path.insert(0, str(ROOT / "benches"))
import ripple_post  # noqa: E402

# p-p deviation in ps that each run carries on top of the quiet run
SHARES = {"total": 10.0, "rail": 6.0, "lvlshift": 1.5, "decoder": 0.5, "div2": 0.2, "outbuf": 3.0}


# SYNTHETIC RUNS

def sine(peak_to_peak, phase=0.0):
    return lambda time: peak_to_peak / 2 * np.sin(2 * np.pi * RIPPLE_HZ * time + phase)


def settling(time):
    """A slow drift that every run shares, as the bench's regulator settles."""
    return 5e-12 * np.exp(-(time - START) / 60e-9)


def clock_wave(time, rises, period):
    """Trapezoid clock with the given rising edges (mid-swing) and a 50 % duty cycle."""
    corners, levels = [], []
    for rise in rises:
        corners += [rise - EDGE / 2, rise + EDGE / 2, rise + period / 2 - EDGE / 2, rise + period / 2 + EDGE / 2]
        levels += [0.0, SUPPLY, SUPPLY, 0.0]
    return np.interp(time, corners, levels, left=0.0, right=0.0)


def write_run(path, deviation, clock_hz=1e9, offset=0.37e-9, supply=SUPPLY, saved_from=START):
    period = 1 / clock_hz
    time = np.arange(saved_from, STOP, STEP)
    ideal = START + offset + period * np.arange(int((STOP - START) / period) - 1)
    rises = ideal + settling(ideal) + deviation(ideal)
    columns = [time, clock_wave(time, rises, period), np.full(time.size, supply), np.full(time.size, 0.8)]
    text = "".join(f" {name:<16} " for name in ("time", "v(clk_out)", "v(nom)", "v(rail)")) + "\n"
    text += "\n".join("".join(f" {value:.10e} " for value in row) for row in np.column_stack(columns)) + "\n"
    path.write_text(text)


def write_runs(folder, shares=SHARES, clock_hz=1e9, phase=0.0, **options):
    write_run(folder / "ripple_quiet.dat", lambda time: 0 * time, clock_hz, **options)
    for run, peak_to_peak in shares.items():
        write_run(folder / f"ripple_{run}.dat", sine(peak_to_peak * 1e-12, phase), clock_hz, **options)


def run_post(folder, shares=True):
    return bench_post.run_post("ripple", folder, ["--shares"] if shares else [])


# KNOWN ANSWERS

@pytest.mark.parametrize("clock_hz", [0.6e9, 1.0e9])
@pytest.mark.parametrize("phase", [0.0, 2.0, 4.5])
def test_each_share_reads_its_own_sine(tmp_path, clock_hz, phase):
    write_runs(tmp_path, clock_hz=clock_hz, phase=phase)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["phase_deviation_pp_ps"] == pytest.approx(10, rel=0.02)
    for run in ("rail", "lvlshift", "decoder", "outbuf"):
        assert figures[f"ripple_share_{run}_ps"] == pytest.approx(SHARES[run], rel=0.02)
    assert figures["ripple_share_div2_ps"] == pytest.approx(0.2, abs=0.02)
    assert figures["clk_out_freq_mhz"] == pytest.approx(clock_hz / 1e6, rel=1e-3)


def test_shared_settling_cancels(tmp_path):
    # the quiet run alone reads the drift, the rippled runs only their sine
    write_runs(tmp_path, shares={**SHARES, "total": 0.0})
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["phase_deviation_quiet_pp_ps"] > 0.5
    assert figures["phase_deviation_pp_ps"] == pytest.approx(0, abs=0.05)


def test_uneven_deviation(tmp_path):
    # sin x - cos 2x / 4 runs from -0.75 to 1.25, so 5 ps of it reads 10 ps
    def deviation(time):
        angle = 2 * np.pi * RIPPLE_HZ * time + 1.25 * np.pi
        return 5e-12 * (np.sin(angle) - np.cos(2 * angle) / 4)
    write_runs(tmp_path)
    write_run(tmp_path / "ripple_total.dat", deviation, 0.99e9)
    write_run(tmp_path / "ripple_quiet.dat", lambda time: 0 * time, 0.99e9)
    for run in ("rail", "lvlshift", "decoder", "div2", "outbuf"):
        write_run(tmp_path / f"ripple_{run}.dat", sine(1e-12), 0.99e9)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["phase_deviation_pp_ps"] == pytest.approx(10, rel=0.02)


def test_edge_noise_is_reported_apart(tmp_path):
    # a fixed pattern of +-1 ps on single edges on top of a 4 ps sine in the total run
    pattern = np.random.default_rng(7).choice([-1e-12, 1e-12], size=200)

    def deviation(time):
        edge = np.round((time - START) * 1e9).astype(int)
        return sine(4e-12)(time) + pattern[edge % pattern.size]
    write_runs(tmp_path)
    write_run(tmp_path / "ripple_total.dat", deviation)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["phase_deviation_pp_ps"] == pytest.approx(4, abs=1.0)
    assert figures["phase_deviation_edges_pp_ps"] > 5
    assert figures["edge_noise_rms_ps"] == pytest.approx(1, rel=0.15)


def test_edge_missing_at_the_window_start(tmp_path):
    # the total run's file starts after the first edge of the quiet run
    write_runs(tmp_path)
    write_run(tmp_path / "ripple_total.dat", sine(10e-12), saved_from=START + 0.5e-9)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["phase_deviation_pp_ps"] == pytest.approx(10, rel=0.02)


def test_ripple_frequency_matches_the_deck():
    deck = (ROOT / "benches" / "ripple_netlist.inc").read_text()
    tones = re.findall(r"^v\w+\s+\w+\s+0\s.*sin\(.*?\s(\d+(?:\.\d+)?)meg\b", deck, re.MULTILINE | re.IGNORECASE)
    assert len(tones) >= 5, "no sine sources on the supply copies in benches/ripple_netlist.inc"
    assert {float(tone) * 1e6 for tone in tones} == {ripple_post.RIPPLE_HZ}


# BAD INPUT

def replace_line(path, number, edit):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = edit(lines[number])
    path.write_text("".join(lines))


BAD_INPUTS = {
    "missing_run": lambda folder: (folder / "ripple_decoder.dat").unlink(),
    "empty": lambda folder: (folder / "ripple_total.dat").write_text(""),
    "comma": lambda folder: replace_line(folder / "ripple_rail.dat", 400, lambda line: line.replace(".", ",")),
    "cut_row": lambda folder: (folder / "ripple_quiet.dat").write_text((folder / "ripple_quiet.dat").read_text()[:-30]),
    "nan": lambda folder: replace_line(folder / "ripple_outbuf.dat", 12, lambda line: line.replace(line.split()[1], "nan")),
    "no_clock_column": lambda folder: (folder / "ripple_lvlshift.dat").write_text(
        (folder / "ripple_lvlshift.dat").read_text().replace("v(clk_out)", "v(clk)", 1)),
    "cut_short": lambda folder: (folder / "ripple_div2.dat").write_text(
        "".join((folder / "ripple_div2.dat").read_text().splitlines(keepends=True)[:6000])),
    "cycle_slip": lambda folder: write_run(folder / "ripple_total.dat", lambda time: 0.4e-9 * (time > 80e-9)),
    "supply_zero": lambda folder: write_run(folder / "ripple_rail.dat", sine(6e-12), supply=0.0),
}


@pytest.mark.parametrize("fault", BAD_INPUTS)
def test_bad_input_fails(tmp_path, fault):
    write_runs(tmp_path)
    BAD_INPUTS[fault](tmp_path)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "ERROR" in result.stderr


# RIPPLE BENCH WITHOUT THE SHARES

def test_row_bench_reads_quiet_and_total_only(tmp_path):
    write_runs(tmp_path, shares={"total": SHARES["total"]})
    result, figures = run_post(tmp_path, shares=False)
    assert result.returncode == 0, result.stderr
    assert figures["phase_deviation_pp_ps"] == pytest.approx(10, rel=0.02)
    assert not any(name.startswith("ripple_share_") for name in figures)


def test_missing_share_run_fails(tmp_path):
    write_runs(tmp_path, shares={"total": SHARES["total"], "rail": SHARES["rail"]})
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "phase_deviation_pp_ps" not in figures
