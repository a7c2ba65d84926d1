"""Noise estimates from .noise: the rate of false STOP edges and the probability of a STOP."""

import math
import statistics

import numpy as np

from meas import spectrum

BAND_HZ = (1e6, 1e9)


def crossing_rate(frequency, density, level, band=BAND_HZ):
    """Rms, nu0 and log10 of Rice's rate of upward crossings of level by Gaussian noise of one-sided
    density (per root hertz) within band."""
    if level <= 0:
        raise ValueError(f"the level {level:g} does not lie above the mean")
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not np.all(density > 0):
        raise ValueError("the noise density must be positive")
    sigma = spectrum.integrate_noise(frequency, density, *band)

    # the second moment is the same integral of f times the density
    nu0 = spectrum.integrate_noise(frequency, frequency * density, *band) / sigma
    log10_rate = math.log10(nu0) - level ** 2 / (2 * sigma ** 2) / math.log(10)
    return sigma, nu0, log10_rate


def log10_tail(z):
    """log10 of the chance that a standard normal variable lies above z."""
    tail = 0.5 * math.erfc(z / math.sqrt(2))
    if tail > 1e-300:
        return math.log10(tail)

    # beyond the range of a double, the first terms of the asymptotic series
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi)) + math.log1p(-1 / z ** 2)) / math.log(10)


def log10_stop(amplitude, threshold, spread):
    """log10 of the chance that a return of amplitude gives a STOP, for a threshold of normal spread."""
    if not spread > 0:
        raise ValueError("the spread must be positive")
    return log10_tail((threshold - amplitude) / spread)


def log10_miss(amplitude, threshold, spread):
    """log10 of the chance that a return of amplitude gives no STOP."""
    if not spread > 0:
        raise ValueError("the spread must be positive")
    return log10_tail((amplitude - threshold) / spread)


def amplitude_at(probability, threshold, spread):
    """Return amplitude that gives a STOP with the given probability."""
    if not 0 < probability < 1:
        raise ValueError(f"{probability} is not a probability")
    return statistics.NormalDist(threshold, spread).inv_cdf(probability)
