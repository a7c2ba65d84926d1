"""Figures of the pulse testbench: edges for each return, delays, walk, STOP width, levels."""

import numpy as np

from meas import edges, waves

AMPLITUDES = {"1u5": 1.5e-6, "5u": 5e-6, "300u": 300e-6}


def find_pulses(time, current, active_level=0.2e-6):
    """Start, half-height time and peak of each input pulse, in order."""
    active = current > active_level
    starts = np.nonzero(active[1:] & ~active[:-1])[0] + 1
    ends = np.nonzero(~active[1:] & active[:-1])[0] + 1
    if active[0] or len(starts) != len(ends):
        raise waves.WaveError("input pulses are cut by the ends of the run")
    pulses = []
    for start, end in zip(starts, ends):
        peak = current[start:end].max()
        half = edges.rising_edges(time[start - 1:end], current[start - 1:end], 0.5 * peak, 0.25 * peak)
        pulses.append((time[start - 1], half[0], peak))
    return pulses


def label(peak):
    name = min(AMPLITUDES, key=lambda key: abs(np.log(peak / AMPLITUDES[key])))
    if abs(peak / AMPLITUDES[name] - 1) > 0.05:
        raise waves.WaveError(f"a pulse of {peak:.3g} A matches no amplitude of the bench")
    return name


def measure(table):
    time = waves.scale(table)
    swing = float(np.median(np.real(waves.column(table, "vdd"))))
    current = np.real(waves.column(table, "iin"))
    stop = np.real(waves.column(table, "stop"))
    shaper_in = np.real(waves.column(table, "g2_out"))
    summing = np.real(waves.column(table, "g2_sum"))
    supply = np.real(waves.column(table, "vldo"))

    pulses = find_pulses(time, current)
    names = [label(peak) for _, _, peak in pulses]
    if sorted(names) != sorted(AMPLITUDES):
        raise waves.WaveError(f"expected one pulse of each amplitude, found {names}")

    figures = {}
    stop_edges = edges.logic_edges(time, stop, swing)
    bounds = [0.0] + [start for start, _, _ in pulses[1:]] + [time[-1] + 1]
    for index, (name, (start, half, _)) in enumerate(zip(names, pulses)):
        window_start = 0.0 if index == 0 else start
        inside = stop_edges[(stop_edges >= window_start) & (stop_edges < bounds[index + 1])]
        figures[f"edges_{name}"] = len(inside)
        after = inside[inside >= half]
        if len(after):
            figures[f"delay_{name}_ns"] = (after[0] - half) * 1e9

    if "delay_5u_ns" in figures and "delay_300u_ns" in figures:
        figures["walk_ns"] = figures["delay_5u_ns"] - figures["delay_300u_ns"]

    shortest = edges.shortest_pulse(time, stop, swing)
    if shortest is not None:
        figures["stop_min_width_ns"] = shortest * 1e9

    first = pulses[0][0]
    quiet = (time > 0.5 * first) & (time < first)
    rest = float(shaper_in[quiet].mean())
    # gain 2's input bias stands for the trip point of the shaper's like units; it reads
    # low by the offset drop over one plus the inverter gain, about 15 mV
    trip = float(summing[quiet].mean())
    figures["rest_v"] = rest
    figures["trip_v"] = trip
    figures["vldo_v"] = float(supply[quiet].mean())

    start_5u = pulses[names.index("5u")][0]
    window = (time >= start_5u) & (time < start_5u + 30e-9)
    peak = float(shaper_in[window].max())
    figures["peak_5u_v"] = peak
    figures["threshold_ua"] = 5.0 * (trip - rest) / (peak - rest)
    return figures


if __name__ == "__main__":
    waves.post(measure, "pulse.txt")
