"""Figures of the mask testbench: short STOP pulses, STOP after the mask closed and after the clear."""

import numpy as np

from meas import edges, waves

RUNT_NS = 1.0
GATE_NS = 1.0


def measure(table):
    time = waves.scale(table)
    signal = {name: np.real(waves.column(table, name)) for name in ("vdd", "stop", "mask", "stop_en", "rst_n")}
    swing = float(np.median(signal["vdd"]))
    level = 0.5 * swing

    stop_pulses = edges.high_intervals(time, signal["stop"], swing)
    stop_rises = edges.logic_edges(time, signal["stop"], swing)
    widths = stop_pulses[:, 1] - stop_pulses[:, 0]
    figures = {
        "stop_pulses": len(stop_pulses),
        "runt_pulses": int(np.count_nonzero(widths < RUNT_NS * 1e-9)),
    }
    if len(widths):
        figures["stop_min_width_ns"] = float(widths.min()) * 1e9

    # reset from a forced-open latch, then nothing high until the first enable
    if signal["rst_n"][0] >= level:
        raise waves.WaveError("the run does not start in reset")
    released = edges.logic_edges(time, signal["rst_n"], swing)
    if len(released) == 0:
        raise waves.WaveError("RST_N never rises")
    enables = edges.logic_edges(time, signal["stop_en"], swing)
    enables = enables[enables > released[0]]
    if len(enables) == 0:
        raise waves.WaveError("STOP_EN never rises after the reset")
    quiet = (time >= released[0]) & (time <= enables[0])
    figures["stop_after_clear"] = sum(int(signal[name][quiet].max() >= level) for name in ("stop", "mask"))

    # each fall of STOP_EN
    disables = edges.falling_edges(time, signal["stop_en"], level, 0.6 * swing)
    if len(disables) == 0:
        raise waves.WaveError("STOP_EN never falls")
    late = 0
    close_times = []
    for disable in disables:
        following = enables[enables > disable]
        end = following[0] if len(following) else time[-1]
        window = (time >= disable) & (time <= end)
        closed = np.nonzero(window & (signal["mask"] < level))[0]
        if len(closed) == 0:
            late += 1
            continue
        close = time[closed[0]]
        close_times.append(close - disable)
        late += edges.count_between(stop_rises, close, end)
        # a STOP still high a gate delay after the mask closed counts as well
        late += int(np.interp(min(close + GATE_NS * 1e-9, end), time, signal["stop"]) >= level)
    figures["stop_after_close"] = late
    if close_times:
        figures["mask_close_ns"] = float(max(close_times)) * 1e9
    return figures


if __name__ == "__main__":
    waves.post(measure, "mask.txt")
