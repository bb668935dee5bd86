import numpy as np

from model.params import REFERENCE_HZ
from coreclock.worst import worst
from model.sequencer import picks

DIVIDE_P = [6, 7, 8, 9, 10]
SOLVE_STEP_V = 0.5e-3


class PlantError(RuntimeError):
    pass


class Plant:
    """The ring as the sequencer's counts see it: frequency against the filter voltage.

    rails and frequencies hold each band's measured points, and offsets each band's rail
    less the filter voltage at the low, middle and high preset, from the regulator with
    that band's load.
    """

    def __init__(self, taps, rails, frequencies, offsets):
        if len(taps) != 3 or not taps[0] < taps[1] < taps[2]:
            raise PlantError(f"presets {taps} do not rise")
        if not len(rails) == len(frequencies) == len(offsets):
            raise PlantError("rails, frequencies and offsets must hold the same bands")
        self.presets_v = [float(tap) for tap in taps]
        self.reg_offset_v = 0.0
        self.rails = [np.asarray(row, dtype=float) for row in rails]
        self.frequencies = [np.asarray(row, dtype=float) for row in frequencies]
        self.offsets = [np.asarray(row, dtype=float) for row in offsets]
        for band, (rail, frequency, offset) in enumerate(zip(self.rails, self.frequencies, self.offsets)):
            if rail.size < 2 or rail.size != frequency.size or offset.size != 3:
                raise PlantError(f"band {band} has {rail.size} rails, {frequency.size} frequencies "
                                 f"and {offset.size} offsets")
            if np.any(np.diff(rail) <= 0) or np.any(np.diff(frequency) <= 0):
                raise PlantError(f"band {band}: rail and frequency must both rise")

    def rail(self, band, vctrl):
        """Rail for a filter voltage, with the offset interpolated between the presets."""
        return vctrl + float(np.interp(vctrl, self.presets_v, self.offsets[band]))

    def ring_frequency(self, band, vctrl):
        rail = self.rail(band, vctrl)
        rails = self.rails[band]
        if not rails[0] <= rail <= rails[-1]:
            raise PlantError(f"band {band}: rail {rail:.4f} V lies outside the measured "
                             f"{rails[0]:.4f} to {rails[-1]:.4f} V")
        return float(np.interp(rail, rails, self.frequencies[band]))

    def lock_vctrl(self, band, frequency_hz):
        """Filter voltage at which the band runs at the frequency."""
        low = self.rails[band][0] - self.offsets[band].min()
        high = self.rails[band][-1] - self.offsets[band].max()
        grid = np.arange(low, high, SOLVE_STEP_V)
        inside = [v for v in grid if self.rails[band][0] <= self.rail(band, v) <= self.rails[band][-1]]
        if len(inside) < 2:
            raise PlantError(f"band {band} has no measured filter voltage")
        values = np.array([self.ring_frequency(band, v) for v in inside])
        if not values[0] <= frequency_hz <= values[-1]:
            raise PlantError(f"band {band} runs at {values[0] / 1e6:.1f} to {values[-1] / 1e6:.1f} MHz "
                             f"over the measured rails, not at {frequency_hz / 1e6:.1f} MHz")
        return float(np.interp(frequency_hz, values, inside))


def lock_points(plant, k, divide_p=DIVIDE_P):
    """Every (N, band, icode, vctrl) in which calibration can leave the loop, over every window phase."""
    points = []
    for p in divide_p:
        for pick in picks(plant, p, k):
            if pick.cal_fail:
                raise PlantError(f"calibration fails at N = {2 * p}")
            frequency = 2 * p * REFERENCE_HZ
            points.append({"n": 2 * p, "band": pick.band, "icode": pick.icode,
                           "vctrl": plant.lock_vctrl(pick.band, frequency)})
    if not points:
        raise PlantError("no lock point")
    return points


def end_lock(points, end="highest"):
    """The lock point with the highest or the lowest filter voltage; on a tie the first one listed."""
    limits = {"highest": "max", "lowest": "min"}
    if end not in limits:
        raise ValueError(f"end must be highest or lowest, not {end!r}")
    labelled = [(str(index), point["vctrl"]) for index, point in enumerate(points)]
    return points[int(worst(labelled, limits[end])[0])]
