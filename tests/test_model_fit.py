import numpy as np
import pytest

from meas import model, spectrum, waves

SWING = 1.8
TRUE = {"tz": 120e3, "f_low1": 2.5e6, "f_low2": 1.5e6, "f_zero": 90e6, "f_pair1": 240e6, "q_pair1": 0.72,
        "f_pair2": 1.1e9, "q_pair2": 0.69, "f_pole": 160e6}


def trapezoid(time, start, amplitude):
    return amplitude * np.clip(np.minimum((time - start) / 0.5e-9, (start + 3e-9 - time) / 0.5e-9), 0, 1)


def ramp(time, start, end, low, high, edge=0.1e-9):
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((end - time) / edge, 0, 1)
    return low + (high - low) * np.minimum(rise, fall)


def test_transfer_fit_recovers_gain_and_poles():
    frequency = np.geomspace(1e4, 1e10, 241)
    response = model.transfer(frequency, **TRUE)
    fitted, error = model.fit_transfer(frequency, response, starts=6)
    assert error < 0.01
    assert fitted["tz"] == pytest.approx(TRUE["tz"], rel=0.01)
    midband = spectrum.at_frequency(frequency, model.transfer(frequency, **fitted), 30e6)
    assert abs(midband) == pytest.approx(abs(spectrum.at_frequency(frequency, response, 30e6)), rel=0.01)
    upper = spectrum.band_edges(frequency, model.transfer(frequency, **fitted), 30e6)[1]
    assert upper == pytest.approx(spectrum.band_edges(frequency, response, 30e6)[1], rel=0.02)


def test_transfer_fit_needs_the_band():
    frequency = np.geomspace(1e4, 2e5, 50)
    with pytest.raises(ValueError):
        model.fit_transfer(frequency, model.transfer(frequency, **TRUE))


def test_input_resistance_and_capacitance():
    frequency = np.geomspace(1e5, 1e10, 201)
    admittance = 1 / 450 + 2j * np.pi * frequency * 30e-15
    resistance, capacitance = model.fit_input(frequency, np.ones_like(admittance), admittance)
    assert resistance == pytest.approx(450, rel=0.01)
    assert capacitance == pytest.approx(30e-15, rel=0.05)


def test_input_without_resistance_fails():
    frequency = np.geomspace(1e5, 1e10, 201)
    with pytest.raises(ValueError):
        model.fit_input(frequency, np.ones(len(frequency)), -np.ones(len(frequency)) / 450)


def test_white_noise_through_a_flat_gain():
    frequency = np.geomspace(1e5, 1e10, 201)
    gain = np.full(len(frequency), 1e5 + 0j)
    density = 4e-12 * 1e5 * np.ones(len(frequency))
    fitted = model.fit_noise(frequency, density, frequency, gain)
    assert fitted["in_white"] == pytest.approx(4e-12, rel=0.02)
    assert fitted["in_flicker"] < 0.1e-12
    assert model.noise_rms(frequency, density, frequency, gain) == pytest.approx(4e-12 * np.sqrt(1e9 - 1e6), rel=0.01)


def test_rising_noise_is_not_taken_as_white():
    frequency = np.geomspace(1e5, 1e10, 201)
    gain = np.full(len(frequency), 1e5 + 0j)
    density = 1e5 * 10e-12 * frequency / model.RISE_HZ
    fitted = model.fit_noise(frequency, density, frequency, gain)
    assert fitted["in_rise"] == pytest.approx(10e-12, rel=0.05)
    assert fitted["in_white"] < 1e-12


def test_noise_that_is_not_positive_fails():
    frequency = np.geomspace(1e5, 1e10, 201)
    with pytest.raises(ValueError):
        model.fit_noise(frequency, np.zeros(len(frequency)), frequency, np.ones(len(frequency)) + 0j)


