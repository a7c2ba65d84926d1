"""Figures of the recovery testbench: a 5 uA return after an overload, and the input node's highest voltage."""

import numpy as np

from meas import edges, waves
from meas.pulse import find_pulses

REFERENCE = 5e-6
SETTLE_NS = 30.0

# name, amplitude of each return in order
CASES = (
    ("reference", (5e-6,)),
    ("300u_30ns", (300e-6, 5e-6)),
    ("1m_30ns", (1e-3, 5e-6)),
    ("70u_30ns", (70e-6, 5e-6)),
    ("5m", (5e-3,)),
    ("300u_20ns", (300e-6, 5e-6)),
    ("1m_20ns", (1e-3, 5e-6)),
    ("10m", (10e-3,)),
)
STRETCH = ("300u_20ns", "1m_20ns", "10m")


def group(pulses):
    """Split the returns into the bench's cases, checking each amplitude within 5 %."""
    expected = [amplitude for _, amplitudes in CASES for amplitude in amplitudes]
    if len(pulses) != len(expected):
        raise waves.WaveError(f"expected {len(expected)} returns, found {len(pulses)}")
    for (_, _, peak), amplitude in zip(pulses, expected):
        if abs(peak / amplitude - 1) > 0.05:
            raise waves.WaveError(f"a return of {peak:.3g} A stands where {amplitude:.3g} A belongs")

    cases = {}
    index = 0
    for name, amplitudes in CASES:
        cases[name] = pulses[index:index + len(amplitudes)]
        index += len(amplitudes)
    return cases


def delay_after(stop_edges, half, end):
    after = stop_edges[(stop_edges >= half) & (stop_edges < end)]
    return (after[0] - half) * 1e9 if len(after) else None


def measure(table):
    time = waves.scale(table)
    swing = float(np.median(np.real(waves.column(table, "vdd"))))
    current = np.real(waves.column(table, "iin"))
    stop = np.real(waves.column(table, "stop"))
    node = np.real(waves.column(table, "vin"))
    shaper_in = np.real(waves.column(table, "g2_out"))

    cases = group(find_pulses(time, current))
    names = [name for name, _ in CASES]
    starts = [cases[name][0][0] for name in names] + [time[-1] + 1]
    stop_edges = edges.logic_edges(time, stop, swing)
    pulses = edges.high_intervals(time, stop, swing)

    figures = {}
    reference_start, reference_half, _ = cases["reference"][0]
    reference_delay = delay_after(stop_edges, reference_half, starts[1])
    if reference_delay is None:
        raise waves.WaveError("the reference return gave no STOP")
    figures["delay_reference_ns"] = reference_delay

    for index, name in enumerate(names):
        begin, end = starts[index], starts[index + 1]
        returns = cases[name]
        last_start, last_half, _ = returns[-1]
        if len(returns) == 2:
            figures[f"edges_{name}_first"] = edges.count_between(stop_edges, begin, last_start)
            figures[f"edges_{name}"] = edges.count_between(stop_edges, last_start, end)
            delay = delay_after(stop_edges, last_half, end)
            if delay is not None:
                figures[f"late_{name}_ns"] = delay - reference_delay
        elif name != "reference":
            figures[f"edges_{name}"] = edges.count_between(stop_edges, begin, end)

        inside = (time >= begin) & (time < end)
        if name != "reference":
            figures[f"in_max_{name}_v"] = float(node[inside].max())

        ended = pulses[(pulses[:, 0] >= begin) & (pulses[:, 0] < end)]
        if len(ended):
            figures[f"stop_min_width_{name}_ns"] = float((ended[:, 1] - ended[:, 0]).min()) * 1e9

    binding = [name for name in names if name not in STRETCH]
    widths = [figures[f"stop_min_width_{name}_ns"] for name in binding if f"stop_min_width_{name}_ns" in figures]
    if widths:
        figures["stop_min_width_ns"] = min(widths)
    figures["in_max_v"] = max(figures[f"in_max_{name}_v"] for name in binding if name != "reference")

    # shaper input against its rest level just before the 1 mA return, 30 ns after its start
    overload_start = cases["1m_30ns"][0][0]
    quiet = (time > overload_start - 20e-9) & (time < overload_start)
    rest = float(shaper_in[quiet].mean())
    settled = float(np.interp(overload_start + SETTLE_NS * 1e-9, time, shaper_in))
    figures["shaper_offset_1m_mv"] = abs(settled - rest) * 1e3
    return figures


if __name__ == "__main__":
    waves.post(measure, "recovery.txt")
