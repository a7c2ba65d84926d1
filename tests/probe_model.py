"""Probe runs of a loop with a known return ratio, for the loop measurement tests."""


def probe_runs(forward, source_impedance, load_impedance):
    """Voltage-run v(a), v(b) and current-run i(Vp) of an amplifier forward = v(a)/v(b) unloaded."""
    voltage_b = 1.0 / (1.0 - forward + source_impedance / load_impedance)
    voltage_a = voltage_b - 1.0
    # current run: node voltage v, driver current into the probe (forward - 1) v / Za
    node = 1.0 / (1.0 / load_impedance - (forward - 1.0) / source_impedance)
    driver = (forward - 1.0) * node / source_impedance
    return voltage_a, voltage_b, -driver


def probe_columns(ratio, source_impedance=1e3, load_impedance=9e3):
    """Probe runs of a loop whose return ratio is ratio."""
    forward = -ratio * (source_impedance + load_impedance) / load_impedance
    return probe_runs(forward, source_impedance, load_impedance)
