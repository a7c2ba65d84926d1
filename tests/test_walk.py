import numpy as np
import pytest

import post_script
from bench import walk_sweep
from meas import walk, waves

SWING = 1.8
CASES = post_script.ROOT / "tests" / "cases"


def trapezoid(time, start, amplitude):
    return amplitude * np.clip(np.minimum((time - start) / 0.5e-9, (start + 3e-9 - time) / 0.5e-9), 0, 1)


def walk_table(amplitude=5e-6, pulses=((2.7e-9, 2.4e-9),), end=100e-9, flag=None):
    """flag: start and end of OVL high, from the half height of the return"""
    time = np.arange(0, end, 25e-12)
    current = trapezoid(time, 40e-9, amplitude)
    stop = np.zeros_like(time)
    half = 40.25e-9
    for delay, width in pulses:
        stop[(time >= half + delay) & (time < half + delay + width)] = SWING
    ovl = np.zeros_like(time)
    if flag:
        ovl[(time >= half + flag[0]) & (time < half + flag[1])] = SWING
    return {"time": time, "vdd": np.full_like(time, SWING), "stop": stop, "ovl": ovl, "iin": current}


def test_walk_figures_of_a_known_pulse():
    figures = walk.measure(walk_table(300e-6, ((1.6e-9, 8.5e-9),)))
    assert figures["amplitude_ua"] == pytest.approx(300)
    assert figures["edges"] == 1
    assert figures["delay_ns"] == pytest.approx(1.6, abs=0.03)
    assert figures["width_ns"] == pytest.approx(8.5, abs=0.03)
    assert figures["ovl"] == 0
    assert "ovl_hold_ns" not in figures


def test_walk_flag_is_read_at_the_fall_of_stop():
    figures = walk.measure(walk_table(1e-3, ((1.5e-9, 5e-9),), flag=(0.5e-9, 7.5e-9)))
    assert figures["ovl"] == 1
    assert figures["ovl_hold_ns"] == pytest.approx(1.0, abs=0.03)
    figures = walk.measure(walk_table(1e-3, ((1.5e-9, 5e-9),), flag=(0.5e-9, 6.0e-9)))
    assert figures["ovl"] == 0
    figures = walk.measure(walk_table(1e-3, ((1.5e-9, 5e-9),), flag=(8e-9, 9e-9)))
    assert figures["ovl"] == 0


def test_walk_flag_high_at_the_end_of_the_run_fails():
    with pytest.raises(waves.WaveError):
        walk.measure(walk_table(1e-3, ((1.5e-9, 5e-9),), flag=(0.5e-9, 100e-9)))


def test_walk_takes_the_first_pulse_and_counts_both():
    figures = walk.measure(walk_table(pulses=((2.0e-9, 3.0e-9), (20e-9, 1.0e-9))))
    assert figures["edges"] == 2
    assert figures["delay_ns"] == pytest.approx(2.0, abs=0.03)
    assert figures["width_ns"] == pytest.approx(3.0, abs=0.03)
    figures = walk.measure(walk_table(pulses=((2.0e-9, 1.0e-9), (20e-9, 3.0e-9))))
    assert figures["width_ns"] == pytest.approx(1.0, abs=0.03)


def test_walk_edge_before_the_return_is_counted_without_a_delay():
    figures = walk.measure(walk_table(pulses=((-20e-9, 2e-9),)))
    assert figures["edges"] == 1
    assert "delay_ns" not in figures


def test_walk_without_stop_has_no_delay():
    figures = walk.measure(walk_table(pulses=()))
    assert figures["edges"] == 0
    assert "delay_ns" not in figures and "width_ns" not in figures


def test_walk_stop_high_at_the_end_of_the_run_fails():
    with pytest.raises(waves.WaveError):
        walk.measure(walk_table(pulses=((2e-9, 100e-9),)))


def test_walk_without_a_return_fails():
    with pytest.raises(waves.WaveError):
        walk.measure(walk_table(amplitude=0))


def test_walk_post_fails_on_missing_and_garbled_tables(tmp_path):
    assert post_script.run("meas.walk", tmp_path, "walk.txt", None).returncode != 0
    garbled = (CASES / "garbled.txt").read_text()
    assert post_script.run("meas.walk", tmp_path, "walk.txt", garbled).returncode != 0


