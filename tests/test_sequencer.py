import numpy as np
import pytest

import post_script

from meas import sequencer, waves

SWING = 1.8
STEP = 0.05e-9
PERIOD = 8e-9
CLOCK_DELAY = 3e-9
SETTLE = 200e-9
DELAY = 0.4e-9
RELEASE = 20e-9
END = 1300e-9


def square(time, intervals, high=SWING):
    value = np.zeros_like(time)
    for start, end in intervals:
        value[(time >= start) & (time < end)] = high
    return value


def clock_edges(after, count):
    first = CLOCK_DELAY + PERIOD * np.ceil((after - CLOCK_DELAY) / PERIOD + 1e-9)
    return first + PERIOD * np.arange(count)


def run_table(windows=None, strobes=None, returns=None, extra_stop=(), drop_stop=(), ready_fall_late=0.0):
    """An ideal sequencer and chain: windows of (start, end, count the sequencer runs, READY shift)."""
    windows = windows if windows is not None else [(128e-9, 600e-9, 40, 0.0), (708e-9, 1100e-9, 3, 0.0)]
    strobes = strobes if strobes is not None else [(60e-9, 40e-9, 40), (640e-9, 40e-9, 3)]
    returns = returns if returns is not None else [(300e-9, 5e-6), (520e-9, 5e-6), (560e-9, 300e-6),
                                                  (650e-9, 5e-6), (1000e-9, 5e-6), (1040e-9, 1.5e-6)]
    time = np.arange(0, END, STEP)

    ldo, stop_en, mask = [], [], []
    for start, end, count, shift in windows:
        edges = clock_edges(start, count + 4)
        ldo_on = edges[1] + DELAY
        enabled = edges[count + 1] + DELAY
        opened = max(enabled, ldo_on + SETTLE + DELAY) + DELAY + shift
        if enabled < end:
            stop_en.append((enabled, end))
        if opened < end:
            mask.append((opened, end + DELAY + ready_fall_late))
        ldo.append((ldo_on, end + 2 * DELAY + ready_fall_late))

    reference_settled = 10e-9 + SETTLE + DELAY
    stop_ref, stop = [], []
    for start, amplitude in returns:
        pulse = (start + 2.7e-9, start + 5.2e-9 + (5e-9 if amplitude > 100e-6 else 0))
        if amplitude < 4e-6 or start < reference_settled:
            continue
        stop_ref.append(pulse)
        if any(opened <= pulse[0] <= closed for opened, closed in mask) and start not in drop_stop:
            stop.append(pulse)
    stop.extend(extra_stop)

    code = np.zeros_like(time)
    for start, width, value in strobes:
        code[time >= start - PERIOD] = value % 256

    table = {"time": time, "vdd": np.full_like(time, SWING),
             "clk": square(time, [(edge, edge + PERIOD / 2) for edge in clock_edges(0, int(END / PERIOD))]),
             "rst_n": square(time, [(RELEASE, END + 1)]),
             "en_range": square(time, [(start, end) for start, end, _, _ in windows]),
             "wake_load": square(time, [(start, start + width) for start, width, _ in strobes]),
             "wake_code": code, "ldo_en": square(time, ldo), "stop_en": square(time, stop_en),
             "mask": square(time, mask), "ready": square(time, mask), "stop": square(time, stop),
             "iret": sum((square(time, [(start, start + 3e-9)], amplitude) for start, amplitude in returns),
                         np.zeros_like(time)),
             "ldo_en_ref": square(time, [(10e-9, END + 1)]),
             "mask_ref": square(time, [(reference_settled, END + 1)]), "stop_ref": square(time, stop_ref)}
    return table


def kinds(figures):
    return {kind: figures[f"failures_{kind}"] for kind in sequencer.KINDS if figures[f"failures_{kind}"]}


def test_ideal_run_passes_and_counts_its_cases():
    figures = sequencer.measure(run_table())
    assert figures["failures"] == 0, kinds(figures)
    assert (figures["windows"], figures["writes"], figures["returns"]) == (2, 2, 6)
    assert figures["cases"] == 10
    assert figures["settle_ns"] == pytest.approx((SETTLE + DELAY) * 1e9, abs=0.1)


