import numpy as np
import pytest

from bench import model as bench

SWING = 1.8


def trapezoid(time, start, amplitude):
    return amplitude * np.clip(np.minimum((time - start) / 0.5e-9, (start + 3e-9 - time) / 0.5e-9), 0, 1)


def high(time, start, end):
    return SWING * ((time >= start) & (time < end))


def threshold_at(level, widths=None, lose=False):
    """A run for search() whose returns give STOP from level up, with STOP widths from widths(amplitude)."""
    calls = []

    def run(name, amplitudes):
        calls.append(list(amplitudes))
        results = [(amplitude >= level, widths(amplitude) if widths and amplitude >= level else None)
                   for amplitude in amplitudes]
        return results[:-1] if lose else results

    return run, calls


def test_search_finds_the_threshold_by_count():
    run, calls = threshold_at(2.7, widths=lambda amplitude: 1e-9 * amplitude)
    threshold, width = bench.search(run, (4, 5, 5))
    assert threshold == pytest.approx(2.7, rel=0.02)
    assert [len(amplitudes) for amplitudes in calls] == [4, 5, 5]
    assert calls[0][0] == pytest.approx(bench.THRESHOLD_BRACKET_UA[0])
    assert calls[0][-1] == pytest.approx(bench.THRESHOLD_BRACKET_UA[1])
    least = min(amplitude for amplitudes in calls for amplitude in amplitudes if amplitude >= 2.7)
    assert width == pytest.approx(1e-9 * least)
    assert least / 2.7 < 1.04


def test_search_tells_a_low_threshold_from_a_high_one():
    low, _ = bench.search(threshold_at(0.8)[0], (4, 5, 5))
    high_threshold, _ = bench.search(threshold_at(6.0)[0], (4, 5, 5))
    assert low == pytest.approx(0.8, rel=0.02)
    assert high_threshold == pytest.approx(6.0, rel=0.02)


@pytest.mark.parametrize("level", [0.1, 20.0])
def test_search_outside_its_bracket_fails(level):
    with pytest.raises(ValueError):
        bench.search(threshold_at(level)[0], (4, 5, 5))


def test_search_that_loses_a_return_fails():
    with pytest.raises(ValueError):
        bench.search(threshold_at(2.7, lose=True)[0], (4, 5, 5))


def test_firing_and_width_of_each_return():
    time = np.arange(0, 200e-9, 10e-12)
    current = trapezoid(time, 40e-9, 2e-6) + trapezoid(time, 90e-9, 3e-6) + trapezoid(time, 140e-9, 8e-6)
    stop = high(time, 93e-9, 94.5e-9) + high(time, 142.5e-9, 145.1e-9)
    results = bench.firing(time, current, stop, SWING)
    assert [fired for fired, _ in results] == [False, True, True]
    assert results[0][1] is None
    assert results[1][1] == pytest.approx(1.5e-9, abs=0.02e-9)
    assert results[2][1] == pytest.approx(2.6e-9, abs=0.02e-9)


def test_ladder_inside_a_bracket_leaves_out_its_ends():
    inside = bench.ladder(2.0, 4.0, 3, True)
    assert len(inside) == 3
    assert 2.0 < inside[0] < inside[-1] < 4.0
    assert bench.ladder(2.0, 4.0, 3, False) == pytest.approx([2.0, 2 * np.sqrt(2), 4.0])
