import numpy as np
import pytest

from meas import ac, loop, loops, pulse, ripple, wake, waves
from probe_model import probe_columns

SWING = 1.8


def ramp(time, start, end, low, high, edge=0.2e-9):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((end - time) / edge, 0, 1)
    return low + (high - low) * np.minimum(rise, fall)


def trapezoid(time, start, amplitude):
    return amplitude * np.clip(np.minimum((time - start) / 0.5e-9, (start + 3e-9 - time) / 0.5e-9), 0, 1)


def pulse_table(order=("1u5", "5u", "300u"), stop_after=("5u", "300u"), delays=None, widths=None):
    delays = delays or {"5u": 4e-9, "300u": 2e-9, "1u5": 6e-9}
    widths = widths or {}
    time = np.arange(0, 700e-9, 20e-12)
    current = np.full_like(time, 3.4e-9)
    stop = np.zeros_like(time)
    rest = 0.45
    shaper_in = np.full_like(time, rest)
    summing = np.full_like(time, 0.7)
    for index, name in enumerate(order):
        start = 50e-9 + 200e-9 * index
        current += trapezoid(time, start, pulse.AMPLITUDES[name])
        if name in stop_after:
            half = start + 0.25e-9
            end = half + delays[name] + widths.get(name, 10e-9)
            stop = np.maximum(stop, ramp(time, half + delays[name] - 0.1e-9, end, 0, SWING))
        if name == "5u":
            shaper_in += trapezoid(time, start, 0.5)
    return {"time": time, "iin": current, "stop": stop, "g2_out": shaper_in, "g2_sum": summing,
            "vldo": np.full_like(time, 1.4), "vdd": np.full_like(time, SWING)}


