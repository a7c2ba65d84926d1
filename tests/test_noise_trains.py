import math
import os
import string
import subprocess
import sys

import numpy as np
import pytest

import post_script
from bench import noise_trains
from meas import noise_trains as trains
from meas import waves

SWING = 1.8
CASES = post_script.ROOT / "tests" / "cases"
STARTS = (60e-9, 180e-9, 300e-9, 420e-9)


def trapezoid(time, start, amplitude):
    return amplitude * np.clip(np.minimum((time - start) / 0.5e-9, (start + 3e-9 - time) / 0.5e-9), 0, 1)


def train_table(amplitude=3e-6, stops=(), starts=STARTS, end=540e-9, shaper=None):
    """STOP pulses as (rise, width) in seconds; the returns at starts."""
    time = np.arange(0, end, 25e-12)
    current = sum((trapezoid(time, start, amplitude) for start in starts), np.zeros_like(time))
    stop = np.zeros_like(time)
    for rise, width in stops:
        stop[(time >= rise) & (time < rise + width)] = SWING
    shaper_in = np.full_like(time, 0.36) if shaper is None else shaper(time)
    return {"time": time, "vdd": np.full_like(time, SWING), "stop": stop, "iin": current, "g2_out": shaper_in}


def test_stop_edges_are_counted_for_each_return_and_between():
    stops = [(STARTS[1] + 3e-9, 2.0e-9), (STARTS[2] + 3e-9, 0.4e-9), (STARTS[2] + 6e-9, 1.5e-9),
             (STARTS[3] + 4e-9, 0.3e-9), (STARTS[3] + 60e-9, 0.8e-9)]
    figures, false_stops = trains.measure(train_table(stops=stops))
    assert figures["returns"] == 4
    assert figures["amplitude_ua"] == pytest.approx(3.0)
    assert (figures["none"], figures["one"], figures["two_or_more"]) == (1, 2, 1)
    assert figures["shortest_stop_ns"] == pytest.approx(0.3, abs=0.03)
    assert figures["false_stops"] == 1
    assert false_stops[0][0] == pytest.approx((STARTS[3] + 60e-9) * 1e9, abs=0.03)
    assert false_stops[0][1] == pytest.approx(0.8, abs=0.03)


def test_shortest_stop_either_way_round():
    first, _ = trains.measure(train_table(stops=[(STARTS[0] + 3e-9, 0.5e-9), (STARTS[1] + 3e-9, 2e-9)]))
    second, _ = trains.measure(train_table(stops=[(STARTS[0] + 3e-9, 2e-9), (STARTS[1] + 3e-9, 0.5e-9)]))
    assert first["shortest_stop_ns"] == pytest.approx(0.5, abs=0.03)
    assert second["shortest_stop_ns"] == pytest.approx(0.5, abs=0.03)


def test_rms_without_returns_is_weighted_by_time():
    time = np.concatenate([np.arange(0, 400e-9, 0.1e-9), 400e-9 + np.arange(0, 100e-9, 1e-12)])
    table = train_table(starts=(), end=500e-9)
    shaper = 0.36 + 0.01 * np.sin(2 * np.pi * 20e6 * time)
    table = {"time": time, **{name: np.interp(time, table["time"], values) for name, values in table.items()
                              if name != "time"}, "g2_out": shaper}
    figures, false_stops = trains.measure(table)
    assert figures == {"returns": 0, "shaper_rms_mv": pytest.approx(10 / math.sqrt(2), rel=0.01), "false_stops": 0}
    assert false_stops == []


def test_broken_trains_fail():
    with pytest.raises(waves.WaveError):
        trains.measure(train_table(stops=[(520e-9, 30e-9)]))
    table = train_table()
    table["iin"] = table["iin"] + trapezoid(table["time"], 500e-9, 4e-6)
    with pytest.raises(waves.WaveError):
        trains.measure(table)
    with pytest.raises(waves.WaveError):
        trains.measure(train_table(starts=STARTS + (530e-9,)))


def test_noise_current_has_the_density_asked_for():
    step = 0.25e-9
    count = 2 ** 16
    frequency = np.logspace(5, 10, 501)
    density = np.where(frequency < 1e8, 5e-12, 10e-12)
    samples = noise_trains.noise_current(frequency, density, count, step, np.random.default_rng(1))

    # linear interpolation as a PWL source does, on a grid ten times finer, in pA^2/Hz
    fine = np.interp(np.arange(count * 10) * step / 10, np.arange(count) * step, samples)
    bins = np.fft.rfftfreq(len(fine), step / 10)
    power = np.abs(np.fft.rfft(fine)) ** 2 * 2 * (step / 10) / len(fine) / 1e-24
    low = (bins > 2e6) & (bins < 9e7)
    high = (bins > 8e8) & (bins < 1e9)
    assert power[low].mean() == pytest.approx(25, rel=0.05)
    assert power[high].mean() == pytest.approx(100, rel=0.05)
    assert power[(bins > 1.1e9) & (bins < 1.9e9)].mean() < 1
    assert power[(bins > 0) & (bins < 0.9e6)].max() < 1e-3


