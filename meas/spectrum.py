"""Small-signal figures from ac and noise sweeps."""

import numpy as np


def at_frequency(frequency, response, target):
    """Complex response at target, interpolated in log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise ValueError(f"{target:g} Hz lies outside the sweep")
    log_f = np.log(frequency)
    response = np.asarray(response, dtype=complex)
    real = np.interp(np.log(target), log_f, response.real)
    imaginary = np.interp(np.log(target), log_f, response.imag)
    return complex(real, imaginary)


def decibels(value):
    return 20.0 * np.log10(np.abs(value))


def band_edges(frequency, response, reference_hz, drop_db=3.0):
    """Lower and upper frequencies where |response| falls drop_db below its value at reference_hz."""
    frequency = np.asarray(frequency, dtype=float)
    level = decibels(np.asarray(response, dtype=complex))
    floor = decibels(at_frequency(frequency, response, reference_hz)) - drop_db
    centre = int(np.searchsorted(frequency, reference_hz))

    def crossing(indices):
        for index in indices:
            if level[index] < floor <= level[index + 1] or level[index + 1] < floor <= level[index]:
                share = (floor - level[index]) / (level[index + 1] - level[index])
                low, high = np.log(frequency[index]), np.log(frequency[index + 1])
                return float(np.exp(low + share * (high - low)))
        raise ValueError(f"|response| never falls {drop_db} dB below its value at {reference_hz:g} Hz")

    lower = crossing(range(centre - 1, -1, -1))
    upper = crossing(range(centre, len(frequency) - 1))
    return lower, upper


def integrate_noise(frequency, density, low, high):
    """Rms value of a spectral density (per root hertz) between low and high."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9):
        raise ValueError("integration range lies outside the sweep")
    if np.any(density < 0):
        raise ValueError("negative noise density")
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate(([low], frequency[inside], [high]))
    # density squared is near a power law between points, so interpolate it in log-log
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300) ** 2)))
    return float(np.sqrt(np.trapezoid(power, grid)))
