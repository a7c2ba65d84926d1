"""Figures of the floor testbench: the STOP width for each short pulse of the shaper input."""

import numpy as np

from meas import edges, waves

PULSES = 6
LEVEL_V = 0.7


def measure(table):
    time = waves.scale(table)
    swing = float(np.median(np.real(waves.column(table, "vdd"))))
    stop = np.real(waves.column(table, "stop"))
    drive = np.real(waves.column(table, "g2_out"))

    starts = edges.rising_edges(time, drive, LEVEL_V, LEVEL_V - 0.1)
    if len(starts) != PULSES:
        raise waves.WaveError(f"expected {PULSES} pulses of the shaper input, found {len(starts)}")
    if stop[0] >= 0.5 * swing or stop[-1] >= 0.5 * swing:
        raise waves.WaveError("STOP is high at an end of the run")

    pulses = edges.high_intervals(time, stop, swing)
    ends = list(starts[1:]) + [time[-1]]
    figures = {}
    widths = []
    for index, (start, end) in enumerate(zip(starts, ends)):
        inside = pulses[(pulses[:, 0] >= start) & (pulses[:, 0] < end)]
        figures[f"edges_{index + 1}"] = len(inside)
        if len(inside) == 1:
            widths.append((inside[0, 1] - inside[0, 0]) * 1e9)
            figures[f"width_{index + 1}_ns"] = widths[-1]

    if not widths:
        raise waves.WaveError("no pulse of the shaper input gave a STOP")
    figures["floor_ns"] = min(widths)
    figures["rising"] = int(all(later >= earlier - 0.01 for earlier, later in zip(widths, widths[1:])))
    return figures


if __name__ == "__main__":
    waves.post(measure, "floor.txt")