def test_noise_current_repeats_with_its_seed():
    frequency = np.logspace(5, 10, 51)
    density = np.full_like(frequency, 5e-12)
    first, again, other = (noise_trains.noise_current(frequency, density, 4096, 0.25e-9, np.random.default_rng(seed))
                           for seed in (1, 1, 2))
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)
    assert noise_trains.seed("tt", 2.5) == noise_trains.seed("tt", 2.5) != noise_trains.seed("ff_hot", 2.5)


def test_noise_current_refuses_a_coarse_step_or_a_short_density():
    frequency = np.logspace(5, 10, 51)
    density = np.full_like(frequency, 5e-12)
    rng = np.random.default_rng(1)
    with pytest.raises(ValueError):
        noise_trains.noise_current(frequency, density, 4096, 0.6e-9, rng)
    with pytest.raises(ValueError):
        noise_trains.noise_current(frequency[:30], density[:30], 4096, 0.25e-9, rng)
    with pytest.raises(ValueError):
        noise_trains.noise_current(frequency, 0 * density, 4096, 0.25e-9, rng)


def test_input_density_divides_by_the_transimpedance():
    frequency = np.logspace(4, 10, 61)
    ac = {"frequency": frequency, "g2_out": np.full_like(frequency, 1e5) * (1 + 0j)}
    noise_frequency = np.logspace(6, 9, 31)
    noise = {"frequency": noise_frequency, "onoise": np.full_like(noise_frequency, 4e-7)}
    result_frequency, density = noise_trains.input_density(noise, ac)
    assert np.allclose(result_frequency, noise_frequency)
    assert np.allclose(density, 4e-12, rtol=1e-6, atol=0)
    with pytest.raises(ValueError):
        noise_trains.input_density(noise, {"frequency": frequency[:40], "g2_out": ac["g2_out"][:40]})


def test_returns_and_amplitudes():
    points, finish = noise_trains.returns(2.5, count=3, first=60e-9, spacing=120e-9)
    values = [float(word.rstrip("u")) for word in points.replace("+", " ").split()]
    times, levels = np.array(values[0::2]) * 1e9, values[1::2]
    assert levels[1:5] == [0, 2.5, 2.5, 0]
    assert times[1:5] == pytest.approx([60, 60.5, 62.5, 63])
    assert times[-4] == pytest.approx(300)
    assert finish * 1e9 == pytest.approx(420)
    assert noise_trains.returns(0, count=3) == ("0 0", finish)
    assert [noise_trains.amplitude_ua(text) for text in ("2.5u", "3u", "0", "0.0", "3.1e-6")] == \
        pytest.approx([2.5, 3.0, 0.0, 0.0, 3.1])
    with pytest.raises(ValueError):
        noise_trains.amplitude_ua("3 uA")