def test_amplitudes_in_spice_units():
    assert [walk_sweep.amplitude_ua(text) for text in ("3u", "1.5m", "5m", "500n", "0.001")] == \
        pytest.approx([3, 1500, 5000, 0.5, 1000])
    with pytest.raises(ValueError):
        walk_sweep.amplitude_ua("5 uA")
    with pytest.raises(ValueError):
        walk_sweep.amplitude_ua("0")


def write_run(folder, name, text):
    run = folder / "spec" / "walk" / name
    run.mkdir(parents=True)
    if text is not None:
        (run / "post.log").write_text(text)


def log(amplitude, edges=1, delay=2.0, width=3.0, flag=0):
    text = f"amplitude_ua = {amplitude:g}\nedges = {edges}\n"
    return text + (f"delay_ns = {delay:g}\nwidth_ns = {width:g}\novl = {flag}\n" if edges else "")


def test_collect_rows_in_corner_and_amplitude_order(tmp_path):
    write_run(tmp_path, "tt_amplitude_1m", log(1000, delay=1.5, width=9.0, flag=1))
    write_run(tmp_path, "tt_amplitude_3u", log(3, edges=0))
    write_run(tmp_path, "ss_cold_amplitude_3u", log(3, delay=3.5, width=2.0))
    write_run(tmp_path, "ss_cold_amplitude_1m", log(1000, edges=2, delay=1.8, width=8.0))
    rows = walk_sweep.collect(tmp_path, [1000, 3], corners=("tt", "ss_cold"))
    assert rows == [["tt", "3", "0", "", "", ""], ["tt", "1000", "1", "1.5", "9", "1"],
                    ["ss_cold", "3", "1", "3.5", "2", "0"], ["ss_cold", "1000", "2", "1.8", "8", "0"]]


@pytest.mark.parametrize("text", [None, "", "walk.txt: expected one return, found 0\n",
                                  "amplitude_ua = 3\nedges = 1\ndelay_ns = 2\n", "amplitude_ua = 3\nedges = nan\n",
                                  "amplitude_ua = 3\nedges = 1\ndelay_ns = 2\nwidth_ns = 3\n",
                                  "amplitude_ua = 3\nedges = 1\ndelay_ns = 2\nwidth_ns = 3\novl = 2\n"])
def test_collect_fails_on_a_failed_run(tmp_path, text):
    write_run(tmp_path, "tt_amplitude_5u", log(5))
    write_run(tmp_path, "tt_amplitude_3u", text)
    with pytest.raises(ValueError):
        walk_sweep.collect(tmp_path, [3, 5], corners=("tt",))


def test_collect_fails_on_a_missing_or_wrong_amplitude(tmp_path):
    write_run(tmp_path, "tt_amplitude_5u", log(5))
    with pytest.raises(ValueError):
        walk_sweep.collect(tmp_path, [3, 5], corners=("tt",))
    write_run(tmp_path, "tt_amplitude_3u", log(4))
    with pytest.raises(ValueError):
        walk_sweep.collect(tmp_path, [3, 5], corners=("tt",))


def test_collect_fails_on_a_run_of_another_corner(tmp_path):
    write_run(tmp_path, "tt_amplitude_5u", log(5))
    write_run(tmp_path, "sf_cold_amplitude_5u", log(5))
    with pytest.raises(ValueError):
        walk_sweep.collect(tmp_path, [5], corners=("tt",))


AMPLITUDES = [3, 5, 10, 100, 1000, 5000]
SPAN_1MA = (5.0, 1000.0)


def sweep_text(corners, flags=None):
    lines = ["# test case", ",".join(walk_sweep.COLUMNS)]
    for corner, (edges, delays, widths) in corners.items():
        corner_flags = (flags or {}).get(corner, [0] * len(AMPLITUDES))
        for amplitude, count, delay, width, flag in zip(AMPLITUDES, edges, delays, widths, corner_flags):
            cells = ["", "", ""] if np.isnan(delay) else [f"{delay:g}", f"{width:g}", str(flag)]
            lines.append(",".join([corner, f"{amplitude:g}", str(count), *cells]))
    return "\n".join(lines) + "\n"