def test_ready_one_period_late_or_early_fails():
    for shift in (PERIOD, -PERIOD):
        figures = sequencer.measure(run_table(windows=[(128e-9, 600e-9, 40, shift), (708e-9, 1100e-9, 3, 0.0)]))
        assert kinds(figures) == {"ready_time": 1}


def test_count_one_off_fails_on_stop_en_and_ready():
    figures = sequencer.measure(run_table(windows=[(128e-9, 600e-9, 41, 0.0), (708e-9, 1100e-9, 3, 0.0)]))
    assert kinds(figures) == {"count": 1, "ready_time": 1}


def test_lost_write_fails_even_when_ready_waits_for_settling():
    figures = sequencer.measure(run_table(windows=[(128e-9, 600e-9, 40, 0.0), (708e-9, 1100e-9, 5, 0.0)]))
    assert kinds(figures) == {"count": 1}


def test_short_strobe_may_write_or_not():
    strobes = [(60e-9, 40e-9, 40), (640e-9, 20e-9, 3)]
    for count in (3, 40):
        windows = [(128e-9, 600e-9, 40, 0.0), (708e-9, 1100e-9, count, 0.0)]
        assert sequencer.measure(run_table(windows=windows, strobes=strobes))["failures"] == 0
    windows = [(128e-9, 600e-9, 40, 0.0), (708e-9, 1100e-9, 7, 0.0)]
    assert kinds(sequencer.measure(run_table(windows=windows, strobes=strobes))) == {"count": 1}


def test_ready_before_the_chain_settled_fails():
    # READY taken from the count alone, as if the mask did not wait for the chain
    windows = [(128e-9, 600e-9, 40, 0.0), (708e-9, 1100e-9, 3, -(SETTLE + DELAY - 4 * PERIOD))]
    figures = sequencer.measure(run_table(windows=windows))
    assert figures["failures_ready_unsettled"] == 1
    assert figures["failures_ready_time"] == 1


def test_runt_phase_allows_one_edge_early_only_when_clk_is_high():
    # 133 ns is in the high half of a CLK cycle; 128 ns is in the low half
    early = [(133e-9, 600e-9, 39, 0.0), (708e-9, 1100e-9, 3, 0.0)]
    assert sequencer.measure(run_table(windows=early))["failures"] == 0
    early = [(128e-9, 600e-9, 39, 0.0), (708e-9, 1100e-9, 3, 0.0)]
    assert kinds(sequencer.measure(run_table(windows=early))) == {"count": 1, "ready_time": 1}


def test_stop_while_ready_low_fails():
    figures = sequencer.measure(run_table(extra_stop=[(640e-9, 642.5e-9)]))
    assert kinds(figures) == {"stop_not_ready": 1}


def test_cut_and_stray_stops_fail():
    figures = sequencer.measure(run_table(returns=[(520e-9, 5e-6), (1000e-9, 5e-6)], drop_stop=(1000e-9,),
                                          extra_stop=[(1002.7e-9, 1003.7e-9), (540e-9, 542.5e-9)]))
    assert kinds(figures) == {"stop_cut": 1, "stop_stray": 1}


def test_missed_return_fails():
    figures = sequencer.measure(run_table(drop_stop=(520e-9,)))
    assert kinds(figures) == {"return_missed": 1}


def test_ready_falling_in_a_stop_or_held_fails():
    # the mask closes at 600.4 ns, part way through the STOP of a return at 596 ns
    returns = [(520e-9, 5e-6), (1000e-9, 5e-6), (596e-9, 5e-6)]
    figures = sequencer.measure(run_table(returns=returns))
    assert kinds(figures) == {"ready_fall_in_stop": 1, "stop_not_ready": 1}
    figures = sequencer.measure(run_table(ready_fall_late=50e-9))
    assert kinds(figures) == {"ready_held": 2}


GAP_WINDOWS = [(128e-9, 600e-9, 3, 0.0), (601e-9, 1100e-9, 3, 0.0)]
GAP_STROBES = [(60e-9, 40e-9, 3)]
GAP_RETURNS = [(300e-9, 5e-6), (520e-9, 5e-6), (1000e-9, 5e-6)]


