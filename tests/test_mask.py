import numpy as np
import pytest

import post_script

from meas import edges, mask, waves

SWING = 1.8
STEP = 20e-12


def ramp(time, start, end, edge=0.2e-9):
    return SWING * np.clip(np.minimum((time - start) / edge, (end - time) / edge), 0, 1)


def mask_table(stops=((50e-9, 52.5e-9), (69e-9, 75e-9)), mask_highs=((41e-9, 75.5e-9), (151e-9, 180.5e-9)),
               reset_end=10e-9):
    time = np.arange(0, 400e-9, STEP)
    stop_en = ramp(time, 40e-9, 70e-9) + ramp(time, 150e-9, 180e-9)
    table = {"time": time, "vdd": np.full_like(time, SWING), "stop_en": stop_en,
             "rst_n": np.where(time < reset_end, 0.0, SWING),
             "stop": sum((ramp(time, start, end) for start, end in stops), np.zeros_like(time)),
             "mask": sum((ramp(time, start, end) for start, end in mask_highs), np.zeros_like(time))}
    return table


def test_high_intervals_of_a_known_signal():
    time = np.arange(0, 100e-9, STEP)
    value = ramp(time, 10e-9, 12.5e-9) + ramp(time, 50e-9, 50.5e-9)
    found = edges.high_intervals(time, value, SWING)
    assert found.shape == (2, 2)
    assert found[0] == pytest.approx([10.1e-9, 12.4e-9], abs=1e-12)
    assert found[1] == pytest.approx([50.1e-9, 50.4e-9], abs=1e-12)
    assert edges.shortest_pulse(time, value, SWING) == pytest.approx(0.3e-9, abs=1e-12)


def test_pulses_cut_by_the_ends_of_the_run_are_left_out():
    time = np.arange(0, 100e-9, STEP)
    value = ramp(time, -1e-9, 5e-9) + ramp(time, 40e-9, 42e-9) + ramp(time, 95e-9, 200e-9)
    found = edges.high_intervals(time, value, SWING)
    assert len(found) == 1 and found[0] == pytest.approx([40.1e-9, 41.9e-9], abs=1e-12)
    assert edges.shortest_pulse(time, np.zeros_like(time), SWING) is None


def test_mask_figures_of_a_known_run():
    figures = mask.measure(mask_table())
    assert figures["stop_pulses"] == 2
    assert figures["runt_pulses"] == 0
    assert figures["stop_after_close"] == 0
    assert figures["stop_after_clear"] == 0
    assert figures["stop_min_width_ns"] == pytest.approx(2.3, abs=0.01)
    assert figures["mask_close_ns"] == pytest.approx(75.4 - 69.9, abs=0.03)


def test_runt_is_counted_wherever_it_falls():
    for runt in ((60e-9, 60.5e-9), (160e-9, 160.5e-9)):
        figures = mask.measure(mask_table(stops=((50e-9, 52.5e-9), runt)))
        assert figures["runt_pulses"] == 1
        assert figures["stop_min_width_ns"] == pytest.approx(0.3, abs=0.01)


def test_stop_after_the_mask_closed_is_counted():
    figures = mask.measure(mask_table(stops=((50e-9, 52.5e-9), (100e-9, 103e-9))))
    assert figures["stop_after_close"] == 1
    assert figures["runt_pulses"] == 0


def test_stop_before_the_mask_closed_is_not_counted():
    figures = mask.measure(mask_table(stops=((69e-9, 79e-9),), mask_highs=((41e-9, 79.5e-9), (151e-9, 180.5e-9))))
    assert figures["stop_after_close"] == 0


def test_stop_held_high_after_the_mask_closed_is_counted():
    figures = mask.measure(mask_table(stops=((50e-9, 52.5e-9), (69e-9, 90e-9))))
    assert figures["stop_after_close"] == 1


def test_mask_that_never_closes_is_counted():
    figures = mask.measure(mask_table(mask_highs=((41e-9, 75.5e-9), (151e-9, 500e-9))))
    assert figures["stop_after_close"] == 1


def test_outputs_high_after_the_reset_are_counted():
    assert mask.measure(mask_table(mask_highs=((0, 12e-9), (41e-9, 75.5e-9))))["stop_after_clear"] == 1
    figures = mask.measure(mask_table(stops=((0, 20e-9), (50e-9, 52.5e-9)), mask_highs=((0, 25e-9), (41e-9, 75.5e-9))))
    assert figures["stop_after_clear"] == 2


def test_run_without_reset_at_the_start_fails():
    with pytest.raises(waves.WaveError):
        mask.measure(mask_table(reset_end=0.0))


def test_missing_vector_fails():
    table = mask_table()
    del table["mask"]
    with pytest.raises(waves.WaveError):
        mask.measure(table)


@pytest.mark.parametrize("content", [None, " time vdd stop mask stop_en rst_n\n 0 1.8 0 0 0 0\n 1e-9 1.8 0.2 nan-ish 0 0\n"])
def test_missing_or_garbled_table_fails_the_script(tmp_path, content):
    result = post_script.run("meas.mask", tmp_path, "mask.txt", content)
    assert result.returncode == 1
    assert "runt_pulses" not in result.stdout