def linear(delay_at_zero, slope):
    widths = np.array([2.0, 2.5, 3.0, 5.0, 8.0, 10.0])
    return [1] * 6, list(delay_at_zero + slope * widths), list(widths)


def tables(tmp_path, corners, flags=None):
    path = tmp_path / "walk_sweep.csv"
    path.write_text(sweep_text(corners, flags))
    return walk_sweep.read_sweep(path, corners=tuple(corners))


def test_residual_of_a_known_sweep(tmp_path):
    # tt lies on a line of -0.1 ns/ns; ss_cold has twice the slope and a bump of 0.1 ns at 10 uA
    edges, delays, widths = linear(3.0, -0.1)
    bent = list(np.array(delays) - 0.1 * (np.array(widths) - 2.0) + np.array([0, 0, 0.1, 0, 0, 0]))
    sweep = tables(tmp_path, {"tt": (edges, delays, widths), "ss_cold": (edges, bent, widths)})
    figures = walk_sweep.walk_figures(sweep, span=SPAN_1MA)
    assert figures["tt"]["walk"] == pytest.approx(0.55)
    assert figures["tt"]["own"] == pytest.approx(0.0, abs=1e-9)
    assert figures["tt"]["reference"] == pytest.approx(0.0, abs=1e-9)

    # left out in turn, 5, 10, 100 uA and 1 mA miss their neighbours' line by -0.05, 0.1, -0.06 and 0 ns
    assert figures["ss_cold"]["own"] == pytest.approx(0.16)
    reference = [-0.1 * (width - 2.0) for width in (2.5, 3.0, 5.0, 8.0)]
    reference[1] += 0.1
    assert figures["ss_cold"]["reference"] == pytest.approx(max(reference) - min(reference))
    assert figures["ss_cold"]["no_single"].size == 0
    assert figures["ss_cold"]["not_rising"].size == 0


def test_width_that_falls_is_listed_at_its_own_corner(tmp_path):
    edges, delays, widths = linear(3.0, -0.1)
    falls_late = list(widths)
    falls_late[4] = 4.5
    falls_early = list(widths)
    falls_early[3] = 2.9
    sweep = tables(tmp_path, {"tt": (edges, delays, widths), "ss_cold": (edges, delays, falls_late),
                              "ff_hot": (edges, delays, falls_early)})
    figures = walk_sweep.walk_figures(sweep, span=SPAN_1MA)
    assert list(figures["ss_cold"]["not_rising"]) == [1000]
    assert list(figures["ff_hot"]["not_rising"]) == [100]
    assert figures["tt"]["not_rising"].size == 0

    # 1 mA at ss_cold reads as a return of 4.5 ns on the line through 10 and 100 uA, 0.35 ns too late;
    # left out in turn, 100 uA is read off the line through 10 uA and 5 mA, which is the same line
    assert figures["ss_cold"]["own"] == pytest.approx(0.35)
    assert figures["ss_cold"]["reference"] == pytest.approx(0.35)


def test_width_that_stays_below_an_earlier_one_is_listed(tmp_path):
    edges, delays, widths = linear(3.0, -0.1)
    dips = list(widths)
    dips[3], dips[4] = 3.0, 2.9
    sweep = tables(tmp_path, {"tt": (edges, delays, widths), "ss_cold": (edges, delays, dips)})
    assert list(walk_sweep.walk_figures(sweep)["ss_cold"]["not_rising"]) == [100, 1000]


def test_missing_stop_inside_the_span_leaves_no_residual(tmp_path):
    edges, delays, widths = linear(3.0, -0.1)
    lost = list(delays)
    lost[0] = lost[2] = np.nan
    counts = [0, 1, 2, 1, 1, 1]
    sweep = tables(tmp_path, {"tt": (edges, delays, widths), "ss_cold": (counts, lost, widths)})
    figures = walk_sweep.walk_figures(sweep)
    assert list(figures["ss_cold"]["no_single"]) == [3, 10]
    assert figures["ss_cold"]["own"] == "no single STOP edge"


