"""Figures of the walk testbench: STOP edges, delay, width and the overload flag for one return."""

import numpy as np

from meas import edges, pulse, waves


def measure(table):
    time = waves.scale(table)
    swing = float(np.median(np.real(waves.column(table, "vdd"))))
    current = np.real(waves.column(table, "iin"))
    stop = np.real(waves.column(table, "stop"))
    flag = np.real(waves.column(table, "ovl"))

    returns = pulse.find_pulses(time, current)
    if len(returns) != 1:
        raise waves.WaveError(f"expected one return, found {len(returns)}")
    start, half, peak = returns[0]

    # a pulse still high at the end would be left out of the widths and pass as no STOP
    if stop[-1] >= 0.5 * swing:
        raise waves.WaveError("STOP is still high at the end of the run")
    if flag[-1] >= 0.5 * swing:
        raise waves.WaveError("OVL is still high at the end of the run")

    figures = {"amplitude_ua": peak * 1e6, "edges": len(edges.logic_edges(time, stop, swing))}
    pulses = edges.high_intervals(time, stop, swing)
    after = pulses[pulses[:, 0] >= start]
    if len(after):
        rise, fall = after[0]
        figures["delay_ns"] = (rise - half) * 1e9
        figures["width_ns"] = (fall - rise) * 1e9

        # the flag as the TDC takes it at the fall of STOP, and how long it holds after that
        figures["ovl"] = int(np.interp(fall, time, flag) >= 0.5 * swing)
        if figures["ovl"]:
            flag_falls = edges.falling_edges(time, flag, 0.5 * swing, 0.6 * swing)
            later = flag_falls[flag_falls > fall]
            figures["ovl_hold_ns"] = (later[0] - fall) * 1e9
    return figures


if __name__ == "__main__":
    waves.post(measure, "walk.txt")
