"""Edge counting on logic waveforms."""

import numpy as np


def rising_edges(time, value, level, rearm):
    """Times where value rises through level, counted again only after it fell below rearm."""
    if rearm >= level:
        raise ValueError("rearm must lie below level")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise ValueError("time and value must be equal and longer than one point")

    edges = []
    armed = value[0] < level
    for index in range(1, len(value)):
        if armed and value[index - 1] < level <= value[index]:
            share = (level - value[index - 1]) / (value[index] - value[index - 1])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
            armed = False
        elif not armed and value[index] < rearm:
            armed = True
    return np.array(edges)


def falling_edges(time, value, level, rearm):
    """Times where value falls through level, counted again only after it rose above rearm."""
    return rising_edges(time, -np.asarray(value, dtype=float), -level, -rearm)


def count_between(edges, start, end):
    edges = np.asarray(edges)
    return int(np.count_nonzero((edges >= start) & (edges < end)))


def logic_edges(time, value, swing):
    """Rising edges through half the swing, re-armed below 40 % of it."""
    return rising_edges(time, value, 0.5 * swing, 0.4 * swing)


def high_intervals(time, value, swing):
    """Start and end of each stretch above half the swing; a stretch cut by an end of the run is left out."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) != len(value) or len(time) < 2:
        raise ValueError("time and value must be equal and longer than one point")

    level = 0.5 * swing
    above = value >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - value[changes]) / (value[changes + 1] - value[changes])
    crossings = time[changes] + share * (time[changes + 1] - time[changes])
    if above[0]:
        crossings = crossings[1:]
    return np.array([(start, end) for start, end in zip(crossings[0::2], crossings[1::2])]).reshape(-1, 2)


def shortest_pulse(time, value, swing):
    """Width of the shortest whole pulse above half the swing, or None if there is none."""
    intervals = high_intervals(time, value, swing)
    if len(intervals) == 0:
        return None
    return float(np.min(intervals[:, 1] - intervals[:, 0]))
