import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from meas import loop, waves
from probe_model import probe_runs

CASES = pathlib.Path(__file__).parent / "cases"


def two_pole(frequency, gain, first_hz, second_hz):
    s = 1j * frequency
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def test_return_ratio_of_a_loaded_inverting_amplifier():
    frequency = np.logspace(3, 10, 141)
    forward = -two_pole(frequency, 1000.0, 1e5, 1e9)
    voltage_a, voltage_b, current = probe_runs(forward, 2e3, 8e3 / (1 + 1j * frequency / 5e8))
    expected = -forward * (8e3 / (1 + 1j * frequency / 5e8)) / (2e3 + 8e3 / (1 + 1j * frequency / 5e8))
    assert np.allclose(loop.return_ratio(voltage_a, voltage_b, current), expected, rtol=1e-9)


def test_phase_margin_of_a_two_pole_loop():
    frequency = np.logspace(3, 11, 801)
    ratio = two_pole(frequency, 1000.0, 1e5, 1e8)
    crossing = frequency[np.argmin(np.abs(np.abs(ratio) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e5) + np.arctan(crossing / 1e8))
    assert loop.phase_margin(frequency, ratio) == pytest.approx(expected, abs=0.5)
    assert loop.phase_margin(frequency, ratio) == pytest.approx(51.8, abs=0.5)


def test_least_margin_is_taken_whichever_crossing_comes_first():
    frequency = np.logspace(6, 10, 4001)
    phase_late = np.where(frequency < 1e8, -60.0, -150.0)
    phase_early = np.where(frequency < 1e8, -150.0, -60.0)
    magnitude = np.where(frequency < 3e7, 2.0, np.where(frequency < 3e8, 0.5, np.where(frequency < 1e9, 2.0, 0.5)))
    for phase, expected in ((phase_late, 30.0), (phase_early, 30.0)):
        ratio = magnitude * np.exp(1j * np.radians(phase))
        ratio[0] = 2.0
        assert loop.phase_margin(frequency, ratio) == pytest.approx(expected, abs=1.0)


def test_positive_feedback_and_no_crossing_fail():
    frequency = np.logspace(3, 9, 61)
    with pytest.raises(ValueError):
        loop.phase_margin(frequency, -two_pole(frequency, 100.0, 1e5, 1e7))
    with pytest.raises(ValueError):
        loop.phase_margin(frequency, two_pole(frequency, 0.5, 1e5, 1e7))
    with pytest.raises(ValueError):
        loop.phase_margin(frequency[::-1], two_pole(frequency, 100.0, 1e5, 1e7))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice missing")
def test_probe_deck_gives_the_known_loop_gain(tmp_path):
    subprocess.run(["ngspice", "-b", str(CASES / "tian_probe.sp")], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    table = waves.read_table(tmp_path / "tian.txt")
    ratio = loop.return_ratio(table["probe_va"], table["probe_vb"], table["probe_ip"])
    assert abs(ratio[0]) == pytest.approx(9.0, rel=1e-3)
    assert abs(np.angle(ratio[0], deg=True)) < 1.0
    assert loop.unity_frequency(waves.scale(table), ratio) == pytest.approx(1.59e9, rel=0.05)
