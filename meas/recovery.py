"""Figures of the recovery testbench: a weak return after an overload, returns near the threshold, and the input node's highest voltage."""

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
    ("2u5", (2.5e-6,)),
    ("3u", (3e-6,)),
    ("3u5", (3.5e-6,)),
    ("4u", (4e-6,)),
    ("300u_3u5_40ns", (300e-6, 3.5e-6)),
    ("300u_2u5_40ns", (300e-6, 2.5e-6)),
)
STRETCH = ("300u_20ns", "1m_20ns", "10m")
NEAR = ("2u5", "3u", "3u5", "4u")
NEAR_AFTER = ("300u_3u5_40ns", "300u_2u5_40ns")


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

    # a weak return after an overload is timed against the same return alone
    figures = {}
    alone = {}
    for index, name in enumerate(names):
        returns = cases[name]
        if len(returns) == 1 and (name == "reference" or name in NEAR):
            _, half, peak = returns[0]
            alone[name] = (peak, delay_after(stop_edges, half, starts[index + 1]))
    reference_delay = alone["reference"][1]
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
            peak = returns[-1][2]
            _, alone_delay = min(alone.values(), key=lambda item: abs(np.log(peak / item[0])))
            if delay is not None and alone_delay is not None:
                figures[f"late_{name}_ns"] = delay - alone_delay
        elif name != "reference":
            figures[f"edges_{name}"] = edges.count_between(stop_edges, begin, end)

        inside = (time >= begin) & (time < end)
        if name != "reference":
            figures[f"in_max_{name}_v"] = float(node[inside].max())

        ended = pulses[(pulses[:, 0] >= begin) & (pulses[:, 0] < end)]
        if len(ended):
            figures[f"stop_min_width_{name}_ns"] = float((ended[:, 1] - ended[:, 0]).min()) * 1e9
        if name in NEAR_AFTER:
            ended = pulses[(pulses[:, 0] >= last_start) & (pulses[:, 0] < end)]
            if len(ended):
                figures[f"stop_min_width_{name}_last_ns"] = float((ended[:, 1] - ended[:, 0]).min()) * 1e9

    # returns near the threshold need not give a STOP, but every STOP that they give counts
    for figure, keys in (("stop_min_width_near_ns", [f"stop_min_width_{name}_ns" for name in NEAR]),
                         ("stop_min_width_near_300u_ns", [f"stop_min_width_{name}_last_ns" for name in NEAR_AFTER])):
        widths = [figures[key] for key in keys if key in figures]
        if not widths:
            raise waves.WaveError(f"no return near the threshold gave a STOP for {figure}")
        figures[figure] = min(widths)

    binding = [name for name in names if name not in STRETCH and name not in NEAR and name not in NEAR_AFTER]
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