def test_pulse_figures_of_a_known_response():
    figures = pulse.measure(pulse_table())
    assert figures["edges_1u5"] == 0
    assert figures["edges_5u"] == 1
    assert figures["edges_300u"] == 1
    assert figures["delay_5u_ns"] == pytest.approx(4.0, abs=0.05)
    assert figures["delay_300u_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["walk_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["rest_v"] == pytest.approx(0.45)
    assert figures["peak_5u_v"] == pytest.approx(0.95, abs=0.01)
    assert figures["trip_v"] == pytest.approx(0.7)
    assert figures["threshold_ua"] == pytest.approx(5.0 * 0.25 / 0.5, rel=0.02)


def test_pulse_shortest_stop_in_either_order():
    for order in (("1u5", "5u", "300u"), ("300u", "1u5", "5u")):
        figures = pulse.measure(pulse_table(order=order, widths={"5u": 8e-9, "300u": 2e-9}))
        assert figures["stop_min_width_ns"] == pytest.approx(1.9, abs=0.02)
        figures = pulse.measure(pulse_table(order=order, widths={"5u": 2e-9, "300u": 8e-9}))
        assert figures["stop_min_width_ns"] == pytest.approx(1.9, abs=0.02)


def test_pulse_without_stop_has_no_width():
    assert "stop_min_width_ns" not in pulse.measure(pulse_table(stop_after=()))


def test_pulse_walk_sign_follows_the_slower_return():
    figures = pulse.measure(pulse_table(delays={"5u": 2e-9, "300u": 3.5e-9, "1u5": 0}))
    assert figures["walk_ns"] == pytest.approx(-1.5, abs=0.05)


def test_pulse_order_does_not_matter_and_a_false_edge_is_counted():
    figures = pulse.measure(pulse_table(order=("300u", "1u5", "5u"), stop_after=("300u", "1u5", "5u")))
    assert (figures["edges_1u5"], figures["edges_5u"], figures["edges_300u"]) == (1, 1, 1)


def test_pulse_missing_edge_leaves_walk_unmeasured():
    figures = pulse.measure(pulse_table(stop_after=("300u",)))
    assert figures["edges_5u"] == 0
    assert "walk_ns" not in figures


def test_pulse_with_unknown_amplitude_fails():
    table = pulse_table()
    table["iin"] = table["iin"] * 2.0
    with pytest.raises(waves.WaveError):
        pulse.measure(table)


def test_ripple_counts_every_edge():
    time = np.arange(0, 400e-9, 20e-12)
    stop = ramp(time, 100e-9, 110e-9, 0, SWING) + ramp(time, 300e-9, 305e-9, 0, SWING)
    assert ripple.measure({"time": time, "stop": stop, "vdd": np.full_like(time, SWING)}) == {"false_edges": 2}


def wake_table(extra_stop=None, ready_late=0.0, end_stop=None, ready_fall=2e-9, discharge=None, length=2400e-9):
    period = 8e-9
    time = np.arange(0, length, 50e-12)
    clock = SWING * (((time + 2e-9) % period) < period / 2)
    enable_at, disable_at = 100e-9, 1900e-9
    ready_at = enable_at + 203 * period + ready_late
    pulse_at = ready_at + 50e-9
    en_range = ramp(time, enable_at, disable_at, 0, SWING)
    ldo_en = ramp(time, enable_at + 20e-9, disable_at + 0.5e-9, 0, SWING)
    ready = ramp(time, ready_at, disable_at + ready_fall, 0, SWING)
    vldo = np.where((time > enable_at + 20e-9) & (time < disable_at), 1.4 * (1 - np.exp(-(time - enable_at - 20e-9) / 100e-9)), 0.0)
    if discharge is not None:
        after = time >= disable_at
        vldo[after] = 1.4 * np.exp(-(time[after] - disable_at) / discharge)
    current = 3.4e-9 + trapezoid(time, pulse_at, 5e-6) + trapezoid(time, disable_at - 3e-9, 5e-6)
    stop = ramp(time, pulse_at + 4e-9, pulse_at + 14e-9, 0, SWING)
    if extra_stop is not None:
        stop = np.maximum(stop, ramp(time, extra_stop, extra_stop + 5e-9, 0, SWING))
    if end_stop is not None:
        stop = np.maximum(stop, ramp(time, disable_at + end_stop[0], disable_at + end_stop[1], 0, SWING))
    supply = np.where(vldo > 0.01, 1e-3, 1e-6) + np.where((time % period) < 1e-9, 8e-6, 0.0)
    return {"time": time, "vdd": np.full_like(time, SWING), "clk": clock, "en_range": en_range, "ldo_en": ldo_en,
            "ready": ready, "stop": stop, "iin": current, "ivdd": supply, "vldo": vldo,
            "rgc_out": 0.9 * vldo / 1.4, "g1_out": 0.6 * vldo / 1.4, "g2_out": 0.5 * vldo / 1.4}


def test_wake_figures_of_a_known_sequence():
    figures = wake.measure(wake_table())
    assert figures["stop_edges"] == 1
    assert figures["early_edges"] == 0
    assert figures["masked_edges"] == 0
    assert figures["ready_cycles"] == pytest.approx(203, abs=0.01)
    assert figures["pulse_after_ready_ns"] == pytest.approx(50, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(100 * np.log(1.4 / 0.01), rel=0.02)
    assert figures["i_active_ma"] == pytest.approx(1.001, rel=1e-3)
    assert figures["i_powerdown_ua"] == pytest.approx(2.0, rel=1e-2)


def test_wake_counts_an_edge_before_ready_as_early_and_masked():
    figures = wake.measure(wake_table(extra_stop=600e-9))
    assert figures["early_edges"] == 1
    assert figures["masked_edges"] == 1
    assert figures["stop_edges"] == 1


def test_wake_counts_an_edge_after_ready_fell_as_masked_only():
    figures = wake.measure(wake_table(extra_stop=1950e-9))
    assert figures["early_edges"] == 0
    assert figures["masked_edges"] == 1


def test_wake_end_of_window_of_a_known_sequence():
    figures = wake.measure(wake_table(end_stop=(-1e-9, 9e-9), ready_fall=12e-9))
    assert figures["stop_low_ns"] == pytest.approx(9.0, abs=0.02)
    assert figures["ready_low_ns"] == pytest.approx(12.0, abs=0.02)
    assert figures["ready_after_stop_ns"] == pytest.approx(3.0, abs=0.03)
    assert figures["stop_min_width_ns"] == pytest.approx(9.8, abs=0.02)


def test_wake_stop_already_low_at_the_end_of_window_reads_zero():
    figures = wake.measure(wake_table())
    assert figures["stop_low_ns"] == 0.0
    assert figures["ready_low_ns"] == pytest.approx(2.0, abs=0.02)


def test_wake_ready_falling_before_stop_reads_negative():
    figures = wake.measure(wake_table(end_stop=(-1e-9, 9e-9), ready_fall=5e-9))
    assert figures["ready_after_stop_ns"] == pytest.approx(-4.0, abs=0.03)


def test_wake_shortest_stop_in_either_order():
    for runt in (1000e-9, 1950e-9):
        figures = wake.measure(wake_table(extra_stop=runt))
        assert figures["stop_min_width_ns"] == pytest.approx(4.8, abs=0.02)
    assert wake.measure(wake_table(end_stop=(-1e-9, -0.5e-9)))["stop_min_width_ns"] == pytest.approx(0.3, abs=0.02)


def test_wake_stop_high_at_the_end_of_the_run_fails():
    with pytest.raises(waves.WaveError):
        wake.measure(wake_table(end_stop=(-1e-9, 1e-6)))


def test_wake_power_down_window_starts_once_vldo_is_below_10_mv():
    # tau of 20 ns puts 10 mV at 98.8 ns after the fall of EN_RANGE, where the 1 mA of the active supply ends
    figures = wake.measure(wake_table(discharge=20e-9))
    assert figures["i_powerdown_ua"] == pytest.approx(2.0, rel=1e-2)


def test_wake_run_too_short_for_the_power_down_window_fails():
    with pytest.raises((waves.WaveError, ValueError)):
        wake.measure(wake_table(discharge=20e-9, length=2050e-9))


def test_wake_without_power_down_window_fails():
    table = wake_table()
    table["vldo"] = np.full_like(table["time"], 1.4)
    with pytest.raises(waves.WaveError):
        wake.measure(table)


def test_ac_figures_of_a_known_band_pass():
    frequency = np.logspace(5, 10, 501)
    s = 1j * frequency
    shaper_in = 1e5 * (s / 2e6) / (1 + s / 2e6) / (1 + s / 400e6)
    first = shaper_in / 3.0
    rgc = first / -3.5
    table = {"frequency": frequency, "g2_out": shaper_in, "g1_out": first, "rgc_out": rgc,
             "vin": 100.0 * (1 + s / 1e9), "iin": np.ones_like(s)}
    noise = {"frequency": frequency, "onoise": np.full(frequency.shape, 1e-4 / np.sqrt(1e9))}
    figures = ac.measure(table, noise)
    assert figures["tz_midband_dbohm"] == pytest.approx(100.0, abs=0.05)
    assert figures["f_high_mhz"] == pytest.approx(400, rel=0.03)
    assert figures["f_low_mhz"] == pytest.approx(2, rel=0.03)
    assert figures["gain2_db"] == pytest.approx(20 * np.log10(3.0), abs=0.01)
    assert figures["gain1_db"] == pytest.approx(20 * np.log10(3.5), abs=0.01)
    assert figures["noise_in_rms_na"] == pytest.approx(1e-4 * np.sqrt(0.999) / 1e5 * 1e9, rel=0.01)
    assert figures["zin_150mhz_ohm"] == pytest.approx(100 * abs(1 + 1j * 0.15), rel=0.01)


def test_loops_figures_take_the_worse_gain_stage_in_either_order():
    frequency = np.logspace(3, 11, 801)
    s = 1j * frequency
    fast = 20.0 / ((1 + s / 1e7) * (1 + s / 1e10))
    slow = 20.0 / ((1 + s / 1e7) * (1 + s / 2e8))
    for first, second in ((fast, slow), (slow, fast)):
        table = {"frequency": frequency}
        for name, ratio in (("ldo", fast), ("booster", fast), ("gain1", first), ("gain2", second)):
            va, vb, ip = probe_columns(ratio)
            table.update({f"{name}_va": va, f"{name}_vb": vb, f"{name}_ip": ip})
        figures = loops.measure(table)
        assert figures["gain_pm_deg"] == pytest.approx(loop.phase_margin(frequency, slow), abs=0.01)
        assert figures["gain_pm_deg"] < 60
        assert figures["ldo_pm_deg"] > figures["gain_pm_deg"] + 20
        assert figures["gain1_loop_gain_30mhz"] == pytest.approx(abs(20.0 / (1 + 3j)), rel=0.02)


def test_loops_with_a_missing_probe_fail():
    frequency = np.logspace(3, 11, 81)
    va, vb, ip = probe_columns(10.0 / (1 + 1j * frequency / 1e7))
    table = {"frequency": frequency, "ldo_va": va, "ldo_vb": vb, "ldo_ip": ip}
    with pytest.raises(waves.WaveError):
        loops.measure(table)
