"""Figures of a train of returns with the input noise injected: STOP edges of each return, false STOP edges
between returns, and the rms of the shaper input when no return is sent."""

import numpy as np

from meas import edges, pulse, waves

# a STOP edge within 20 ns of the start of a return is that return's
WINDOW_S = 20e-9
SETTLE_S = 50e-9
AMPLITUDE_TOLERANCE = 0.02


def rms(time, value):
    """Rms about the mean, weighted by the time steps of the run."""
    span = time[-1] - time[0]
    mean = np.trapezoid(value, time) / span
    return float(np.sqrt(np.trapezoid((value - mean) ** 2, time) / span))


def measure(table):
    """Figures of the run, and the time and width in ns of each false STOP."""
    time = waves.scale(table)
    swing = float(np.median(np.real(waves.column(table, "vdd"))))
    current = np.real(waves.column(table, "iin"))
    stop = np.real(waves.column(table, "stop"))
    shaper_in = np.real(waves.column(table, "g2_out"))

    # a pulse still high at the end would be left out of the widths
    if stop[-1] >= 0.5 * swing:
        raise waves.WaveError("STOP is still high at the end of the run")

    returns = pulse.find_pulses(time, current)
    peaks = np.array([peak for _, _, peak in returns])
    if len(peaks) and np.any(np.abs(peaks / np.median(peaks) - 1) > AMPLITUDE_TOLERANCE):
        raise waves.WaveError(f"the returns are not of one amplitude ({peaks.min():.3g} to {peaks.max():.3g} A)")
    starts = np.array([start for start, _, _ in returns])
    if np.any(np.diff(starts) < WINDOW_S):
        raise waves.WaveError("two returns lie closer than the window of a return")
    if len(starts) and starts[-1] + WINDOW_S > time[-1]:
        raise waves.WaveError("the run ends within the window of its last return")

    rises = edges.logic_edges(time, stop, swing)
    pulses = edges.high_intervals(time, stop, swing)
    owners = [np.nonzero((rise >= starts) & (rise < starts + WINDOW_S))[0] for rise in rises]
    counts = np.zeros(len(starts), dtype=int)
    for owner in owners:
        counts[owner] += 1

    def width(rise):
        match = pulses[np.abs(pulses[:, 0] - rise) < 1e-12]
        if len(match) != 1:
            raise waves.WaveError(f"the STOP edge at {rise * 1e9:.3f} ns starts no whole pulse")
        return float(match[0, 1] - match[0, 0])

    figures = {"returns": len(starts)}
    if len(starts):
        figures["amplitude_ua"] = float(np.median(peaks)) * 1e6
        figures["none"] = int(np.count_nonzero(counts == 0))
        figures["one"] = int(np.count_nonzero(counts == 1))
        figures["two_or_more"] = int(np.count_nonzero(counts >= 2))
        taken = [width(rise) for rise, owner in zip(rises, owners) if len(owner)]
        if taken:
            figures["shortest_stop_ns"] = min(taken) * 1e9
    else:
        settled = time >= SETTLE_S
        figures["shaper_rms_mv"] = rms(time[settled], shaper_in[settled]) * 1e3

    false_stops = [(rise * 1e9, width(rise) * 1e9) for rise, owner in zip(rises, owners) if not len(owner)]
    figures["false_stops"] = len(false_stops)
    return figures, false_stops
