import pathlib

import numpy as np
import pytest

from meas import waves

CASES = pathlib.Path(__file__).parent / "cases"


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_complex_columns_are_joined(tmp_path):
    path = write(tmp_path, " frequency v v i\n 1e6 1.0 -2.0 3.0\n 2e6 0.5 0.25 4.0\n")
    table = waves.read_table(path)
    assert list(table) == ["frequency", "v", "i"]
    assert table["v"][0] == complex(1.0, -2.0)
    assert table["v"][1] == complex(0.5, 0.25)
    assert np.allclose(table["i"], [3.0, 4.0])


def test_garbled_value_fails():
    with pytest.raises(waves.WaveError):
        waves.read_table(CASES / "garbled.txt")


def test_short_row_fails():
    with pytest.raises(waves.WaveError):
        waves.read_table(CASES / "short_rows.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_table(tmp_path / "absent.txt")


def test_header_only_fails(tmp_path):
    with pytest.raises(waves.WaveError):
        waves.read_table(write(tmp_path, " time stop\n"))


def test_missing_vector_fails(tmp_path):
    table = waves.read_table(write(tmp_path, " time a\n 0 1\n 1 2\n"))
    with pytest.raises(waves.WaveError):
        waves.column(table, "b")


def test_scale_must_increase(tmp_path):
    table = waves.read_table(write(tmp_path, " time a\n 0 1\n 2 2\n 1 3\n"))
    with pytest.raises(waves.WaveError):
        waves.scale(table)
