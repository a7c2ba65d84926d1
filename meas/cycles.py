"""Averages over whole clock cycles."""

import numpy as np


def mean_over_cycles(time, value, start, period, cycles):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if cycles < 1 or period <= 0:
        raise ValueError("need at least one cycle of positive period")
    end = start + cycles * period
    if start < time[0] or end > time[-1]:
        raise ValueError(f"window {start:.4g}..{end:.4g} s lies outside the run {time[0]:.4g}..{time[-1]:.4g} s")

    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    samples = np.interp(grid, time, value)
    return float(np.trapezoid(samples, grid) / (end - start))