def test_width_beyond_the_reference_table_is_held_at_its_end(tmp_path):
    edges, delays, widths = linear(3.0, -0.1)
    wide = [width + 3.0 for width in widths]
    sweep = tables(tmp_path, {"tt": (edges, delays, widths), "ff_hot": (edges, delays, wide)})
    # 5, 10 and 100 uA read 0.3 ns late inside the tt table; 1 mA, at 11 ns, reads as its 10 ns end
    # (2.0 ns) and comes 0.2 ns late
    assert walk_sweep.walk_figures(sweep, span=SPAN_1MA)["ff_hot"]["reference"] == pytest.approx(0.1)


def test_correction_table_that_falls_is_refused():
    with pytest.raises(ValueError):
        walk_sweep.corrected(2.0, 3.0, np.array([2.0, 4.0, 3.0]), np.array([3.0, 2.0, 2.5]))


def test_sweep_file_faults_fail(tmp_path):
    edges, delays, widths = linear(3.0, -0.1)
    good = sweep_text({"tt": (edges, delays, widths), "ss_cold": (edges, delays, widths)})
    path = tmp_path / "walk_sweep.csv"
    with pytest.raises(ValueError):
        walk_sweep.read_sweep(path, corners=("tt", "ss_cold"))
    faults = [good.replace("tt,10,1,", "tt,10,one,"), good.replace("width_ns", "width"),
              "\n".join(line for line in good.splitlines() if not line.startswith("ss_cold")),
              "\n".join(line for line in good.splitlines() if not line.startswith("ss_cold,100,")),
              good.replace("tt,10,1,2.7,3,0", "tt,10,1,2.7,,0"), good.replace("tt,10,1,2.7,3,0", "tt,10,1,2.7,3,"),
              good.replace("tt,10,1,2.7,3,0", "tt,10,1,2.7,3,2"), good + "tt,10,1,2.7,3,0\n"]
    for text in faults:
        path.write_text(text)
        with pytest.raises(ValueError):
            walk_sweep.read_sweep(path, corners=("tt", "ss_cold"))


def test_tables_replace_only_their_block(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"# Title\n\nbefore\n\n{walk_sweep.BEGIN}\nold\n{walk_sweep.END}\n\nafter\n")
    walk_sweep.replace_block(document, "new")
    assert document.read_text() == f"# Title\n\nbefore\n\n{walk_sweep.BEGIN}\nnew\n{walk_sweep.END}\n\nafter\n"
    document.write_text("# Title\n\nno markers\n")
    with pytest.raises(ValueError):
        walk_sweep.replace_block(document, "new")


def test_tables_name_the_corner_where_the_width_falls(tmp_path):
    edges, delays, widths = linear(3.0, -0.1)
    falls = list(widths)
    falls[5] = 7.0
    sweep = tables(tmp_path, {"tt": (edges, delays, widths), "ss_cold": (edges, delays, falls)})
    text = walk_sweep.markdown(sweep, walk_sweep.walk_figures(sweep))
    assert "does not rise with amplitude at ss_cold (5 mA)" in text
    assert "| 5 mA | 10.000 | 2.000 | 7.000 | 2.000 |" in text
    sweep = tables(tmp_path, {"tt": (edges, delays, widths), "ss_cold": (edges, delays, widths)})
    assert "At every corner the width rises" in walk_sweep.markdown(sweep, walk_sweep.walk_figures(sweep))


def test_shortest_width_in_either_order(tmp_path):
    edges, delays, widths = linear(3.0, -0.1)
    narrow = list(widths)
    narrow[1] = 0.5
    for first, second in (("tt", "ss_cold"), ("ss_cold", "tt")):
        sweep = tables(tmp_path, {first: (edges, delays, narrow), second: (edges, delays, widths)})
        assert walk_sweep.shortest(sweep) == (0.5, first, 5.0)


def test_reference_corner_takes_its_own_residual(tmp_path):
    edges, delays, widths = linear(3.0, -0.1)
    bent = list(np.array(delays) + np.array([0, 0, 0.1, 0, 0, 0]))
    sweep = tables(tmp_path, {"tt": (edges, bent, widths), "ss_cold": (edges, delays, widths)})
    figures = walk_sweep.walk_figures(sweep, span=SPAN_1MA)
    assert figures["tt"]["reference"] == figures["tt"]["own"]
    assert figures["tt"]["own"] == pytest.approx(0.16)
    assert figures["ss_cold"]["reference"] == pytest.approx(0.1)


