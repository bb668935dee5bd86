import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from coreclock.worst import worst  # noqa: E402


@pytest.mark.parametrize("figures", [
    {"ss_hot": 12.5, "tt": 9.0},
    {"tt": 9.0, "ss_hot": 12.5},
])
def test_max_limit_picks_the_largest(figures):
    assert worst(figures, "max") == ("ss_hot", 12.5)


@pytest.mark.parametrize("figures", [
    {"ff_cold": 1.31, "tt": 1.45},
    {"tt": 1.45, "ff_cold": 1.31},
])
def test_min_limit_picks_the_smallest(figures):
    assert worst(figures, "min") == ("ff_cold", 1.31)


@pytest.mark.parametrize("figures", [
    [("tt", 4.0), ("ss_hot", -7.5)],
    [("ss_hot", -7.5), ("tt", 4.0)],
])
def test_magnitude_keeps_the_sign(figures):
    assert worst(figures, "magnitude") == ("ss_hot", -7.5)


@pytest.mark.parametrize("figures", [
    [("tt", -4.0), ("ss_hot", 7.5)],
    [("ss_hot", 7.5), ("tt", -4.0)],
])
def test_magnitude_with_the_positive_one_larger(figures):
    assert worst(figures, "magnitude") == ("ss_hot", 7.5)


def test_negative_values_against_a_max_limit():
    assert worst({"a": -3.0, "b": -1.0}, "max") == ("b", -1.0)
    assert worst({"b": -1.0, "a": -3.0}, "min") == ("a", -3.0)


@pytest.mark.parametrize("figures, limit", [
    ({}, "max"),
    ({"tt": float("nan"), "ss_hot": 1.0}, "max"),
    ({"tt": float("inf")}, "min"),
    ({"tt": None}, "max"),
    ({"tt": True}, "max"),
    ({"tt": "fast"}, "min"),
    ({"tt": 1.0}, "largest"),
])
def test_undecided_input_fails(figures, limit):
    with pytest.raises(ValueError):
        worst(figures, limit)
