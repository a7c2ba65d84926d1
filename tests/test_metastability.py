import importlib.util
import pathlib

import numpy as np
import pytest

import post_script

from meas import metastability, waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
specification = importlib.util.spec_from_file_location("metastability_bench", ROOT / "bench" / "metastability.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

SWING = 1.8
STEP = 5e-12


def ramp(time, start, end, edge=0.2e-9):
    return np.clip(np.minimum((time - start) / edge, (end - time) / edge), 0, 1)


def step(time, at, rising, edge=0.1e-9):
    up = np.clip((time - at) / edge, 0, 1)
    return SWING * (up if rising else 1 - up)


def run_table(rising=False, edge=20e-9, start=18.3e-9, shaper=19.0e-9, stop=(20.2e-9, 22.9e-9),
              mask_move=(23.0e-9, 25.5e-9), mask_end=None):
    time = np.arange(0, 35e-9, STEP)
    current = 5e-6 * np.clip(np.minimum((time - start) / 0.5e-9, (start + 3e-9 - time) / 0.5e-9), 0, 1)
    mask_from, mask_to = (0.0, SWING) if rising else (SWING, 0.0)
    if mask_end is not None:
        mask_to = mask_end
    share = np.clip((time - mask_move[0]) / (mask_move[1] - mask_move[0]), 0, 1)
    return {"time": time, "vdd": np.full_like(time, SWING), "stop_en": step(time, edge, rising),
            "stop": SWING * ramp(time, *stop) if stop else np.zeros_like(time),
            "mask": mask_from + (mask_to - mask_from) * share,
            "sh_out": 1.4 * (1 - ramp(time, shaper - 0.1e-9, shaper + 2.5e-9)), "iin": current}


def test_time_between_rails_of_a_ramp():
    time = np.linspace(0, 2e-9, 201)
    value = np.clip((time - 0.5e-9) / 1e-9, 0, 1) * SWING
    assert metastability.time_between(time, value, 0.18, 1.62) == pytest.approx(0.8e-9, rel=1e-6)
    assert metastability.settle_time(time, value, 0.18, 1.62) == pytest.approx(1.4e-9, rel=1e-6)


def test_flat_stretch_between_rails_counts_whole():
    time = np.linspace(0, 4e-9, 401)
    value = np.interp(time, [0, 1e-9, 1.01e-9, 3e-9, 3.01e-9, 4e-9], [0, 0, 0.9, 0.9, SWING, SWING])
    assert metastability.time_between(time, value, 0.18, 1.62) == pytest.approx(2.0e-9, abs=0.02e-9)
    assert metastability.settle_time(time, value, 0.18, 1.62) == pytest.approx(3.0e-9, abs=0.01e-9)
    assert metastability.settle_time(time, np.full_like(time, 0.9), 0.18, 1.62) is None


def test_fall_figures_of_a_known_run():
    figures = metastability.measure(run_table())
    assert figures["rising"] == 0
    assert figures["return_offset_ns"] == pytest.approx(-1.5, abs=0.01)
    assert figures["shaper_offset_ns"] == pytest.approx(-1.05, abs=0.01)
    assert figures["stop_pulses"] == 1
    assert figures["stop_width_ns"] == pytest.approx(2.5, abs=0.01)
    assert figures["stop_delay_ns"] == pytest.approx(1.3, abs=0.01)
    assert figures["mask_transit_ns"] == pytest.approx(2.0, abs=0.01)
    assert figures["mask_settle_ns"] == pytest.approx(25.25 - 20.05, abs=0.01)
    assert figures["mask_undecided"] == 0 and figures["mask_high"] == 0


def test_rise_is_told_from_fall_and_offsets_follow_the_edge():
    figures = metastability.measure(run_table(rising=True, edge=21e-9, stop=None, mask_move=(21.5e-9, 22e-9)))
    assert figures["rising"] == 1
    assert figures["shaper_offset_ns"] == pytest.approx(-2.05, abs=0.01)
    assert figures["stop_pulses"] == 0 and "stop_width_ns" not in figures
    assert figures["mask_transit_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["mask_high"] == 1


def test_mask_left_between_rails_is_undecided():
    figures = metastability.measure(run_table(mask_end=0.9))
    assert figures["mask_undecided"] == 1
    assert "mask_settle_ns" not in figures
    assert figures["mask_transit_ns"] > 9


def test_two_edges_of_stop_en_fail():
    table = run_table()
    table["stop_en"] = table["stop_en"] + step(table["time"], 30e-9, True)
    with pytest.raises(waves.WaveError):
        metastability.measure(table)


def test_missing_return_or_vector_fails():
    table = run_table()
    table["iin"] = np.zeros_like(table["time"])
    with pytest.raises(waves.WaveError):
        metastability.measure(table)
    table = run_table()
    del table["sh_out"]
    with pytest.raises(waves.WaveError):
        metastability.measure(table)


@pytest.mark.parametrize("content", [None, " time vdd stop mask stop_en sh_out iin\n 0 1.8 0 0 1.8 1.4 0\n 1e-9 1.8 x 0 1.8 1.4 0\n"])
def test_missing_or_garbled_table_fails_the_script(tmp_path, content):
    result = post_script.run("meas.metastability", tmp_path, "metastability.txt", content)
    assert result.returncode == 1
    assert "mask_transit_ns" not in result.stdout


def test_bisection_closes_on_the_decision():
    seen = []

    def run(offset):
        seen.append(offset)
        return offset > -1234.5

    low, high = bench.bisect(run, -5000.0, 1000.0, 13)
    assert low <= -1234.5 < high
    assert high - low == pytest.approx(6000.0 / 2 ** 13)
    assert len(seen) == 15
    low, high = bench.bisect(lambda offset: offset < 200.0, -5000.0, 1000.0, 13)
    assert low < 200.0 <= high


def test_bisection_with_equal_ends_fails():
    with pytest.raises(bench.RunError):
        bench.bisect(lambda offset: True, -5000.0, 1000.0, 13)


def test_outcomes():
    assert bench.outcome({"stop_pulses": 0}, 2.6) == "masked"
    assert bench.outcome({"stop_pulses": 1, "stop_width_ns": 2.51}, 2.6) == "taken"
    assert bench.outcome({"stop_pulses": 1, "stop_width_ns": 2.49}, 2.6) == "cut"
    assert bench.outcome({"stop_pulses": 2, "stop_width_ns": 2.6}, 2.6) == "double"


def test_window_around_the_decision():
    deltas = [-100, -10, -3, -1, 1, 3, 10, 100]
    values = [0.2, 0.3, 1.5, 2.0, 3.0, 0.9, 0.3, 0.2]
    assert bench.window(deltas[::-1], values[::-1], 1.0) == (4, 13)
    assert bench.window(deltas, values, 5.0) == (0.0, 0.0)
    assert bench.window(deltas, [2.0] * 8, 1.0) == (200, None)


def test_resolution_fit_recovers_the_constant():
    deltas = [-10, -3, -1, -0.4, 0.4, 1, 3, 10, 30, 300]
    values = [0.9 - 0.1 * np.log(abs(delta)) if delta < 0 else 0.6 - 0.05 * np.log(delta) for delta in deltas]
    constant, offset = bench.resolution_fit(deltas, values, -1)
    assert constant == pytest.approx(0.1) and offset == pytest.approx(0.9)
    constant, offset = bench.resolution_fit(deltas, values, 1)
    assert constant == pytest.approx(0.05) and offset == pytest.approx(0.6)
    with pytest.raises(bench.RunError):
        bench.resolution_fit([-100, 1, 2, 300], [0.2, 0.5, 0.4, 0.2], 1)