def test_flagged_returns_take_a_table_of_their_own(tmp_path):
    # 1 and 5 mA fall back to widths of 4.0 and 4.5 ns, 1.5 and 1.4 ns late; unflagged they read off
    # the line of the others, flagged they only miss each other by 0.1 ns either way
    edges, delays, widths = linear(3.0, -0.1)
    falls, late = list(widths), list(delays)
    falls[4], falls[5] = 4.0, 4.5
    late[4], late[5] = 1.5, 1.4
    corners = {"tt": (edges, delays, widths), "ss_cold": (edges, late, falls)}
    plain = walk_sweep.walk_figures(tables(tmp_path, corners))
    assert plain["ss_cold"]["own"] == pytest.approx(1.15, abs=0.01)
    assert plain["ss_cold"]["flagged_from"] is None
    # 100 uA, left out, is read at the 3 uA end of its table, 0.2 ns early
    figures = walk_sweep.walk_figures(tables(tmp_path, corners, {"ss_cold": [0, 0, 0, 0, 1, 1]}))
    assert figures["ss_cold"]["own"] == pytest.approx(0.3)
    assert figures["ss_cold"]["flagged_from"] == 1000
    assert figures["ss_cold"]["not_rising"].size == 0
    # the tt table has no flagged entry, so the flagged returns have none to be read off
    assert figures["ss_cold"]["reference"] == "table too short"


def test_flag_in_either_order_marks_its_rows(tmp_path):
    edges, delays, widths = linear(3.0, -0.1)
    for flags in ([0, 0, 0, 0, 1, 1], [0, 0, 0, 1, 1, 1]):
        sweep = tables(tmp_path, {"tt": (edges, delays, widths)}, {"tt": flags})
        text = walk_sweep.markdown(sweep, walk_sweep.walk_figures(sweep))
        first = walk_sweep.amplitude_text([AMPLITUDES[flags.index(1)]])
        summary = next(line for line in text.splitlines() if line.startswith("| tt | 0.750 |"))
        assert summary.endswith(f"| {first} |")
        assert text.count(" OVL |") == sum(flags)


def test_samples_collected_and_summed_in_either_order(tmp_path):
    for first, second in ((0.9, 2.0), (2.0, 0.9)):
        runs = tmp_path / str(first)
        write_run(runs, "tt_amplitude_3u_sample_1", log(3, width=first))
        write_run(runs, "tt_amplitude_3u_sample_2", log(3, width=second))
        write_run(runs, "tt_amplitude_2.5u_sample_1", log(2.5, edges=0))
        write_run(runs, "tt_amplitude_2.5u_sample_2", log(2.5, edges=2, width=1.5))
        rows = walk_sweep.collect_samples(runs, [3, 2.5], 2, corners=("tt",))
        assert [row[:4] for row in rows] == [["tt", "2.5", "1", "0"], ["tt", "3", "1", "1"],
                                             ["tt", "2.5", "2", "2"], ["tt", "3", "2", "1"]]
        summary = walk_sweep.sample_summary(rows)
        assert summary[("tt", 3.0)] == {"none": 0, "one": 2, "more": 0, "shortest": 0.9}
        assert summary[("tt", 2.5)] == {"none": 1, "one": 0, "more": 1, "shortest": 1.5}


def test_samples_missing_or_extra_fail(tmp_path):
    write_run(tmp_path, "tt_amplitude_3u_sample_1", log(3))
    with pytest.raises(ValueError):
        walk_sweep.collect_samples(tmp_path, [3], 2, corners=("tt",))
    write_run(tmp_path, "tt_amplitude_3u_sample_2", log(3))
    write_run(tmp_path, "tt_amplitude_3u_sample_3", log(3))
    with pytest.raises(ValueError):
        walk_sweep.collect_samples(tmp_path, [3], 2, corners=("tt",))
    write_run(tmp_path, "tt_amplitude_4u", log(4))
    with pytest.raises(ValueError):
        walk_sweep.collect_samples(tmp_path, [3], 3, corners=("tt",))