def test_printed_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vin = 5.2e-01\ng2_out = 3.6e-01\n")
    assert model.read_values(path, ("vin", "g2_out")) == {"vin": 0.52, "g2_out": 0.36}
    with pytest.raises(waves.WaveError):
        model.read_values(path, ("vin", "g2_sum"))
    path.write_text("vin = 5.2e-01\ng2_out is 0.36\n")
    with pytest.raises(waves.WaveError):
        model.read_values(path, ("vin",))
    with pytest.raises(waves.WaveError):
        model.read_values(tmp_path / "missing.txt", ("vin",))


def shaper_run(amplitudes, trip, offset, delay, fall_delay, first=40e-9, spacing=60e-9):
    """Returns whose shaper input rises at a slope set by the amplitude, and a comparator at trip + offset."""
    time = np.arange(0, first + spacing * len(amplitudes), 10e-12)
    current = np.zeros_like(time)
    shaper = np.full_like(time, 0.36)
    stop = np.zeros_like(time)
    for index, amplitude in enumerate(amplitudes):
        start = first + index * spacing
        current += trapezoid(time, start, amplitude)
        slope = 0.1e9 * amplitude / 1e-6
        top = 0.36 + 2 * (trip + offset - 0.36)
        rise = np.clip(0.36 + slope * (time - start - 0.5e-9), 0.36, top)
        fall = np.clip(top - slope * (time - start - 0.5e-9 - (top - 0.36) / slope - 2e-9), 0.36, top)
        shaper = np.maximum(shaper, np.where(time < start + 0.5e-9 + (top - 0.36) / slope + 2e-9, rise, fall))
        up = start + 0.5e-9 + (trip + offset - 0.36) / slope
        down = start + 0.5e-9 + (top - 0.36) / slope + 2e-9 + (top - trip - offset) / slope
        stop = np.maximum(stop, ramp(time, up + delay - 0.05e-9, down + fall_delay + 0.05e-9, 0, SWING))
    return time, current, stop, shaper


def test_shaper_trip_and_delays():
    time, current, stop, shaper = shaper_run([3e-6, 8e-6, 20e-6], trip=0.70, offset=0.09, delay=1.3e-9, fall_delay=1.7e-9)
    fitted = model.fit_shaper(time, current, stop, shaper, SWING, 0.70)
    assert fitted["v_trip"] == pytest.approx(0.79, abs=0.005)
    assert fitted["t_rise"] == pytest.approx(1.3e-9, abs=0.03e-9)
    assert fitted["t_fall"] == pytest.approx(1.7e-9, abs=0.03e-9)


def test_shaper_needs_two_returns_with_stop():
    time, current, stop, shaper = shaper_run([8e-6], trip=0.70, offset=0.09, delay=1.3e-9, fall_delay=1.7e-9)
    with pytest.raises(ValueError):
        model.fit_shaper(time, current, stop, shaper, SWING, 0.70)


def test_stop_delay_and_width():
    time = np.arange(0, 80e-9, 10e-12)
    current = trapezoid(time, 40e-9, 5e-6)
    stop = ramp(time, 40.25e-9 + 2.7e-9 - 0.05e-9, 40.25e-9 + 2.7e-9 + 2.5e-9 + 0.05e-9, 0, SWING)
    delay, width = model.stop_delay(time, current, stop, SWING)
    assert delay == pytest.approx(2.7e-9, abs=0.02e-9)
    assert width == pytest.approx(2.5e-9, abs=0.02e-9)


def test_stop_delay_without_stop_fails():
    time = np.arange(0, 80e-9, 10e-12)
    with pytest.raises(ValueError):
        model.stop_delay(time, trapezoid(time, 40e-9, 5e-6), np.zeros_like(time), SWING)


def test_stop_before_the_return_is_not_its_delay():
    time = np.arange(0, 80e-9, 10e-12)
    current = trapezoid(time, 40e-9, 5e-6)
    stop = ramp(time, 20e-9, 22e-9, 0, SWING)
    with pytest.raises(ValueError):
        model.stop_delay(time, current, stop, SWING)


