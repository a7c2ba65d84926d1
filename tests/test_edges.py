import numpy as np
import pytest

from meas import edges


def square(times, high_from, high_to, swing=1.8, rise=0.1e-9):
    value = np.zeros_like(times)
    for start, end in zip(high_from, high_to):
        value += np.clip((times - start) / rise, 0, 1) * np.clip((end - times) / rise, 0, 1)
    return swing * value


def test_counts_and_places_rising_edges():
    time = np.linspace(0, 100e-9, 10001)
    value = square(time, [10e-9, 50e-9], [20e-9, 60e-9])
    found = edges.logic_edges(time, value, 1.8)
    assert len(found) == 2
    assert found[0] == pytest.approx(10.05e-9, abs=2e-12)
    assert found[1] == pytest.approx(50.05e-9, abs=2e-12)


def test_falling_edges_are_not_rising():
    time = np.linspace(0, 100e-9, 10001)
    value = 1.8 - square(time, [10e-9], [20e-9])
    rising = edges.logic_edges(time, value, 1.8)
    falling = edges.falling_edges(time, value, 0.9, 1.08)
    assert len(rising) == 1 and rising[0] == pytest.approx(19.95e-9, abs=2e-12)
    assert len(falling) == 1 and falling[0] == pytest.approx(10.05e-9, abs=2e-12)


def test_chatter_above_rearm_counts_once():
    time = np.linspace(0, 10, 11)
    value = np.array([0, 1, 0.8, 1, 0.8, 1, 0.1, 1, 1, 1, 1]) * 1.8
    assert len(edges.logic_edges(time, value, 1.8)) == 2


def test_runt_below_half_is_no_edge():
    time = np.linspace(0, 10, 11)
    value = np.array([0, 0.4, 0, 0, 0, 0, 0, 0, 0, 0, 0]) * 1.8
    assert len(edges.logic_edges(time, value, 1.8)) == 0


def test_signal_starting_high_counts_no_edge_until_rearmed():
    time = np.linspace(0, 4, 5)
    value = np.array([1.8, 1.8, 0.0, 1.8, 1.8])
    found = edges.logic_edges(time, value, 1.8)
    assert len(found) == 1 and found[0] == pytest.approx(2.5)


def test_count_between_is_half_open():
    assert edges.count_between([1.0, 2.0, 3.0], 1.0, 3.0) == 2


def test_bad_levels_and_lengths_fail():
    with pytest.raises(ValueError):
        edges.rising_edges([0, 1], [0, 1], 0.5, 0.6)
    with pytest.raises(ValueError):
        edges.rising_edges([0, 1, 2], [0, 1], 0.5, 0.4)
