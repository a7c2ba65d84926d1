"""Figures of the metastability testbench: one return against one edge of STOP_EN."""

import numpy as np

from meas import edges, waves

LEAD_NS = 8.0
RAIL = 0.1


def time_between(time, value, low, high):
    """Time that a piecewise-linear waveform spends strictly between low and high."""
    start, end = value[:-1], value[1:]
    bottom = np.minimum(start, end)
    top = np.maximum(start, end)
    span = top - bottom
    overlap = np.clip(np.minimum(top, high) - np.maximum(bottom, low), 0, None)
    flat = span == 0
    share = np.where(flat, ((start > low) & (start < high)).astype(float), overlap / np.where(flat, 1, span))
    return float(np.sum(share * np.diff(time)))


def settle_time(time, value, low, high):
    """Time at which the waveform leaves the band between low and high for good; None if it ends inside."""
    if low < value[-1] < high:
        return None
    start, end = value[:-1], value[1:]
    touches = (np.maximum(start, end) > low) & (np.minimum(start, end) < high)
    if not np.any(touches):
        return float(time[0])
    index = np.nonzero(touches)[0][-1]
    level = high if end[index] >= high else low
    share = (level - start[index]) / (end[index] - start[index])
    return float(time[index] + share * (time[index + 1] - time[index]))


def measure(table):
    time = waves.scale(table)
    signal = {name: np.real(waves.column(table, name)) for name in ("vdd", "stop", "mask", "stop_en", "sh_out", "iin")}
    swing = float(np.median(signal["vdd"]))
    level = 0.5 * swing

    # the one edge of STOP_EN
    rises = edges.logic_edges(time, signal["stop_en"], swing)
    falls = edges.falling_edges(time, signal["stop_en"], level, 0.6 * swing)
    if len(rises) + len(falls) != 1:
        raise waves.WaveError(f"STOP_EN has {len(rises)} rises and {len(falls)} falls, not one edge")
    rising = len(rises) == 1
    edge = float(rises[0] if rising else falls[0])
    begin = edge - LEAD_NS * 1e-9
    if begin < time[0]:
        raise waves.WaveError("the edge of STOP_EN comes too early in the run")
    window = time >= begin
    time = time[window]
    signal = {name: value[window] for name, value in signal.items()}

    # the return and its shaper edge
    current = signal["iin"]
    peak = float(current.max())
    if peak < 1e-6:
        raise waves.WaveError("no return after the start of the window")
    halves = edges.rising_edges(time, current, 0.5 * peak, 0.25 * peak)
    if len(halves) != 1 or current[0] >= 0.25 * peak:
        raise waves.WaveError("the window does not hold exactly one whole return")
    idle = float(signal["sh_out"][0])
    shaper = edges.falling_edges(time, signal["sh_out"], 0.5 * idle, 0.6 * idle)
    if len(shaper) != 1:
        raise waves.WaveError(f"the shaper output falls {len(shaper)} times, not once")

    figures = {
        "rising": int(rising),
        "return_offset_ns": (halves[0] - edge) * 1e9,
        "shaper_offset_ns": (shaper[0] - edge) * 1e9,
    }

    # STOP pulses
    stop = signal["stop"]
    if stop[0] >= level or stop[-1] >= level:
        raise waves.WaveError("STOP is high at an end of the window")
    pulses = edges.high_intervals(time, stop, swing)
    figures["stop_pulses"] = len(pulses)
    if len(pulses):
        figures["stop_width_ns"] = float(np.min(pulses[:, 1] - pulses[:, 0])) * 1e9
        figures["stop_delay_ns"] = (pulses[0, 0] - shaper[0]) * 1e9

    # MASK between the rails
    mask = signal["mask"]
    low, high = RAIL * swing, (1 - RAIL) * swing
    if low < mask[0] < high:
        raise waves.WaveError("MASK is not at a rail at the start of the window")
    figures["mask_transit_ns"] = time_between(time, mask, low, high) * 1e9
    settled = settle_time(time, mask, low, high)
    figures["mask_undecided"] = int(settled is None)
    if settled is not None:
        figures["mask_settle_ns"] = (max(settled, edge) - edge) * 1e9
        figures["mask_high"] = int(mask[-1] >= high)
    return figures


if __name__ == "__main__":
    waves.post(measure, "metastability.txt")