def test_returns_that_fire():
    time = np.arange(0, 220e-9, 10e-12)
    current = trapezoid(time, 40e-9, 2e-6) + trapezoid(time, 100e-9, 4e-6) + trapezoid(time, 160e-9, 8e-6)
    stop = ramp(time, 103e-9, 105e-9, 0, SWING) + ramp(time, 163e-9, 166e-9, 0, SWING)
    fired = model.first_firing(time, current, stop, SWING)
    assert [taken for _, taken in fired] == [False, True, True]
    assert [amplitude for amplitude, _ in fired] == pytest.approx([2e-6, 4e-6, 8e-6])


def test_expansion_from_rising_edges():
    time = np.arange(0, 10e-9, 10e-12)
    linear = np.clip(0.3e9 * (time - 1e-9), 0, None)
    shaper = 0.36 + linear * (1 + 0.4 * linear)
    assert model.fit_expansion(time, shaper, time, linear, 0.36, 0.70) == pytest.approx(0.4, abs=0.02)
    assert model.fit_expansion(time, 0.36 + linear, time, linear, 0.36, 0.70) == pytest.approx(0, abs=0.01)


def test_expansion_needs_room_below_the_trip_point():
    time = np.arange(0, 10e-9, 10e-12)
    linear = np.clip(0.3e9 * (time - 1e-9), 0, None)
    with pytest.raises(ValueError):
        model.fit_expansion(time, 0.69 + linear, time, linear, 0.69, 0.70)


def clear_run(close_after, shaper_active=True):
    time = np.arange(0, 200e-9, 0.1e-9)
    stop_en = ramp(time, 20e-9, 100e-9, 0, SWING)
    mask = ramp(time, 30e-9, 100e-9 + close_after, 0, SWING)
    sh_out = np.where((time > 90e-9) & (time < 180e-9) & shaper_active, 0.0, 1.4)
    return time, {"stop_en": stop_en, "mask": mask, "sh_out": sh_out, "vldo": np.full_like(time, 1.4)}


def test_forced_close():
    time, signal = clear_run(24e-9)
    assert model.forced_close(time, signal, SWING) == pytest.approx(24e-9, abs=0.2e-9)


def test_close_with_the_shaper_idle_is_not_the_clear():
    time, signal = clear_run(24e-9, shaper_active=False)
    with pytest.raises(ValueError):
        model.forced_close(time, signal, SWING)


def test_mask_that_never_opened():
    time, signal = clear_run(24e-9)
    signal["mask"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        model.forced_close(time, signal, SWING)


def test_small_returns_are_found():
    time = np.arange(0, 200e-9, 10e-12)
    current = trapezoid(time, 40e-9, 0.1e-6) + trapezoid(time, 100e-9, 0.2e-6)
    found = model.find_returns(time, current)
    assert [peak for _, _, peak in found] == pytest.approx([0.1e-6, 0.2e-6])
    assert [half for _, half, _ in found] == pytest.approx([40.25e-9, 100.25e-9], abs=0.02e-9)


def test_return_cut_by_the_end_of_the_run():
    time = np.arange(0, 41e-9, 10e-12)
    with pytest.raises(waves.WaveError):
        model.find_returns(time, trapezoid(time, 40e-9, 5e-6))


def test_saturated_swing():
    time = np.arange(0, 100e-9, 0.1e-9)
    wave = 0.69 - 0.67 * np.clip((time - 50e-9) / 1e-9, 0, 1) * (time < 80e-9)
    assert model.saturated_swing(time, wave, (40e-9, 50e-9), (50e-9, 90e-9)) == pytest.approx(0.67, abs=1e-3)
    with pytest.raises(ValueError):
        model.saturated_swing(time, wave, (40e-9, 40.05e-9), (50e-9, 90e-9))