def gap_table(ready_fall_late=0.0, windows=GAP_WINDOWS):
    return run_table(windows=windows, strobes=GAP_STROBES, returns=GAP_RETURNS, ready_fall_late=ready_fall_late)


def test_window_started_again_after_a_short_gap_passes():
    # READY falls 0.4 ns before the second rise of EN_RANGE, then 0.6 ns after it
    for late in (0.0, 1e-9):
        table = gap_table(late)
        time = table["time"]
        assert (table["ready"][np.searchsorted(time, 601.1e-9)] > 0) == (late > 0)
        figures = sequencer.measure(table)
        assert figures["failures"] == 0, kinds(figures)
        assert figures["windows"] == 2


def test_ldo_en_kept_through_a_short_gap_fails():
    table = gap_table(1e-9)
    table["ldo_en"][(table["time"] >= 600e-9) & (table["time"] < 620e-9)] = SWING
    # the chain kept on would open the mask at the count
    window = (table["time"] >= 600e-9) & (table["time"] < 1101.4e-9)
    table["mask"][window] = table["ready"][window] = 0
    opened = (table["time"] >= 636e-9) & (table["time"] < 1101.4e-9)
    table["mask"][opened] = table["ready"][opened] = SWING
    assert kinds(sequencer.measure(table)) == {"ldo_time": 1}


def test_ready_kept_through_a_short_gap_fails():
    table = gap_table()
    held = (table["time"] >= 600e-9) & (table["time"] < 900e-9)
    table["ready"][held] = table["ldo_en"][held] = SWING
    assert kinds(sequencer.measure(table)) == {"ready_held": 1}


def test_ready_after_a_short_gap_one_period_early_fails():
    windows = [GAP_WINDOWS[0], (601e-9, 1100e-9, 3, -PERIOD)]
    assert kinds(sequencer.measure(gap_table(1e-9, windows))) == {"ready_time": 1, "ready_unsettled": 1}


def test_ldo_en_falling_before_ready_fails():
    table = run_table()
    table["ldo_en"][(table["time"] >= 599e-9) & (table["time"] < 601e-9)] = 0
    assert kinds(sequencer.measure(table)) == {"ldo_off_in_ready": 1}


def test_ldo_en_one_period_late_fails():
    table = run_table()
    # the first window, whose READY waits for its count rather than the chain
    turned_on = np.nonzero(np.diff(table["ldo_en"]) > 0)[0][0] + 1
    table["ldo_en"][turned_on:turned_on + int(PERIOD / STEP)] = 0
    assert kinds(sequencer.measure(table)) == {"ldo_time": 1}


def test_output_at_half_supply_counts_as_unknown():
    table = run_table()
    table["stop_en"][(table["time"] > 650e-9) & (table["time"] < 660e-9)] = 0.5 * SWING
    assert kinds(sequencer.measure(table)) == {"unknown": 1}


def test_silent_reference_or_missing_vector_fails():
    table = run_table()
    table["stop_ref"][:] = 0
    with pytest.raises(waves.WaveError):
        sequencer.measure(table)
    table = run_table()
    del table["mask_ref"]
    with pytest.raises(waves.WaveError):
        sequencer.measure(table)


def test_strobe_during_a_window_fails():
    with pytest.raises(waves.WaveError):
        sequencer.measure(run_table(strobes=[(60e-9, 40e-9, 40), (300e-9, 40e-9, 3)]))


def test_repeated_time_rows_are_dropped_and_decreasing_time_fails():
    table = run_table()
    repeated = {name: np.insert(values, 1000, values[1000]) for name, values in table.items()}
    assert sequencer.measure(repeated)["failures"] == 0
    table["time"][1000] = table["time"][990]
    with pytest.raises(waves.WaveError):
        sequencer.measure(table)


@pytest.mark.parametrize("content", [None, "time vdd clk\n0 1.8 0\n1e-9 1.8 oops\n", "time vdd clk\n0 1.8 0\n1e-9 1.8 1.8\n"])
def test_missing_or_garbled_table_fails_the_script(tmp_path, content):
    result = post_script.run("meas.sequencer", tmp_path, "sequencer.txt", content)
    assert result.returncode == 1
    assert "failures" not in result.stdout
