import numpy as np
import pytest

import post_script
from bench import stop_floor
from meas import floor, waves

SWING = 1.8
STARTS = [40e-9, 90e-9, 140e-9, 190e-9, 240e-9, 290e-9]


def floor_table(widths, end=340e-9):
    """Each pulse of the shaper input gives a STOP 1 ns later of the given width, or none where it is None."""
    time = np.arange(0, end, 10e-12)
    drive = np.full_like(time, 0.3)
    stop = np.zeros_like(time)
    for start, width in zip(STARTS, widths):
        drive[(time >= start) & (time < start + 0.5e-9)] = 1.1
        if width is not None:
            stop[(time >= start + 1e-9) & (time < start + 1e-9 + width)] = SWING
    return {"time": time, "vdd": np.full_like(time, SWING), "stop": stop, "g2_out": drive}


def test_floor_of_known_widths_in_either_order():
    for widths in ([1.4e-9, 1.4e-9, 1.5e-9, 1.6e-9, 2.0e-9, 3.5e-9], [None, 1.5e-9, 1.4e-9, 1.6e-9, 2.0e-9, 3.5e-9]):
        figures = floor.measure(floor_table(widths))
        assert figures["floor_ns"] == pytest.approx(1.4, abs=0.02)
        assert figures["width_6_ns"] == pytest.approx(3.5, abs=0.02)
    assert floor.measure(floor_table([1.4e-9, 1.4e-9, 1.5e-9, 1.6e-9, 2.0e-9, 3.5e-9]))["rising"] == 1
    figures = floor.measure(floor_table([None, 1.5e-9, 1.4e-9, 1.6e-9, 2.0e-9, 3.5e-9]))
    assert figures["rising"] == 0
    assert figures["edges_1"] == 0 and "width_1_ns" not in figures


def test_floor_without_any_stop_or_with_a_lost_pulse_fails():
    with pytest.raises(waves.WaveError):
        floor.measure(floor_table([None] * 6))
    table = floor_table([1.4e-9] * 6)
    table["g2_out"][(table["time"] >= STARTS[3]) & (table["time"] < STARTS[3] + 1e-9)] = 0.3
    with pytest.raises(waves.WaveError):
        floor.measure(table)


def test_floor_post_fails_on_missing_and_garbled_tables(tmp_path):
    assert post_script.run("meas.floor", tmp_path, "floor.txt", None).returncode != 0
    garbled = (post_script.ROOT / "tests" / "cases" / "garbled.txt").read_text()
    assert post_script.run("meas.floor", tmp_path, "floor.txt", garbled).returncode != 0


def write_log(folder, corner, text):
    run = folder / "spec" / "floor" / corner
    run.mkdir(parents=True)
    (run / "post.log").write_text(text)


def test_floor_record_counts_the_pulses_and_fails_on_a_missing_figure(tmp_path):
    counts = "".join(f"edges_{index} = {0 if index == 1 else 1}\n" for index in range(1, 7))
    write_log(tmp_path, "tt", counts + "floor_ns = 1.4\nwidth_6_ns = 3.5\nrising = 1\n")
    assert stop_floor.collect(tmp_path, corners=("tt",)) == [["tt", "5", "1.4", "3.5", "1"]]
    write_log(tmp_path, "ff_hot", counts + "floor_ns = 1.4\nrising = 1\n")
    with pytest.raises(ValueError):
        stop_floor.collect(tmp_path, corners=("tt", "ff_hot"))
