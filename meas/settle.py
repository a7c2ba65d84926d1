"""Settling of self-biased nodes after enable."""

import numpy as np


def settle_time(time, waves, start, reference, tolerance):
    """Time after start at which every wave stays within tolerance of its value at reference."""
    time = np.asarray(time, dtype=float)
    if not time[0] <= start < reference <= time[-1]:
        raise ValueError("start and reference must lie inside the run, start first")
    if not waves:
        raise ValueError("no waves to judge")

    window = (time >= start) & (time <= reference)
    latest = start
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        final = np.interp(reference, time, wave)
        outside = window & (np.abs(wave - final) > tolerance)
        if np.any(outside):
            latest = max(latest, time[np.nonzero(outside)[0][-1]])
    return latest - start
