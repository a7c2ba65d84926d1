import numpy as np
import pytest

from meas import recovery, waves

SWING = 1.8
STARTS = {"reference": 40e-9, "300u_30ns": 240e-9, "1m_30ns": 440e-9, "70u_30ns": 640e-9, "5m": 840e-9,
          "300u_20ns": 1040e-9, "1m_20ns": 1240e-9, "10m": 1440e-9, "2u5": 1640e-9, "3u": 1740e-9,
          "3u5": 1840e-9, "4u": 1940e-9, "300u_3u5_40ns": 2040e-9, "300u_2u5_40ns": 2240e-9}
GAPS = {"300u_30ns": 30e-9, "1m_30ns": 30e-9, "70u_30ns": 30e-9, "300u_20ns": 20e-9, "1m_20ns": 20e-9,
        "300u_3u5_40ns": 40e-9, "300u_2u5_40ns": 40e-9}


def trapezoid(time, start, amplitude):
    return amplitude * np.clip(np.minimum((time - start) / 0.5e-9, (start + 3e-9 - time) / 0.5e-9), 0, 1)


def stop_pulse(time, half, delay, width):
    rise = np.clip((time - (half + delay - 0.1e-9)) / 0.2e-9, 0, 1)
    fall = np.clip((half + delay + width - time) / 0.2e-9, 0, 1)
    return SWING * np.minimum(rise, fall)


def recovery_table(late=None, widths=None, missing=(), peaks=None, offset=0.0, amplitudes=None, delays=None):
    """Every return gives a STOP 2 ns after its half height, 3 ns wide, unless told otherwise."""
    late = late or {}
    widths = widths or {}
    peaks = peaks or {}
    delays = delays or {}
    time = np.arange(0, 2400e-9, 20e-12)
    current = np.full_like(time, 3.4e-9)
    stop = np.zeros_like(time)
    node = np.full_like(time, 0.5)
    shaper_in = np.full_like(time, 0.4)
    for name, amplitudes_of_case in recovery.CASES:
        start = STARTS[name]
        starts = [start, start + GAPS[name]] if len(amplitudes_of_case) == 2 else [start]
        for index, (begin, amplitude) in enumerate(zip(starts, amplitudes_of_case)):
            if amplitudes:
                amplitude = amplitudes.get((name, index), amplitude)
            current += trapezoid(time, begin, amplitude)
            if (name, index) in missing:
                continue
            second = index == len(starts) - 1 and len(starts) == 2
            delay = delays.get(name, 2e-9) + (late.get(name, 0.0) if second else 0.0)
            stop = np.maximum(stop, stop_pulse(time, begin + 0.25e-9, delay, widths.get((name, index), 3e-9)))
        if name != "reference":
            node = np.maximum(node, 0.5 + peaks.get(name, 0.2) * np.clip(1 - np.abs(time - start - 2e-9) / 2e-9, 0, 1))
    settle = STARTS["1m_30ns"] + 30e-9
    shaper_in += offset * np.exp(-np.abs(time - settle) / 5e-9)
    return {"time": time, "iin": current, "stop": stop, "vin": node, "g2_out": shaper_in,
            "vdd": np.full_like(time, SWING)}