def test_plain_deck_takes_the_run_includes(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include ../cells/a.spice\n.INCLUDE fixtures.spice\nr1 a 0 1k\n.end\n")
    assert noise_trains.plain_deck(deck, [".include header.spice"]) == \
        "* title\n.include header.spice\nr1 a 0 1k\n.end\n"


def test_pulse_circuit_without_returns_or_control(tmp_path):
    deck = tmp_path / "pulse.sp"
    deck.write_text("* title\n.include x.spice\n\n* returns\niin 0 apd_source pwl(0 0 40n 0\n+ 41n 5u 43n 0)\n"
                    "vreturn apd_source apd 0\nxdut in ibias vdd 0 stop amprel_rx\n.control\ntran 1n 10n\n.endc\n.end\n")
    assert noise_trains.pulse_circuit(deck) == ["vreturn apd_source apd 0", "xdut in ibias vdd 0 stop amprel_rx"]
    deck.write_text("* title\niin 0 apd pwl(0 0 40n 5u)\nxdut in ibias vdd 0 stop amprel_rx\n.end\n")
    with pytest.raises(ValueError):
        noise_trains.pulse_circuit(deck)


def test_train_deck_from_the_pulse_testbench():
    circuit = noise_trains.pulse_circuit(post_script.ROOT / "bench" / "pulse.sp")
    assert not any(line.startswith(("iin", "+", ".control", "wrdata")) for line in circuit)
    points, finish = noise_trains.returns(2.5)
    deck = string.Template((post_script.ROOT / "bench" / "noise_trains.sp").read_text()).substitute(
        includes=".include header.spice", circuit="\n".join(circuit), returns=points, finish=f"{finish:.9g}",
        noise="noise.spice")
    words = [line.split()[0] for line in deck.splitlines() if line.strip() and not line.startswith(("*", "+"))]
    assert words.count("iin") == 1 and words.count("vreturn") == 1 and words.count("xdut") == 1
    assert ".include noise.spice" in deck and "tran 0.1n 3.66e-06" in deck


def table_text(table):
    names = list(table)
    rows = "\n".join(" ".join(f"{table[name][index]:.9e}" for name in names) for index in range(len(table["time"])))
    return " ".join(names) + "\n" + rows + "\n"


def write_run(output, name, table, noise_mv=13.0):
    folder = output / "spec" / "noise_trains" / name
    (folder / "trains").mkdir(parents=True)
    (folder / "ac").mkdir()
    (folder / "trains" / "trains.txt").write_text(table_text(table))
    frequency = np.logspace(5, 10, 51)
    density = np.full_like(frequency, noise_mv * 1e-3 / math.sqrt(999e6))
    (folder / "ac" / "noise.txt").write_text("frequency onoise\n" + "".join(
        f"{value:.9e} {level:.9e}\n" for value, level in zip(frequency, density)))


def noise_only(rms_mv):
    return train_table(starts=(), shaper=lambda time: 0.36 + rms_mv * 1e-3 * math.sqrt(2) * np.sin(2 * np.pi * 50e6 * time))


def test_record_of_the_trains(tmp_path):
    write_run(tmp_path, "tt_amplitude_0.0", noise_only(13.2))
    write_run(tmp_path, "tt_amplitude_3u", train_table(stops=[(STARTS[0] + 3e-9, 1.2e-9), (520e-9, 0.5e-9)]))
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"# Sheet\n{noise_trains.BEGIN}\n{noise_trains.END}\n")
    command = [sys.executable, "-m", "bench.noise_trains", "collect", str(tmp_path), str(tmp_path / "record.csv"),
               str(datasheet)]
    result = subprocess.run(command, cwd=post_script.ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = noise_trains.read_record(tmp_path / "record.csv")
    assert [row["amplitude_ua"] for row in rows] == [0.0, 3.0]
    assert rows[0]["shaper_rms_mv"] == pytest.approx(13.2, rel=0.01)
    assert rows[0]["noise_rms_mv"] == pytest.approx(13.0, rel=0.01)
    assert (rows[1]["none"], rows[1]["one"], rows[1]["false_stops"]) == (3, 1, 1)
    assert rows[1]["false_stop_list"] == [(pytest.approx(520, abs=0.05), pytest.approx(0.5, abs=0.03))]
    text = datasheet.read_text()
    assert "| tt | 3 | 4 | 3 | 1 | 0 | 1.20 | 1 |" in text
    assert "520.0 ns (0.50 ns wide, tt, 3 uA)" in text


def test_trains_fail_on_a_level_mismatch_a_missing_check_or_a_garbled_run(tmp_path):
    write_run(tmp_path / "mismatch", "tt_amplitude_0.0", noise_only(15.0))
    with pytest.raises(ValueError):
        noise_trains.collect([tmp_path / "mismatch"])
    write_run(tmp_path / "unchecked", "tt_amplitude_3u", train_table())
    with pytest.raises(ValueError):
        noise_trains.collect([tmp_path / "unchecked"])
    write_run(tmp_path / "amplitude", "tt_amplitude_0.0", noise_only(13.0))
    write_run(tmp_path / "amplitude", "tt_amplitude_2.5u", train_table())
    with pytest.raises(ValueError):
        noise_trains.collect([tmp_path / "amplitude"])
    write_run(tmp_path / "garbled", "tt_amplitude_0.0", noise_only(13.0))
    (tmp_path / "garbled" / "spec" / "noise_trains" / "tt_amplitude_0.0" / "trains" / "trains.txt").write_text(
        (CASES / "garbled.txt").read_text())
    with pytest.raises(ValueError):
        noise_trains.collect([tmp_path / "garbled"])
    with pytest.raises(ValueError):
        noise_trains.collect([tmp_path / "empty"])


def test_trains_outside_signoff_fail():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "bench.noise_trains"], cwd=post_script.ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
