"""Figures of the whole-circuit wake testbench."""

import numpy as np

from meas import cycles, edges, settle, waves

SETTLE_TOLERANCE_V = 0.010
ACTIVE_CYCLES = 4
DISCHARGED_V = 0.010
POWERDOWN_CYCLES = 10


def first(times, what):
    if len(times) == 0:
        raise waves.WaveError(f"no {what}")
    return float(times[0])


def last_fall(time, value, level, after):
    """Time after which value stays below level, counted from after; zero if it is already low for good."""
    if value[-1] >= level:
        raise waves.WaveError("still high at the end of the run")
    high = np.nonzero(value >= level)[0]
    if len(high) == 0 or time[high[-1]] < after:
        return 0.0
    index = high[-1]
    share = (value[index] - level) / (value[index] - value[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]) - after)


def measure(table):
    time = waves.scale(table)
    signal = {name: np.real(waves.column(table, name)) for name in
              ("vdd", "clk", "en_range", "ldo_en", "ready", "stop", "iin", "ivdd",
               "vldo", "rgc_out", "g1_out", "g2_out")}
    swing = float(np.median(signal["vdd"]))

    clock = edges.logic_edges(time, signal["clk"], swing)
    if len(clock) < 3:
        raise waves.WaveError("the clock has fewer than three edges")
    period = float(np.median(np.diff(clock)))

    enable = first(edges.logic_edges(time, signal["en_range"], swing), "rise of EN_RANGE")
    disable = first(edges.falling_edges(time, signal["en_range"], 0.5 * swing, 0.6 * swing), "fall of EN_RANGE")
    ldo_on = first(edges.logic_edges(time, signal["ldo_en"], swing), "rise of LDO_EN")
    ready = first(edges.logic_edges(time, signal["ready"], swing), "rise of READY")

    current = signal["iin"]
    active = current > 0.2e-6
    starts = time[1:][active[1:] & ~active[:-1]]
    returns = starts[starts > ready]
    if len(returns) == 0:
        raise waves.WaveError("no return after READY")
    pulse = float(returns[0])

    stop = edges.logic_edges(time, signal["stop"], swing)
    ready_at_stop = np.interp(stop, time, signal["ready"])
    figures = {
        "stop_edges": edges.count_between(stop, pulse, min(pulse + 40e-9, disable)),
        "early_edges": edges.count_between(stop, 0.0, pulse),
        "masked_edges": int(np.count_nonzero(ready_at_stop < 0.5 * swing)),
        "ready_cycles": (ready - enable) / period,
        "pulse_after_ready_ns": (pulse - ready) * 1e9,
    }

    nodes = [signal[name] for name in ("vldo", "rgc_out", "g1_out", "g2_out")]
    figures["settle_ns"] = settle.settle_time(time, nodes, ldo_on, ready, SETTLE_TOLERANCE_V) * 1e9

    # end of the window
    shortest = edges.shortest_pulse(time, signal["stop"], swing)
    if shortest is not None:
        figures["stop_min_width_ns"] = shortest * 1e9
    try:
        figures["stop_low_ns"] = last_fall(time, signal["stop"], 0.5 * swing, disable) * 1e9
        figures["ready_low_ns"] = last_fall(time, signal["ready"], 0.5 * swing, disable) * 1e9
    except waves.WaveError as error:
        raise waves.WaveError(f"STOP or READY: {error}") from error
    figures["ready_after_stop_ns"] = figures["ready_low_ns"] - figures["stop_low_ns"]

    # active current over whole cycles between READY and the return
    begin = clock[clock > ready + 0.5 * period]
    if len(begin) == 0 or begin[0] + ACTIVE_CYCLES * period > pulse:
        raise waves.WaveError("no room for the active-current window before the return")
    figures["i_active_ma"] = cycles.mean_over_cycles(time, signal["ivdd"], begin[0], period, ACTIVE_CYCLES) * 1e3

    # power-down current over whole cycles from the first clock edge after VLDO has discharged
    gone = np.nonzero((time > disable) & (signal["vldo"] < DISCHARGED_V))[0]
    if len(gone) == 0:
        raise waves.WaveError(f"VLDO never falls below {DISCHARGED_V * 1e3:.0f} mV after EN_RANGE fell")
    start = clock[clock > time[gone[0]]]
    if len(start) == 0:
        raise waves.WaveError("no clock edge after VLDO discharged")
    window = (time >= start[0]) & (time <= start[0] + POWERDOWN_CYCLES * period)
    if signal["vldo"][window].max() >= DISCHARGED_V:
        raise waves.WaveError("VLDO rises again in the power-down window")
    figures["i_powerdown_ua"] = cycles.mean_over_cycles(time, signal["ivdd"], start[0], period, POWERDOWN_CYCLES) * 1e6
    return figures


if __name__ == "__main__":
    waves.post(measure, "wake.txt")
