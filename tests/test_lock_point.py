import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("lock_point", ROOT / "benches" / "lock_point.py")
lock_point = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lock_point)


# RAIL GRID
def test_grid_spans_the_presets_in_even_steps():
    rails = lock_point.rail_grid([0.75, 0.82, 0.89], 1.2)
    assert rails[0] == pytest.approx(0.71, abs=1e-4)
    assert rails[-1] == pytest.approx(0.92, abs=1e-4)
    steps = [b - a for a, b in zip(rails, rails[1:])]
    assert max(steps) <= lock_point.RAIL_STEP + 1e-9
    assert max(steps) - min(steps) < 1e-3


def test_grid_stops_short_of_the_supply():
    rails = lock_point.rail_grid([0.917, 1.005, 1.105], 1.14)
    assert rails[-1] == pytest.approx(1.08, abs=1e-4)


def test_grid_without_room_above_the_middle_preset_fails():
    with pytest.raises(lock_point.BenchError):
        lock_point.rail_grid([1.0, 1.1, 1.2], 1.14)


# LEVELS WHERE THE CLOCK RUNS
def test_levels_are_cut_where_the_clock_stops():
    assert lock_point.running_levels([(6, 1.0), (6, 0.9), (7, 1.1), (0, 0.0), (1, 0.0)]) == 3
    assert lock_point.running_levels([(6, 1.0), (6, 0.9), (7, 1.1), (6, 1.0)]) == 4


def test_a_level_that_dies_part_way_is_cut():
    # two edges at full speed: the clock ran for part of the level only
    assert lock_point.running_levels([(6, 1.0), (6, 1.0), (6, 1.0), (2, 1.0), (0, 0.0)]) == 3


def test_a_level_that_was_only_too_short_is_kept():
    # three edges at half the guessed speed: the level was too short, not stopped
    assert lock_point.running_levels([(6, 1.0), (6, 1.0), (3, 0.5), (6, 1.0)]) == 4


def test_a_clock_that_starts_again_or_never_runs_fails():
    with pytest.raises(lock_point.BenchError):
        lock_point.running_levels([(6, 1.0), (6, 1.0), (6, 1.0), (0, 0.0), (6, 1.0)])
    with pytest.raises(lock_point.BenchError):
        lock_point.running_levels([(0, 0.0), (6, 1.0), (6, 1.0), (6, 1.0)])
    with pytest.raises(lock_point.BenchError):
        lock_point.running_levels([(6, 1.0), (6, 1.0), (0, 0.0), (0, 0.0)])
