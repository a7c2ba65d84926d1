"""Loop gain by Tian's double injection, and its phase margin.

The testbench breaks the loop between a driving node a and a driven node b
with a probe source Vp (v(b) - v(a) = injected voltage) and a current source
Ip into b. The first run injects 1 V, the second 1 A.
"""

import numpy as np


def return_ratio(voltage_a, voltage_b, probe_current):
    """Return ratio T from v(a), v(b) of the voltage run and i(Vp) of the current run."""
    voltage_a = np.asarray(voltage_a, dtype=complex)
    voltage_b = np.asarray(voltage_b, dtype=complex)
    # i(Vp) flows from b to a inside the probe, so the driver's share is its negative
    driver = -np.asarray(probe_current, dtype=complex)
    voltage_gain = -voltage_a / voltage_b
    current_gain = -driver / (driver + 1.0)
    return (voltage_gain * current_gain - 1.0) / (voltage_gain + current_gain + 2.0)


def phase_margin(frequency, ratio):
    """Least phase margin in degrees over every unity crossing of |T|."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if len(frequency) != len(ratio) or len(frequency) < 2:
        raise ValueError("frequency and loop gain must be equal and longer than one point")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must increase")

    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if abs(phase[0]) > 90:
        raise ValueError(f"loop gain starts at {phase[0]:.0f} deg, so the loop is not negative feedback")
    magnitude = np.log(np.abs(ratio))
    if magnitude[0] <= 0:
        raise ValueError("loop gain is below one at the lowest frequency")

    margins = []
    for index in range(1, len(ratio)):
        if (magnitude[index - 1] > 0) != (magnitude[index] > 0):
            share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
            crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
            margins.append(180.0 + crossing)
    if not margins:
        raise ValueError("loop gain never falls through one in the sweep")
    return min(margins)


def unity_frequency(frequency, ratio):
    magnitude = np.log(np.abs(np.asarray(ratio, dtype=complex)))
    below = np.nonzero(magnitude <= 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("no unity crossing")
    index = below[0]
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    low, high = np.log(frequency[index - 1]), np.log(frequency[index])
    return float(np.exp(low + share * (high - low)))
