import re
import sys
from pathlib import Path

import numpy as np
import pytest

import bench_post

ROOT = Path(__file__).resolve().parent.parent
RIPPLE_HZ = 40e6
FIRST_EDGE = 150.76e-9
EDGES = 120

sys.path.insert(0, str(ROOT / "benches"))
import ripple_post  # noqa: E402


# SYNTHETIC EDGES

def edge_times(deviation, clock_hz=1e9, count=EDGES):
    """Rising edges of a clock of clock_hz, each moved by deviation(ideal time)."""
    ideal = FIRST_EDGE + np.arange(count) / clock_hz
    return ideal + deviation(ideal)


def sine(peak_to_peak, phase=0.0):
    return lambda time: peak_to_peak / 2 * np.sin(2 * np.pi * RIPPLE_HZ * time + phase)


def write_edges(path, quiet, ripple):
    """ripple_edges.dat as the ripple bench writes it, with quiet_s repeated as the scale."""
    def line(fields):
        return "".join(f" {field:<16} " for field in fields) + "\n"
    text = line(("quiet_s", "quiet_s", "ripple_s"))
    for quiet_time, ripple_time in zip(quiet, ripple):
        text += line(f"{value:.10e}" for value in (quiet_time, quiet_time, ripple_time))
    path.write_text(text)


def run_post(folder):
    return bench_post.run_post("ripple", folder)


def deviations(tmp_path, quiet, ripple, clock_hz=1e9):
    write_edges(tmp_path / "ripple_edges.dat", edge_times(quiet, clock_hz), edge_times(ripple, clock_hz))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    return figures["phase_deviation_quiet_pp_ps"], figures["phase_deviation_pp_ps"]


def no_deviation(time):
    return np.zeros_like(time)


# KNOWN ANSWERS

# A straight line fitted alone over the 120 edges read this sine as up to 11.2 ps at
# 1.0 GHz, and as up to 11.5 ps over exactly four ripple periods
@pytest.mark.parametrize("clock_hz", [0.95e9, 1.0e9, 1.05e9])
@pytest.mark.parametrize("phase", np.linspace(0, 2 * np.pi, 8, endpoint=False))
def test_10ps_sine_reads_10ps(tmp_path, clock_hz, phase):
    quiet, ripple = deviations(tmp_path, no_deviation, sine(10e-12, phase), clock_hz)
    assert ripple == pytest.approx(10, rel=0.02)
    assert quiet == pytest.approx(0, abs=1e-3)


@pytest.mark.parametrize("peak_to_peak", [5, 20])
def test_reading_scales_with_the_sine(tmp_path, peak_to_peak):
    _, ripple = deviations(tmp_path, no_deviation, sine(peak_to_peak * 1e-12, 1.0))
    assert ripple == pytest.approx(peak_to_peak, rel=0.02)


def test_quiet_and_ripple_keep_their_names(tmp_path):
    quiet, ripple = deviations(tmp_path, sine(2e-12, 0.3), sine(10e-12, 2.0))
    assert quiet == pytest.approx(2, rel=0.02)
    assert ripple == pytest.approx(10, rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_uneven_deviation_either_sign(tmp_path, sign):
    # A second harmonic makes the deviation uneven, 6.25 ps to one side and 3.75 ps to
    # the other (sin x - cos 2x / 4 runs from -0.75 to 1.25). At this clock and phase a
    # fit without the harmonic reads 10.24 ps.
    def deviation(time):
        angle = 2 * np.pi * RIPPLE_HZ * time + 1.25 * np.pi
        return sign * 5e-12 * (np.sin(angle) - np.cos(2 * angle) / 4)
    _, ripple = deviations(tmp_path, no_deviation, deviation, clock_hz=0.99e9)
    assert ripple == pytest.approx(10, rel=0.02)


def test_ripple_frequency_matches_the_deck():
    deck = (ROOT / "benches" / "ripple.sp").read_text()
    source = re.search(r"^vdd\s+vdd\s+0\s.*sin\(\s*\S+\s+\S+\s+(\d+(?:\.\d+)?)meg\b", deck,
                       re.MULTILINE | re.IGNORECASE)
    assert source, "no sine source on vdd in benches/ripple.sp"
    assert float(source.group(1)) * 1e6 == ripple_post.RIPPLE_HZ


# BAD INPUT

def replace_line(path, number, edit):
    lines = path.read_text().splitlines(keepends=True)
    lines[number] = edit(lines[number])
    path.write_text("".join(lines))


def swap_edges(path):
    lines = path.read_text().splitlines(keepends=True)
    lines[50], lines[51] = lines[51], lines[50]
    path.write_text("".join(lines))


BAD_INPUTS = {
    "missing": lambda path: path.unlink(),
    "empty": lambda path: path.write_text(""),
    "header_only": lambda path: path.write_text(path.read_text().splitlines(keepends=True)[0]),
    "comma": lambda path: replace_line(path, 40, lambda line: line.replace(".", ",")),
    "cut_row": lambda path: path.write_text(path.read_text()[:-30]),
    "nan": lambda path: replace_line(path, 12, lambda line: line.replace(line.split()[2], "nan")),
    "no_ripple_column": lambda path: path.write_text(path.read_text().replace("ripple_s", "ripple", 1)),
    "too_few_edges": lambda path: path.write_text("".join(path.read_text().splitlines(keepends=True)[:61])),
    "edges_out_of_order": swap_edges,
}


@pytest.mark.parametrize("fault", BAD_INPUTS)
def test_bad_input_fails(tmp_path, fault):
    path = tmp_path / "ripple_edges.dat"
    write_edges(path, edge_times(no_deviation), edge_times(sine(10e-12)))
    BAD_INPUTS[fault](path)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
    assert "ERROR" in result.stderr


def test_too_few_ripple_periods_fails(tmp_path):
    # 120 edges at 2.5 GHz span 47.6 ns, less than two ripple periods
    path = tmp_path / "ripple_edges.dat"
    write_edges(path, edge_times(no_deviation, 2.5e9), edge_times(sine(10e-12), 2.5e9))
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == {}
