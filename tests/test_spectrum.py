import numpy as np
import pytest

from meas import spectrum


def band_pass(frequency, midband, low_hz, high_hz):
    s = 1j * frequency
    return midband * (s / low_hz) / (1 + s / low_hz) / (1 + s / high_hz)


def test_flat_noise_integrates_to_root_bandwidth():
    frequency = np.logspace(5, 10, 251)
    density = np.full_like(frequency, 3e-9)
    assert spectrum.integrate_noise(frequency, density, 1e6, 1e9) == pytest.approx(3e-9 * np.sqrt(999e6), rel=1e-3)


def test_single_pole_noise_matches_the_closed_form():
    frequency = np.logspace(5, 10, 251)
    corner = 1e8
    density = 1e-8 / np.sqrt(1 + (frequency / corner) ** 2)
    expected = 1e-8 * np.sqrt(corner * (np.arctan(1e9 / corner) - np.arctan(1e6 / corner)))
    assert spectrum.integrate_noise(frequency, density, 1e6, 1e9) == pytest.approx(expected, rel=2e-3)


def test_noise_outside_the_sweep_or_negative_fails():
    frequency = np.logspace(6, 9, 31)
    with pytest.raises(ValueError):
        spectrum.integrate_noise(frequency, np.ones(31), 1e5, 1e9)
    with pytest.raises(ValueError):
        spectrum.integrate_noise(frequency, -np.ones(31), 1e6, 1e9)


def test_band_edges_and_midband():
    frequency = np.logspace(4, 10, 601)
    response = band_pass(frequency, 1e5, 2e6, 400e6)
    lower, upper = spectrum.band_edges(frequency, response, 30e6)
    assert lower == pytest.approx(2e6, rel=0.03)
    assert upper == pytest.approx(400e6, rel=0.03)
    assert spectrum.decibels(spectrum.at_frequency(frequency, response, 30e6)) == pytest.approx(100.0, abs=0.05)
    assert spectrum.decibels(spectrum.at_frequency(frequency, response, 400e6)) == pytest.approx(97.0, abs=0.1)


def test_band_that_never_falls_fails():
    frequency = np.logspace(6, 9, 31)
    with pytest.raises(ValueError):
        spectrum.band_edges(frequency, np.ones(31), 30e6)
    with pytest.raises(ValueError):
        spectrum.at_frequency(frequency, np.ones(31), 2e9)