def test_recovery_figures_of_a_known_response():
    figures = recovery.measure(recovery_table(late={"300u_30ns": 0.5e-9, "1m_30ns": -0.2e-9, "70u_30ns": 0.8e-9},
                                              offset=-0.03))
    assert figures["delay_reference_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["edges_300u_30ns_first"] == 1
    assert figures["edges_300u_30ns"] == 1
    assert figures["edges_1m_30ns"] == 1
    assert figures["edges_5m"] == 1
    assert figures["edges_10m"] == 1
    assert figures["late_300u_30ns_ns"] == pytest.approx(0.5, abs=0.03)
    assert figures["late_1m_30ns_ns"] == pytest.approx(-0.2, abs=0.03)
    assert figures["late_70u_30ns_ns"] == pytest.approx(0.8, abs=0.03)
    assert figures["edges_70u_30ns"] == 1
    assert figures["late_1m_20ns_ns"] == pytest.approx(0.0, abs=0.03)
    assert figures["stop_min_width_ns"] == pytest.approx(2.9, abs=0.05)
    assert figures["shaper_offset_1m_mv"] == pytest.approx(30.0, abs=0.5)


def test_recovery_shortest_stop_in_either_order_and_stretch_apart():
    for first, second in (("300u_30ns", "1m_30ns"), ("1m_30ns", "300u_30ns")):
        figures = recovery.measure(recovery_table(widths={(first, 1): 0.8e-9, (second, 1): 1.6e-9}))
        assert figures["stop_min_width_ns"] == pytest.approx(0.7, abs=0.05)
    figures = recovery.measure(recovery_table(widths={("1m_20ns", 1): 0.6e-9}))
    assert figures["stop_min_width_ns"] == pytest.approx(2.9, abs=0.05)
    assert figures["stop_min_width_1m_20ns_ns"] == pytest.approx(0.5, abs=0.05)


def test_recovery_near_threshold_shortest_stop_in_either_order():
    for first, second in (("3u", "4u"), ("4u", "3u")):
        figures = recovery.measure(recovery_table(widths={(first, 0): 1.2e-9, (second, 0): 2.0e-9,
                                                          ("300u_3u5_40ns", 1): 1.5e-9, ("300u_2u5_40ns", 1): 2.5e-9}))
        assert figures["stop_min_width_near_ns"] == pytest.approx(1.1, abs=0.05)
        assert figures["stop_min_width_near_300u_ns"] == pytest.approx(1.4, abs=0.05)
    figures = recovery.measure(recovery_table(widths={("300u_2u5_40ns", 1): 1.0e-9, ("300u_3u5_40ns", 0): 0.5e-9}))
    assert figures["stop_min_width_near_300u_ns"] == pytest.approx(0.9, abs=0.05)
    assert figures["stop_min_width_ns"] == pytest.approx(2.9, abs=0.05)


def test_recovery_near_threshold_lateness_against_the_same_return_alone():
    figures = recovery.measure(recovery_table(delays={"3u5": 3e-9, "300u_3u5_40ns": 3e-9},
                                              late={"300u_3u5_40ns": 0.4e-9}))
    assert figures["late_300u_3u5_40ns_ns"] == pytest.approx(0.4, abs=0.03)
    assert figures["late_300u_30ns_ns"] == pytest.approx(0.0, abs=0.03)


def test_recovery_near_threshold_without_any_stop_fails():
    lost = {(name, 0) for name in recovery.NEAR}
    with pytest.raises(waves.WaveError):
        recovery.measure(recovery_table(missing=lost))
    lost = {(name, 1) for name in recovery.NEAR_AFTER}
    with pytest.raises(waves.WaveError):
        recovery.measure(recovery_table(missing=lost))


def test_recovery_highest_input_in_either_order_and_stretch_apart():
    for high, low in (("5m", "1m_30ns"), ("1m_30ns", "5m")):
        figures = recovery.measure(recovery_table(peaks={high: 1.6, low: 0.9, "10m": 2.5}))
        assert figures["in_max_v"] == pytest.approx(2.1, abs=0.01)
        assert figures["in_max_10m_v"] == pytest.approx(3.0, abs=0.01)


def test_recovery_lost_return_counts_no_edge_and_leaves_no_delay():
    figures = recovery.measure(recovery_table(missing={("1m_30ns", 1)}))
    assert figures["edges_1m_30ns"] == 0
    assert "late_1m_30ns_ns" not in figures


def test_recovery_split_stop_counts_two_edges():
    table = recovery_table()
    half = STARTS["300u_30ns"] + GAPS["300u_30ns"] + 0.25e-9
    table["stop"] = np.maximum(table["stop"], stop_pulse(table["time"], half, 6e-9, 1e-9))
    assert recovery.measure(table)["edges_300u_30ns"] == 2


def test_recovery_without_reference_stop_fails():
    with pytest.raises(waves.WaveError):
        recovery.measure(recovery_table(missing={("reference", 0)}))


def test_recovery_with_a_wrong_amplitude_fails():
    with pytest.raises(waves.WaveError):
        recovery.measure(recovery_table(amplitudes={("5m", 0): 3e-3}))


def test_recovery_with_a_missing_vector_fails():
    table = recovery_table()
    del table["vin"]
    with pytest.raises(waves.WaveError):
        recovery.measure(table)
