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


def bumps(peaks, rest=0.36, samples=1000, rise=150, hold=100):
    """Rows of shaper input on the fitting grid that rise to each peak, hold and fall back."""
    index = np.arange(samples)
    shape = np.clip(np.minimum((index - 100) / rise, (100 + 2 * rise + hold - index) / rise), 0, 1)
    return np.array([rest + (peak - rest) * shape for peak in peaks])


SWITCH = {"v_switch": 0.68, "w_switch": 0.1, "t_shaper": 0.4e-9, "knee": 0.2}


def test_windows_resample_from_each_start():
    time = np.linspace(0, 100e-9, 1001)
    rows = model.windows(time, time, [20e-9, 50e-9], (-1e-9, 2e-9))
    assert rows.shape == (2, 300)
    assert rows[0, 0] == pytest.approx(19e-9)
    assert rows[1, -1] == pytest.approx(52e-9 - model.FIT_GRID_S, abs=1e-12)


def test_window_past_the_run_fails():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        model.windows(time, time, [99e-9], (-1e-9, 2e-9))


def test_shaper_input_expands_above_rest_and_stays_above_zero_below():
    values = model.shaper_input([0.1, -1.0, 50.0], 0.36, 1.4, 0.5)
    assert values[0] == pytest.approx(0.36 + 0.1 * 1.05, abs=1e-4)
    assert 0 < values[1] < 0.01
    assert values[2] == pytest.approx(1.4, abs=1e-3)
    assert model.shaper_input([0.1], 0.36, 1.4, -0.5)[0] < values[0]


def test_shaper_output_falls_only_past_its_switching_point():
    low, high = model.shaper_output(bumps([0.5, 1.2]), **SWITCH)
    assert low.min() > 0.9
    assert high.min() < 0.05
    assert high[-1] > 0.95
    later = model.shaper_output(bumps([1.2]), **{**SWITCH, "v_switch": 0.78})[0]
    assert np.argmax(later < 0.5) > np.argmax(high < 0.5)


def test_switch_fit_recovers_its_parameters():
    inputs = bumps([0.6, 0.72, 0.78, 0.9, 1.3])
    fitted, error = model.fit_switch(inputs, model.shaper_output(inputs, **SWITCH), 0.70)
    assert error < 0.005
    assert fitted["v_switch"] == pytest.approx(0.68, abs=0.005)
    assert fitted["w_switch"] == pytest.approx(0.1, rel=0.1)
    assert fitted["t_shaper"] == pytest.approx(0.4e-9, rel=0.1)


def test_switch_fit_of_a_garbled_output_fails():
    inputs = bumps([0.6, 0.9, 1.3])
    with pytest.raises(ValueError):
        model.fit_switch(inputs, np.random.default_rng(1).uniform(0, 1, inputs.shape), 0.70)


def test_band_pass_of_a_step_follows_its_closed_form():
    # each sample holds the filters after the step of its own input
    time = (np.arange(2000) + 1) * model.FIT_GRID_S
    response = model.band_pass(np.ones((1, len(time))), 0.3e-9, 3e-9)[0]
    rise, decay = 0.3e-9, 3e-9
    expected = (decay * np.exp(-time / decay) - rise * np.exp(-time / rise)) / (decay - rise) - np.exp(-time / rise)
    assert np.max(np.abs(response - expected)) < 0.003
    assert time[np.argmax(response)] == pytest.approx(np.log(decay / rise) * rise * decay / (decay - rise), abs=0.02e-9)


def test_kick_fit_recovers_gain_and_time_constants():
    fallen = 1.4 * (1 - model.shaper_output(bumps([0.75, 0.8, 1.0]), **SWITCH))
    rise, decay = model.KICK_RISE_S[5], model.KICK_DECAY_S[6]
    fitted = model.fit_kick(fallen, 0.08 * model.band_pass(fallen, rise, decay))
    assert fitted["kick"] == pytest.approx(0.08, rel=1e-6)
    assert fitted["t_kick"] == pytest.approx(rise)
    assert fitted["t_kick_decay"] == pytest.approx(decay)


def test_kick_that_pulls_the_input_down_is_taken_as_none():
    fallen = 1.4 * (1 - model.shaper_output(bumps([0.8, 1.0]), **SWITCH))
    fitted = model.fit_kick(fallen, -0.05 * model.band_pass(fallen, model.KICK_RISE_S[5], model.KICK_DECAY_S[6]))
    assert fitted["kick"] == 0


def test_kick_without_a_fall_fails():
    with pytest.raises(ValueError):
        model.fit_kick(np.zeros((2, 500)), np.ones((2, 500)))


def pulses(widths, samples=1000):
    """Rows of shaper output, idle at 1, low for each width in samples from sample 100."""
    index = np.arange(samples)
    return np.array([np.where((index >= 100) & (index < 100 + width), 0.0, 1.0) for width in widths])


def test_stop_lag_tells_rise_from_fall_and_loses_a_short_pulse():
    lag = model.stop_lag(pulses([400, 50]), 0.6e-9, 1.2e-9, 0.3e-9)
    edges = model.crossings(lag)
    assert edges[0, 0] - 1e-9 == pytest.approx(0.6e-9 + 0.3e-9, abs=0.05e-9)
    assert edges[0, 1] - 5e-9 == pytest.approx(1.2e-9 + 0.3e-9, abs=0.05e-9)
    assert np.isnan(edges[1, 0])


