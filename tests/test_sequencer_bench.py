import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "sequencer.py"

specification = importlib.util.spec_from_file_location("sequencer_bench", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

SETTLE = bench.model_default("t_settle")


def stimulus(seed=bench.SEED):
    built = bench.Stimulus(seed, SETTLE)
    bench.scenario(built)
    return built


def level_at(built, name, when):
    changes = [level for time, level in sorted(built.changes[name]) if time < when]
    return changes[-1] if changes else built.initial[name]


def high_stretches(built, name):
    level = built.initial[name]
    stretches = []
    start = 0.0 if level else None
    for time, new in sorted(built.changes[name]):
        if new and not level:
            start = time
        elif level and not new:
            stretches.append((start, time))
        level = new
    return stretches


def test_fixed_seed_gives_the_same_deck_and_another_seed_another():
    first = bench.deck(stimulus(), "sequencer.vvp", "amprel.osdi")
    assert first == bench.deck(stimulus(), "sequencer.vvp", "amprel.osdi")
    assert first != bench.deck(stimulus(bench.SEED + 1), "sequencer.vvp", "amprel.osdi")
    assert first.startswith("* ") and "${" not in first


def test_scenario_keeps_the_write_rules_and_covers_every_count():
    built = stimulus()
    windows = high_stretches(built, "en_range")[1:]
    strobes = high_stretches(built, "wake_load")[1:]
    for start, end in strobes:
        assert not any(start < window_end and window_start < end for window_start, window_end in windows)
        following = [window_start for window_start, _ in windows if window_start > end]
        assert not following or following[0] - end > bench.PERIOD
    widths = [end - start for start, end in strobes]
    assert min(widths) < 3 * bench.PERIOD and max(widths) >= 4 * bench.PERIOD
    assert len(windows) >= 30 and len(high_stretches(built, "rst_n")) >= 5

    codes = {sum(level_at(built, f"wake_cycles{bit}", start) << bit for bit in range(8)) for start, _ in strobes}
    assert {1, 37, 200, 255, 0} <= codes
    assert {amplitude for _, amplitude in built.returns} == {1.5e-6, 5e-6, 300e-6}


def test_scenario_starts_windows_again_after_short_gaps():
    built = stimulus()
    windows = high_stretches(built, "en_range")[1:]
    gaps = [(earlier[1], later[0]) for earlier, later in zip(windows, windows[1:]) if later[0] - earlier[1] < 10e-9]
    widths = sorted(rise - fall for fall, rise in gaps)
    assert len(widths) == 3
    assert 0.5e-9 <= widths[0] <= 0.7e-9 and 0.8e-9 <= widths[1] <= 1.2e-9 and 5e-9 <= widths[2] <= 7e-9
    for fall, rise in gaps:
        assert any(rise < time < rise + 10e-9 for time, _ in built.returns)
        assert not any(fall - 40e-9 < time < fall for time, _ in built.returns)


def test_model_default_reads_a_scaled_value_and_refuses_a_missing_or_garbled_one(tmp_path):
    source = tmp_path / "chain.va"
    source.write_text("    parameter real t_clear = 23.95n from (0:inf);\n"
                      "    parameter real t_settle = 729.2n from (0:inf);        // s, wake run\n"
                      "    parameter real tz = 115.5k from (0:inf);\n"
                      "    parameter real v_trip = 0.7997;\n"
                      "    parameter real t_rise = 1.3x from (0:inf);\n")
    assert bench.model_default("t_settle", source) == pytest.approx(729.2e-9, rel=1e-9)
    assert bench.model_default("tz", source) == pytest.approx(115.5e3, rel=1e-9)
    assert bench.model_default("v_trip", source) == pytest.approx(0.7997, rel=1e-9)
    for name in ("t_rise", "t_fall", "t_set"):
        with pytest.raises(ValueError):
            bench.model_default(name, source)
    with pytest.raises(OSError):
        bench.model_default("t_settle", tmp_path / "missing.va")


def test_project_model_settles_between_the_count_of_1_and_the_preset():
    assert 2 * bench.PERIOD < SETTLE < bench.PRESET_COUNT * bench.PERIOD


def test_ready_estimate_is_edge_n_plus_2_or_the_settle_time_after_edge_2():
    # CLK crosses half swing at 7.05 ns + k * 8 ns, so edge 1 after 1000 ns is at 1007.05 ns
    for settle in (SETTLE, 2 * SETTLE):
        built = bench.Stimulus(bench.SEED, settle)
        built.count = 1
        assert built.ready_estimate(1000e-9) == pytest.approx(1015.05e-9 + settle + 0.75e-9, abs=1e-12)
    built.count = 255
    assert built.ready_estimate(1000e-9) == pytest.approx(1007.05e-9 + 256 * bench.PERIOD + 0.85e-9, abs=1e-12)


def test_returns_are_apart_and_two_close_returns_are_refused():
    built = stimulus()
    times = sorted(time for time, _ in built.returns)
    assert min(later - earlier for earlier, later in zip(times, times[1:])) >= 30e-9
    built.returns.append((times[5] + 10e-9, 5e-6))
    with pytest.raises(ValueError):
        bench.deck(built, "sequencer.vvp", "amprel.osdi")


@pytest.mark.parametrize("argument", ["--rtl", "--model"])
def test_broken_or_missing_source_fails_the_script(tmp_path, argument):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken(\n")
    source = broken if argument == "--rtl" else tmp_path / "missing.osdi"
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT), argument, str(source)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "failures" not in result.stdout
