import pytest

from coreclock.calibration import Plant, PlantError, end_lock, lock_points
from model.sequencer import gain_code

TAPS = [0.75, 0.82, 0.89]
RAILS = [0.70 + 0.02 * i for i in range(13)]
GAIN = 3.0                                  # relative gain, 1/V


def ring(top_hz, offsets=(0.0, 0.0, 0.0), bands=8, step=1.22):
    """Bands that run at top_hz / step ** (7 - band) at 0.82 V, straight in the rail."""
    frequencies = []
    for band in range(bands):
        centre = top_hz / step ** (7 - band)
        frequencies.append([centre * (1 + GAIN * (rail - 0.82)) for rail in RAILS])
    return Plant(TAPS, [RAILS] * bands, frequencies, [list(offsets)] * bands)


# FREQUENCY AND LOCK VOLTAGE
def test_lock_voltage_of_a_straight_band():
    plant = ring(1.0e9)
    # band 7 at 1.0 GHz and 3 /V: 1.06 GHz at 0.82 + 0.06 / 3 = 0.84 V
    assert plant.lock_vctrl(7, 1.06e9) == pytest.approx(0.84, abs=2e-4)


def test_a_positive_rail_offset_lowers_the_lock_voltage():
    plain = ring(1.0e9).lock_vctrl(7, 1.06e9)
    raised = ring(1.0e9, offsets=(0.01, 0.01, 0.01)).lock_vctrl(7, 1.06e9)
    assert raised - plain == pytest.approx(-0.01, abs=2e-4)


def test_offset_is_interpolated_between_the_presets():
    plant = ring(1.0e9, offsets=(0.0, 0.0, -0.03))
    assert plant.rail(7, 0.855) == pytest.approx(0.855 - 0.015, abs=1e-9)
    assert plant.rail(7, 0.95) == pytest.approx(0.95 - 0.03, abs=1e-9)
    assert plant.rail(7, 0.70) == pytest.approx(0.70, abs=1e-9)


def test_frequency_outside_the_measured_rails_fails():
    plant = ring(1.0e9)
    with pytest.raises(PlantError):
        plant.ring_frequency(7, 0.69)
    with pytest.raises(PlantError):
        plant.lock_vctrl(7, 2.0e9)


def test_falling_or_short_tables_fail():
    with pytest.raises(PlantError):
        Plant(TAPS, [RAILS], [[1e9 - 1e6 * i for i in range(13)]], [[0, 0, 0]])
    with pytest.raises(PlantError):
        Plant(TAPS, [RAILS], [[1e9 + 1e6 * i for i in range(13)]], [[0, 0]])
    with pytest.raises(PlantError):
        Plant([0.82, 0.75, 0.89], [RAILS], [[1e9 + 1e6 * i for i in range(13)]], [[0, 0, 0]])


# CALIBRATION
def test_band_nearest_the_target_at_the_middle_preset():
    # bands at 0.82 V: band 7 1.00 GHz, band 6 0.820 GHz. N = 18 wants 900 MHz: band 6 is
    # 80 MHz short and band 7 100 MHz over, so band 6 is kept and locks above the middle preset
    points = [point for point in lock_points(ring(1.0e9), 425, divide_p=[9])]
    assert {point["band"] for point in points} == {6}
    assert points[0]["vctrl"] == pytest.approx(0.82 + (900 / 819.67 - 1) / GAIN, abs=5e-4)


def test_code_is_the_sequencers_at_the_lock_band():
    points = lock_points(ring(1.0e9), 425, divide_p=[10])
    # band 7 counts f / 2 over 64 reference cycles: 505.6, 640 and 774.4 at the three presets,
    # so a window gives 505 or 506, 640, and 774 or 775
    codes = {gain_code(low, 640, high, 10, 425) for low in (505, 506) for high in (774, 775)}
    assert {point["icode"] for point in points} == codes
    assert all(point["band"] == 7 and point["n"] == 20 for point in points)


def test_calibration_failure_fails():
    # band 7 runs at 0.968 GHz at the high preset, below the 1 GHz of N = 20, although it
    # would reach it at 0.903 V inside the measured rails
    plant = ring(0.8e9)
    assert plant.lock_vctrl(7, 1.0e9) == pytest.approx(0.82 + 0.25 / GAIN, abs=5e-4)
    with pytest.raises(PlantError, match="calibration fails at N = 20"):
        lock_points(plant, 425, divide_p=[10])


def test_end_lock_in_both_orders():
    low = {"n": 12, "band": 1, "icode": 40, "vctrl": 0.80}
    high = {"n": 18, "band": 2, "icode": 59, "vctrl": 0.95}
    assert end_lock([low, high]) is high
    assert end_lock([high, low]) is high
    assert end_lock([low, high], "lowest") is low
    assert end_lock([high, low], "lowest") is low
    with pytest.raises(ValueError):
        end_lock([])
    with pytest.raises(ValueError):
        end_lock([low], "middle")
