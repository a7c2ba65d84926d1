import math
import subprocess
import sys

import numpy as np
import pytest

import post_script
from bench import noise_estimates
from meas import noise

CASES = post_script.ROOT / "tests" / "cases"
FREQUENCY = np.logspace(5, 10, 501)
NOMINAL = {"rest_v": 0.36, "trip_v": 0.70, "peak_5u_v": 1.09, "threshold_ua": 2.33}


def flat(density=4e-7):
    return np.full_like(FREQUENCY, density)


def test_rice_rate_of_band_limited_white_noise():
    low, high = noise.BAND_HZ
    sigma, nu0, log10_rate = noise.crossing_rate(FREQUENCY, flat(), 3 * 4e-7 * math.sqrt(high - low))
    assert sigma == pytest.approx(4e-7 * math.sqrt(high - low), rel=1e-3)
    assert nu0 == pytest.approx(math.sqrt((high ** 3 - low ** 3) / (3 * (high - low))), rel=1e-3)
    assert log10_rate == pytest.approx(math.log10(nu0) - 4.5 / math.log(10), abs=1e-3)


def test_rice_rate_falls_with_the_square_of_the_level():
    _, _, near = noise.crossing_rate(FREQUENCY, flat(), 0.01)
    _, _, far = noise.crossing_rate(FREQUENCY, flat(), 0.02)
    sigma = 4e-7 * math.sqrt(999e6)
    assert near - far == pytest.approx(3 * 0.01 ** 2 / (2 * sigma ** 2) / math.log(10), rel=1e-3)


def test_rice_rate_of_a_rolled_off_spectrum_is_slower():
    _, white, _ = noise.crossing_rate(FREQUENCY, flat(), 0.01)
    _, rolled, _ = noise.crossing_rate(FREQUENCY, flat() / (1 + FREQUENCY / 1e8), 0.01)
    assert rolled < 0.5 * white


def test_rice_rate_without_noise_or_below_the_mean_fails():
    with pytest.raises(ValueError):
        noise.crossing_rate(FREQUENCY, np.zeros_like(FREQUENCY), 0.01)
    with pytest.raises(ValueError):
        noise.crossing_rate(FREQUENCY, flat(), -0.01)


def test_normal_tails():
    assert noise.log10_tail(0) == pytest.approx(math.log10(0.5))
    assert noise.log10_tail(3) == pytest.approx(math.log10(1.3499e-3), abs=1e-4)
    assert noise.log10_tail(-3) == pytest.approx(math.log10(1 - 1.3499e-3), abs=1e-6)
    assert noise.log10_tail(40) == pytest.approx(-349.437, abs=1e-3)
    assert noise.log10_tail(37.6) - noise.log10_tail(37.5) == pytest.approx(-37.55 * 0.1 / math.log(10), rel=1e-3)


def test_stop_and_miss_on_either_side_of_the_threshold():
    assert noise.log10_stop(2.8, 2.5, 0.1) == pytest.approx(math.log10(1 - 1.3499e-3), abs=1e-6)
    assert noise.log10_miss(2.8, 2.5, 0.1) == pytest.approx(math.log10(1.3499e-3), abs=1e-4)
    assert noise.log10_stop(2.2, 2.5, 0.1) == pytest.approx(math.log10(1.3499e-3), abs=1e-4)
    assert noise.amplitude_at(0.5, 2.5, 0.1) == pytest.approx(2.5)
    assert noise.amplitude_at(0.999, 2.5, 0.1) == pytest.approx(2.5 + 0.30902, abs=1e-4)
    assert noise.amplitude_at(0.001, 2.5, 0.1) == pytest.approx(2.5 - 0.30902, abs=1e-4)
    with pytest.raises(ValueError):
        noise.amplitude_at(1.0, 2.5, 0.1)
    with pytest.raises(ValueError):
        noise.log10_stop(2.5, 2.5, 0)


def noise_text(density):
    rows = "\n".join(f"{frequency:.10e} {value:.10e}" for frequency, value in zip(FREQUENCY, density))
    return f" frequency onoise\n{rows}\n"