def test_stop_fit_recovers_its_times():
    outputs = model.shaper_output(bumps([0.74, 0.9, 1.0, 1.3], hold=200), **SWITCH)
    edges = model.crossings(model.stop_lag(outputs, 0.7e-9, 0.9e-9, 0.25e-9))
    fitted, error = model.fit_stop(outputs, edges[:, 0], edges[:, 1], 0.5e-9)
    assert error < 5e-12
    assert fitted["t_rise"] == pytest.approx(0.7e-9, rel=0.03)
    assert fitted["t_fall"] == pytest.approx(0.9e-9, rel=0.03)
    assert fitted["t_gates"] == pytest.approx(0.25e-9, rel=0.05)


def test_stop_fit_holds_a_short_stop_to_its_floor():
    outputs = model.shaper_output(bumps([0.75, 1.0, 1.3], hold=100), **SWITCH)
    edges = model.crossings(model.stop_lag(outputs, 0.7e-9, 0.9e-9, 0.25e-9))
    held = np.maximum(edges[:, 1], edges[:, 0] + 2.5e-9)
    assert held[0] > edges[0, 1] + 0.5e-9 and held[-1] == edges[-1, 1]
    fitted, error = model.fit_stop(outputs, edges[:, 0], held, 2.5e-9)
    assert error < 5e-12
    assert fitted["t_fall"] == pytest.approx(0.9e-9, rel=0.03)
    with pytest.raises(ValueError):
        model.fit_stop(outputs, edges[:, 0], held, 0.5e-9)


def test_stop_fit_without_a_whole_pulse_fails():
    outputs = model.shaper_output(bumps([0.9, 1.3], hold=200), **SWITCH)
    edges = model.crossings(model.stop_lag(outputs, 0.7e-9, 0.9e-9, 0.25e-9))
    edges[1, 1] = np.nan
    with pytest.raises(ValueError):
        model.fit_stop(outputs, edges[:, 0], edges[:, 1], 0.5e-9)


def test_stop_fit_refuses_stop_ahead_of_the_output():
    outputs = model.shaper_output(bumps([0.9, 1.3], hold=200), **SWITCH)
    with pytest.raises(ValueError):
        model.fit_stop(outputs, np.array([0.5e-9, 0.5e-9]), np.array([1e-9, 1e-9]), 0.5e-9)


def test_crossings_of_a_known_row():
    row = np.array([0, 0.2, 0.6, 1, 1, 0.4, 0, 0])
    edges = model.crossings(np.vstack([row, np.zeros(8)]))
    assert edges[0, 0] == pytest.approx(1.75 * model.FIT_GRID_S)
    assert edges[0, 1] == pytest.approx((4 + 0.5 / 0.6) * model.FIT_GRID_S)
    assert np.all(np.isnan(edges[1]))


def test_bracket_of_a_ladder():
    assert model.bracket([1.0, 2.0, 3.0, 4.0], [False, False, True, True]) == (2.0, 3.0)
    assert model.bracket([1.0, 2.0], [False, True]) == (1.0, 2.0)


@pytest.mark.parametrize("amplitudes, fired", [
    ([1.0, 2.0, 3.0], [True, True, True]),
    ([1.0, 2.0, 3.0], [False, False, False]),
    ([1.0, 2.0, 3.0, 4.0], [False, True, False, True]),
    ([3.0, 2.0, 1.0], [False, True, True]),
    ([1.0, 2.0], [False]),
])
def test_ladder_that_does_not_bracket_fails(amplitudes, fired):
    with pytest.raises(ValueError):
        model.bracket(amplitudes, fired)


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


def test_stop_edges_of_each_return():
    time = np.arange(0, 220e-9, 10e-12)
    current = trapezoid(time, 40e-9, 2e-6) + trapezoid(time, 100e-9, 4e-6) + trapezoid(time, 160e-9, 8e-6)
    stop = ramp(time, 103e-9, 105e-9, 0, SWING) + ramp(time, 163e-9, 166e-9, 0, SWING)
    rows = model.stop_edges(time, current, stop, SWING)
    assert [row["stop_rise"] is not None for row in rows] == [False, True, True]
    assert [row["amplitude"] for row in rows] == pytest.approx([2e-6, 4e-6, 8e-6])
    assert [row["start"] for row in rows] == pytest.approx([40e-9, 100e-9, 160e-9], abs=0.02e-9)
    assert rows[1]["stop_rise"] == pytest.approx(103e-9 + 0.05e-9, abs=0.02e-9)
    assert rows[2]["stop_fall"] - rows[2]["stop_rise"] == pytest.approx(3e-9 - 0.1e-9, abs=0.02e-9)
    assert rows[0]["stop_fall"] is None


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


def flag_run(flag):
    time = np.arange(0, 160e-9, 10e-12)
    current = trapezoid(time, 40e-9, 20e-6) + trapezoid(time, 100e-9, 300e-6)
    stop = ramp(time, 42e-9, 45e-9, 0, SWING) + ramp(time, 102e-9, 107e-9, 0, SWING)
    return time, current, stop, flag(time)


def test_flag_hold_after_stop():
    run = flag_run(lambda time: ramp(time, 100.5e-9, 112e-9, 0, SWING))
    assert model.flag_hold(*run, SWING) == pytest.approx(5e-9, abs=0.02e-9)


@pytest.mark.parametrize("flag", [
    lambda time: np.zeros_like(time),
    lambda time: ramp(time, 40.5e-9, 50e-9, 0, SWING) + ramp(time, 100.5e-9, 112e-9, 0, SWING),
    lambda time: ramp(time, 100.5e-9, 106e-9, 0, SWING),
    lambda time: ramp(time, 100.5e-9, 170e-9, 0, SWING),
    lambda time: ramp(time, 0, 112e-9, 0, SWING),
])
def test_flag_that_misses_fails(flag):
    with pytest.raises(ValueError):
        model.flag_hold(*flag_run(flag), SWING)
