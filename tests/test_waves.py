from pathlib import Path

import numpy as np
import pytest

from coreclock.waves import WaveformError, crossings, pulses, read_table

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, fmt="%.10e", header=" ".join(names), comments="")


# CROSSINGS

def test_rising_ramp_crosses_where_its_slope_says():
    time = np.arange(0, 1e-9, 7e-12)
    ramp = 0.1 + 2e9 * time  # 2 V/ns, so 0.5 V is reached at 200 ps
    assert crossings(time, ramp, 0.5) == pytest.approx([200e-12], abs=1e-16)
    assert crossings(time, ramp, 0.5, rising=False).size == 0


def test_falling_ramp_is_not_a_rising_edge():
    time = np.arange(0, 1e-9, 7e-12)
    ramp = 1.1 - 2e9 * time
    assert crossings(time, ramp, 0.5, rising=False) == pytest.approx([300e-12], abs=1e-16)
    assert crossings(time, ramp, 0.5).size == 0


def test_triangle_keeps_rising_and_falling_apart():
    # rises at 4 V/ns for 300 ps, then falls at 1 V/ns
    time = np.arange(0, 1.2e-9, 10e-12)
    triangle = np.where(time < 300e-12, 4e9 * time, 1.2 - 1e9 * (time - 300e-12))
    assert crossings(time, triangle, 0.6) == pytest.approx([150e-12], abs=1e-16)
    assert crossings(time, triangle, 0.6, rising=False) == pytest.approx([900e-12], abs=1e-16)


def test_every_period_of_a_clock_is_found():
    time = np.arange(0, 10e-9, 5e-12)
    clock = 0.6 + 0.6 * np.sin(2 * np.pi * 1e9 * time + 0.3)
    start = 0.3 / (2 * np.pi)
    rises = (np.arange(1, 11) - start) * 1e-9
    falls = (np.arange(10) + 0.5 - start) * 1e-9
    assert crossings(time, clock, 0.6) == pytest.approx(rises, abs=1e-13)
    assert crossings(time, clock, 0.6, rising=False) == pytest.approx(falls, abs=1e-13)


def test_sample_on_the_level_gives_one_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert crossings(time, [0.0, 0.5, 1.0, 1.0], 0.5) == pytest.approx([1.0])
    assert crossings(time, [1.0, 0.5, 0.0, 0.0], 0.5, rising=False) == pytest.approx([1.0])


@pytest.mark.parametrize("time, value", [
    ([], []),
    ([0.0], [1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
])
def test_empty_short_or_mismatched_waveform_fails(time, value):
    with pytest.raises(WaveformError):
        crossings(time, value, 0.5)


def test_pulses_pair_each_rise_with_the_next_fall():
    # starts high, then pulses of 200 and 300 ps, then a rise that never falls
    time = np.arange(0, 2e-9, 7e-12)
    corners = np.array([0, 0.09, 0.11, 0.49, 0.51, 0.69, 0.71, 0.99, 1.01, 1.29, 1.31, 1.79, 1.81, 2]) * 1e-9
    value = np.interp(time, corners, [1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2])
    found = pulses(time, value, 0.6)
    assert found.shape == (2, 2)
    assert found[:, 1] - found[:, 0] == pytest.approx([0.2e-9, 0.3e-9], abs=1e-11)
    assert pulses(time, np.zeros(time.size), 0.6).shape == (0, 2)


# TABLES

def test_table_reads_back_by_name(tmp_path):
    time = np.linspace(0, 1e-9, 51)
    write_table(tmp_path / "run.txt", {"time": time, "v(out)": 1.2e9 * time, "v(vdd)": np.full(51, 1.2)})
    columns = read_table(tmp_path / "run.txt", min_rows=51, needed=("time", "v(out)"))
    assert list(columns) == ["time", "v(out)", "v(vdd)"]
    assert columns["time"] == pytest.approx(time, abs=1e-20)
    assert columns["v(out)"][-1] == pytest.approx(1.2)


def test_table_accepts_ngspice_padding(tmp_path):
    (tmp_path / "run.txt").write_text(
        " time            v(out)          \n"
        " 0.00000000e+00  1.00000000e-01 \n"
        " 5.00000000e-11  2.00000000e-01 \n\n")
    assert read_table(tmp_path / "run.txt")["v(out)"] == pytest.approx([0.1, 0.2])


GOOD = "time v(out)\n0 0.1\n1e-10 0.2\n2e-10 0.3\n"


@pytest.mark.parametrize("text", [
    "",
    "time v(out)\n",
    "0 0.1\n1e-10 0.2\n2e-10 0.3\n",
    "time time\n0 0.1\n1e-10 0.2\n2e-10 0.3\n",
    GOOD.replace("0.2", "0.2o"),
    GOOD.replace("0.2", "0.2 0.4"),
    GOOD + "3e-10",
    GOOD.replace("0.2", "nan"),
    GOOD.replace("2e-10", "0.5e-10"),
])
def test_garbled_table_fails(tmp_path, text):
    (tmp_path / "run.txt").write_text(text)
    with pytest.raises(WaveformError):
        read_table(tmp_path / "run.txt")


def test_missing_short_or_incomplete_table_fails(tmp_path):
    with pytest.raises(WaveformError):
        read_table(tmp_path / "absent.txt")
    (tmp_path / "run.txt").write_text(GOOD)
    with pytest.raises(WaveformError):
        read_table(tmp_path / "run.txt", min_rows=4)
    with pytest.raises(WaveformError):
        read_table(tmp_path / "run.txt", needed=("time", "v(vdd)"))
    assert len(read_table(tmp_path / "run.txt", min_rows=3)["time"]) == 3


def test_ragged_row_is_reported_by_line(tmp_path):
    (tmp_path / "run.txt").write_text(GOOD.replace("1e-10 0.2", "\n1e-10"))
    with pytest.raises(WaveformError, match=r"run.txt:4: 1 values under 2 names"):
        read_table(tmp_path / "run.txt")


# STOP TIME AND CUT ROWS

def test_table_must_reach_the_stop_time(tmp_path):
    (tmp_path / "run.txt").write_text(GOOD)
    assert len(read_table(tmp_path / "run.txt", stop=2e-10)["time"]) == 3
    assert len(read_table(tmp_path / "run.txt", stop=2.0000001e-10)["time"]) == 3
    for stop in (3e-10, 1e-10, 2.001e-10):
        with pytest.raises(WaveformError, match="ends at"):
            read_table(tmp_path / "run.txt", stop=stop)


@pytest.mark.parametrize("name", ["stopped_wrdata.txt", "cut_row_wrdata.txt"])
def test_stopped_or_cut_file_fails(name):
    assert len(read_table(CASES / "ramp_wrdata.txt", stop=5e-10)["time"]) == 11
    with pytest.raises(WaveformError):
        read_table(CASES / name, stop=5e-10)


def test_cut_last_number_fails(tmp_path):
    # every field is there and parses, but the row ends without its newline
    text = (CASES / "ramp_wrdata.txt").read_text().rstrip()
    (tmp_path / "run.txt").write_text(text[:-8])
    with pytest.raises(WaveformError, match="last row is cut"):
        read_table(tmp_path / "run.txt")
