import numpy as np
import pytest

from meas import cycles, settle


def test_mean_over_whole_cycles_of_a_pulsed_current():
    period = 8e-9
    time = np.linspace(0, 80e-9, 80001)
    current = 1e-6 + np.where((time % period) < 2e-9, 40e-6, 0.0)
    mean = cycles.mean_over_cycles(time, current, 8e-9, period, 5)
    assert mean == pytest.approx(11e-6, rel=1e-3)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        cycles.mean_over_cycles(time, np.ones(11), 5e-9, 8e-9, 1)
    with pytest.raises(ValueError):
        cycles.mean_over_cycles(time, np.ones(11), 0, 8e-9, 0)


def test_settle_time_of_two_exponentials_takes_the_slower_in_either_order():
    time = np.linspace(0, 2e-6, 20001)
    fast = 1.4 * (1 - np.exp(-time / 50e-9))
    slow = 0.7 * (1 - np.exp(-time / 200e-9))
    expected = 200e-9 * np.log(0.7 / 0.01)
    for waves in ([fast, slow], [slow, fast]):
        found = settle.settle_time(time, waves, 0.0, 2e-6, 0.01)
        assert found == pytest.approx(expected, rel=0.01)


def test_settle_time_counts_from_start():
    time = np.linspace(0, 2e-6, 20001)
    wave = np.where(time < 1e-6, 0.0, 1.0 - np.exp(-(time - 1e-6) / 100e-9))
    found = settle.settle_time(time, [wave], 1e-6, 2e-6, 0.01)
    assert found == pytest.approx(100e-9 * np.log(100), rel=0.01)


def test_settle_needs_an_ordered_window_and_waves():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        settle.settle_time(time, [time], 0.8, 0.2, 0.01)
    with pytest.raises(ValueError):
        settle.settle_time(time, [], 0.0, 1.0, 0.01)