def post_log(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def write_runs(folder, thresholds=(2.2, 2.4), corners=noise_estimates.CORNERS):
    for corner in corners:
        ac = folder / "ac" / "spec" / "ac" / corner
        ac.mkdir(parents=True)
        (ac / "noise.txt").write_text(noise_text(flat()))
        nominal = folder / "pulse" / "spec" / "pulse" / corner
        nominal.mkdir(parents=True)
        (nominal / "post.log").write_text(post_log(NOMINAL))
        for index, threshold in enumerate(thresholds, 1):
            sample = nominal.parent / f"{corner}_sample_{index}"
            sample.mkdir()
            (sample / "post.log").write_text(post_log({**NOMINAL, "threshold_ua": threshold}))


def test_corner_figures_from_known_runs(tmp_path):
    write_runs(tmp_path)
    rows = noise_estimates.collect(tmp_path / "ac", tmp_path / "pulse", 2)
    assert [row["corner"] for row in rows] == list(noise_estimates.CORNERS)
    row = rows[0]
    sigma = 4e-7 * math.sqrt(999e6)
    assert row["noise_mv"] == pytest.approx(sigma * 1e3, rel=1e-3)
    assert row["distance_mv"] == pytest.approx(340)
    assert row["distance_sigmas"] == pytest.approx(0.34 / sigma, rel=1e-3)
    assert row["gain_kohm"] == pytest.approx(0.73 / 5e-6 / 1e3)
    assert row["input_noise_ua"] == pytest.approx(sigma / (0.73 / 5e-6) * 1e6, rel=1e-3)
    assert row["threshold_mean_ua"] == pytest.approx(2.3)
    assert row["threshold_sigma_ua"] == pytest.approx(0.1 * math.sqrt(2))
    assert row["spread_ua"] == pytest.approx(math.hypot(0.1 * math.sqrt(2), row["input_noise_ua"]))
    assert row["amplitude_50_ua"] == pytest.approx(2.3)
    assert row["amplitude_0p1_ua"] < 2.3 < row["amplitude_99p9_ua"]
    assert row["log10_miss_5u"] < row["log10_stop_1u5"] < -2


def test_missing_or_garbled_runs_fail(tmp_path):
    write_runs(tmp_path)
    with pytest.raises(ValueError):
        noise_estimates.collect(tmp_path / "ac", tmp_path / "pulse", 3)
    (tmp_path / "pulse" / "spec" / "pulse" / "ss_hot_sample_2" / "post.log").write_text("threshold_ua = 2.x\n")
    with pytest.raises(ValueError):
        noise_estimates.collect(tmp_path / "ac", tmp_path / "pulse", 2)
    (tmp_path / "pulse" / "spec" / "pulse" / "tt" / "post.log").write_text(post_log({"rest_v": 0.36}))
    with pytest.raises(ValueError):
        noise_estimates.collect(tmp_path / "ac", tmp_path / "pulse", 2)
    (tmp_path / "ac" / "spec" / "ac" / "tt" / "noise.txt").write_text((CASES / "garbled.txt").read_text())
    with pytest.raises(ValueError):
        noise_estimates.collect(tmp_path / "ac", tmp_path / "pulse", 2)


def test_rest_above_the_trip_point_fails():
    with pytest.raises(ValueError):
        noise_estimates.corner_figures({"frequency": FREQUENCY, "onoise": flat()},
                                       {**NOMINAL, "trip_v": 0.30}, [2.2, 2.4])
    with pytest.raises(ValueError):
        noise_estimates.corner_figures({"frequency": FREQUENCY, "onoise": flat()}, NOMINAL, [2.2])


def test_record_and_datasheet_block(tmp_path):
    write_runs(tmp_path)
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"# Sheet\n\n{noise_estimates.BEGIN}\nstale table\n{noise_estimates.END}\n\nAfter.\n")
    command = [sys.executable, "-m", "bench.noise_estimates", str(tmp_path / "ac"), str(tmp_path / "pulse"), "2",
               str(tmp_path / "record.csv"), str(datasheet)]
    result = subprocess.run(command, cwd=post_script.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "record.csv").read_text().startswith("# make noise-estimates: ")
    rows = noise_estimates.read_record(tmp_path / "record.csv")
    assert rows[0]["threshold_mean_ua"] == pytest.approx(2.3)
    text = datasheet.read_text()
    assert "stale table" not in text and text.endswith("After.\n")
    assert "| tt | 2.30 | 0.141 |" in text

    rows = (tmp_path / "record.csv").read_text().splitlines()
    (tmp_path / "garbled.csv").write_text("\n".join(rows[:3] + [rows[3].replace("ss_hot,", "ss_hot,x")]) + "\n")
    with pytest.raises(ValueError):
        noise_estimates.read_record(tmp_path / "garbled.csv")
    (tmp_path / "short.csv").write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(ValueError):
        noise_estimates.read_record(tmp_path / "short.csv")


def test_estimates_without_runs_or_markers_fail(tmp_path):
    command = [sys.executable, "-m", "bench.noise_estimates", str(tmp_path / "ac"), str(tmp_path / "pulse"), "20",
               str(tmp_path / "record.csv"), str(tmp_path / "datasheet.md")]
    assert subprocess.run(command, cwd=post_script.ROOT, capture_output=True).returncode != 0
    write_runs(tmp_path)
    (tmp_path / "datasheet.md").write_text("# Sheet without markers\n")
    command[5] = "2"
    assert subprocess.run(command, cwd=post_script.ROOT, capture_output=True).returncode != 0
