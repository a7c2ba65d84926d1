import numpy as np
import pytest

from bench import model_sweep

SWING = 1.8


def trapezoid(time, start, amplitude):
    return amplitude * np.clip(np.minimum((time - start) / 0.5e-9, (start + 3e-9 - time) / 0.5e-9), 0, 1)


def high(time, start, end):
    return SWING * ((time >= start) & (time < end))


def test_card_is_read(tmp_path):
    path = tmp_path / "amprel_model.spice"
    path.write_text(".model amprel amprel_rx_model\n+ tz=115540\n+ v_trip=0.7997\n")
    assert model_sweep.read_card(path) == {"tz": 115540.0, "v_trip": 0.7997}


def test_garbled_card_fails(tmp_path):
    path = tmp_path / "amprel_model.spice"
    path.write_text(".model amprel bsim4\n+ tz=115540\n")
    with pytest.raises(ValueError):
        model_sweep.read_card(path)


def test_parameters_need_every_corner(tmp_path):
    path = tmp_path / "parameters.csv"
    path.write_text("# made by hand\ncorner,vdd,tz\ntt,1.8,115540\nss_cold,1.71,92000\n")
    with pytest.raises(ValueError):
        model_sweep.read_parameters(path)


def test_delays_and_edges_of_each_return():
    time = np.arange(0, 300e-9, 10e-12)
    current = trapezoid(time, 40e-9, 1.5e-6) + trapezoid(time, 100e-9, 5e-6) + trapezoid(time, 200e-9, 300e-6)
    stop = high(time, 100.25e-9 + 2.7e-9, 105e-9) + high(time, 200.25e-9 + 1.6e-9, 205e-9) + high(time, 210e-9, 212e-9)
    rows = model_sweep.delays(time, current, stop, SWING)
    assert [count for _, _, count in rows] == [0, 1, 2]
    assert rows[0][1] is None
    assert rows[1][1] == pytest.approx(2.7e-9, abs=0.02e-9)
    assert rows[2][1] == pytest.approx(1.6e-9, abs=0.02e-9)
