import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import nnls

from coreclock.waves import WaveformError, read_table


# NGSPICE OUTPUT

def read_wrdata(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale set."""
    return read_table(path, min_rows=2)


def read_noise(path, vector="onoise_spectrum"):
    """Frequency and one-sided PSD in V^2/Hz from a wrdata dump of a .noise spectrum."""
    columns = read_wrdata(path)
    if "frequency" not in columns or vector not in columns:
        raise WaveformError(f"{path}: needs columns frequency and {vector}")
    freq = columns["frequency"]
    density = columns[vector]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise WaveformError(f"{path}: frequency must be positive and rising")
    if np.any(density <= 0):
        raise WaveformError(f"{path}: {vector} must be positive")
    # ngspice writes the spectrum in V/sqrt(Hz)
    return freq, density**2



# TIMING NOISE AT THE CROSSING

def timing_psd(voltage_psd, slope):
    """S_t = S_v / lambda^2, equation 1 of Terrovitis, Simulating the Phase
    Noise Contribution of the Divider in a Phase Lock Loop."""
    if slope == 0 or not math.isfinite(slope):
        raise ValueError(f"slope {slope} V/s gives no timing noise")
    return np.asarray(voltage_psd, dtype=float) / slope**2


def fit_white_flicker(freq, psd, band, tolerance=0.25):
    """White level A and flicker coefficient B of psd ~ A + B/f over band.

    The fit weighs every point by its own level so the white floor is not
    lost under the flicker part. A fit that misses a point in the band by
    more than tolerance (relative) fails.
    """
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 4:
        raise WaveformError(f"fewer than four points between {band[0]} and {band[1]} Hz")
    f, s = freq[inside], psd[inside]

    basis = np.column_stack([1 / s, 1 / (f * s)])
    (white, flicker), _ = nnls(basis, np.ones_like(f))
    error = np.max(np.abs((white + flicker / f) / s - 1))
    if error > tolerance:
        raise WaveformError(f"A + B/f misses the spectrum by {error:.0%} in the fit band")
    return float(white), float(flicker)


def sampled_white(freq, psd, edge_rate, white):
    """White level of the spectrum as seen once per edge at edge_rate.

    .noise gives a continuous spectrum, while equation 1 takes the noise
    sampled at the crossing. Sampling folds everything above edge_rate/2
    onto the baseband (equation 4 with every alias), which adds a flat
    (2/edge_rate) times the noise power above edge_rate/2.
    """
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    nyquist = edge_rate / 2
    if freq[0] > nyquist or freq[-1] < 100 * nyquist:
        raise WaveformError("sweep must run from below edge_rate/2 to 100 times above it")

    above = freq > nyquist
    log_f = np.log(np.concatenate([[nyquist], freq[above]]))
    level = np.exp(np.interp(np.log(nyquist), np.log(freq), np.log(psd)))
    power_density = np.concatenate([[level], psd[above]]) * np.exp(log_f)
    power = np.trapezoid(power_density, log_f)

    # The tail beyond the sweep falls at least as 1/f^2 and holds psd*f at most
    tail = psd[-1] * freq[-1]
    if tail > 0.01 * power:
        raise WaveformError("noise has not rolled off by the end of the sweep")
    return white + 2 * power / edge_rate


def integrated_power(freq, psd):
    """Noise power of a swept spectrum, trapezoidal in log frequency."""
    freq = np.asarray(freq, dtype=float)
    return float(np.trapezoid(np.asarray(psd) * freq, np.log(freq)))


# FOLDING AND THE OUTPUT

@dataclass(frozen=True)
class TimingNoise:
    white: float    # s^2/Hz, one-sided
    flicker: float  # s^2, density flicker/f

    def density(self, offset):
        return self.white + self.flicker / offset

    def folded(self, ratio):
        """After a divide by ratio: the white part aliases up by the ratio
        (equation 9), the flicker part is left as it is (equation 7)."""
        if ratio < 1:
            raise ValueError(f"division ratio {ratio} below 1")
        return TimingNoise(self.white * ratio, self.flicker)

    def jitter(self, f_low=10e3, f_high=25e6):
        """rms timing error in s over f_low to f_high."""
        if not 0 < f_low < f_high:
            raise ValueError(f"band {f_low} to {f_high} Hz")
        return math.sqrt(self.white * (f_high - f_low) + self.flicker * math.log(f_high / f_low))

    def phase_noise(self, f_out, offset):
        """In-band single-sideband phase noise at the output in dBc/Hz.

        Equation 6 turns the timing PSD at the reference into output phase,
        (2 pi f_out)^2 S_t, the same as N^2 times equation 5. Half of the
        one-sided phase PSD is the single-sideband level.
        """
        return 10 * math.log10((2 * math.pi * f_out) ** 2 * self.density(offset) / 2)


def edge_timing_noise(freq, voltage_psd, slope, edge_rate, band):
    """Timing noise of one edge at its own rate, before any later division."""
    white, flicker = fit_white_flicker(freq, voltage_psd, band)
    white = sampled_white(freq, voltage_psd, edge_rate, white)
    return TimingNoise(float(timing_psd(white, slope)), float(timing_psd(flicker, slope)))
