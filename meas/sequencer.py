"""Checks of the sequencer testbench against the written count, the chain's settling and a reference chain."""

import numpy as np

from meas import waves

PRESET_COUNT = 200
WRITE_CYCLES = 4
EARLY = 0.5e-9
LATE = 3e-9
SETTLE_EARLY = 1e-9
CUT = 0.2e-9
MATCH = 1e-9
READY_LOW = 40e-9
UNKNOWN = 1e-9
SKEW = 0.2e-9
RUNT_MARGIN = 0.3e-9
RETURN_LEVEL = 0.5e-6
STRONG_RETURN = 4e-6
WEAK_RETURN = 2e-6
REFERENCE_REACH = 20e-9
LARGE_RETURN = 100e-6
RECOVERY = 300e-9

NAMES = ("vdd", "clk", "rst_n", "en_range", "wake_load", "wake_code", "ldo_en", "stop_en", "mask", "ready",
         "stop", "iret", "ldo_en_ref", "mask_ref", "stop_ref")
KINDS = ("count", "ready_time", "ready_unsettled", "ready_held", "ldo_time", "ldo_off_in_ready", "stop_not_ready",
         "ready_fall_in_stop", "stop_cut", "stop_stray", "return_missed", "unknown")


def spans(time, value, level):
    """Start and end of every stretch at or above level; a stretch cut by an end of the run ends there."""
    above = value >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    share = (level - value[changes]) / (value[changes + 1] - value[changes])
    crossings = time[changes] + share * (time[changes + 1] - time[changes])
    if above[0]:
        crossings = np.concatenate(([time[0]], crossings))
    if above[-1]:
        crossings = np.concatenate((crossings, [time[-1]]))
    return crossings.reshape(-1, 2)


def rises(time, stretches):
    return stretches[stretches[:, 0] > time[0], 0]


def falls(time, stretches):
    return stretches[stretches[:, 1] < time[-1], 1]


def whole(time, stretches):
    inside = (stretches[:, 0] > time[0]) & (stretches[:, 1] < time[-1])
    return stretches[inside]


def lowest(time, value, start, end):
    """Lowest value over start..end, the interpolated ends included."""
    inside = value[(time > start) & (time < end)]
    ends = np.interp([start, end], time, value)
    return float(min(ends.min(), inside.min() if len(inside) else np.inf))


def unknown_stretches(time, value, swing):
    middle = (value > 0.3 * swing) & (value < 0.7 * swing)
    count = 0
    start = None
    for index in np.nonzero(np.diff(np.concatenate(([False], middle, [False]))))[0]:
        if start is None:
            start = index
        else:
            if time[index - 1] - time[start] > UNKNOWN:
                count += 1
            start = None
    return count


def distinct(table):
    """The table without rows that repeat the time of the row before, which wrdata's digits can round together."""
    time = np.real(next(iter(table.values())))
    keep = np.concatenate(([True], np.diff(time) != 0))
    return {name: values[keep] for name, values in table.items()}


class Run:
    def __init__(self, table):
        table = distinct(table)
        self.time = waves.scale(table)
        self.signal = {name: np.real(waves.column(table, name)) for name in NAMES}
        self.swing = float(np.median(self.signal["vdd"]))
        if self.swing <= 0:
            raise waves.WaveError("VDD is not positive")
        self.level = 0.5 * self.swing
        self.stretch = {name: spans(self.time, self.signal[name], self.level)
                        for name in NAMES if name not in ("vdd", "wake_code", "iret")}
        self.failures = dict.fromkeys(KINDS, 0)

        clock = rises(self.time, self.stretch["clk"])
        if len(clock) < 3:
            raise waves.WaveError("the clock has fewer than three edges")
        self.clock = clock
        self.period = float(np.median(np.diff(clock)))

    def at(self, name, when):
        return float(np.interp(when, self.time, self.signal[name]))

    def high(self, name, when):
        return self.at(name, when) >= self.level

    # reference chain
    def settle_time(self):
        turned_on = rises(self.time, self.stretch["ldo_en_ref"])
        if len(turned_on) == 0:
            raise waves.WaveError("LDO_EN of the reference chain never rises")
        opened = rises(self.time, self.stretch["mask_ref"])
        opened = opened[opened > turned_on[0]]
        if len(opened) == 0:
            raise waves.WaveError("the reference chain's mask never opens")
        self.reference_settled = float(opened[0])
        return float(opened[0] - turned_on[0])

    def returns(self):
        current = self.signal["iret"]
        pulses = whole(self.time, spans(self.time, current, RETURN_LEVEL))
        reference = whole(self.time, self.stretch["stop_ref"])
        peaks = [float(current[(self.time >= start) & (self.time <= end)].max(initial=RETURN_LEVEL))
                 for start, end in pulses]
        large = [start for (start, _), peak in zip(pulses, peaks) if peak >= LARGE_RETURN]
        for (start, end), peak in zip(pulses, peaks):
            # the chain's coupling capacitors recover for about 100 ns after a large return
            recovering = any(0 < start - earlier < RECOVERY for earlier in large)
            if start < self.reference_settled + MATCH or STRONG_RETURN > peak > WEAK_RETURN or recovering:
                continue
            answered = np.any((reference[:, 0] >= start) & (reference[:, 0] <= start + REFERENCE_REACH))
            if answered != (peak >= STRONG_RETURN):
                raise waves.WaveError(f"the reference chain answers a {peak * 1e6:.3g} uA return at "
                                      f"{start * 1e9:.1f} ns {'with' if answered else 'without'} STOP")
        return len(pulses)

    # windows and writes
    def windows(self):
        releases = [tuple(item) for item in self.stretch["rst_n"] if item[0] > self.time[0]]
        if not releases:
            raise waves.WaveError("RST_N never rises")
        found = []
        for enable_start, enable_end in self.stretch["en_range"]:
            for release_start, release_end in releases:
                start, end = max(enable_start, release_start), min(enable_end, release_end)
                if start < end:
                    found.append((float(start), float(end)))
        return releases, found

    def strobes(self, releases, windows):
        found = []
        for start, end in whole(self.time, self.stretch["wake_load"]):
            if not any(low <= start and end <= high for low, high in releases):
                continue
            if any(start < window_end and window_start < end for window_start, window_end in windows):
                raise waves.WaveError(f"WAKE_LOAD and EN_RANGE are high together at {start * 1e9:.1f} ns")
            held = self.signal["wake_code"][(self.time >= start) & (self.time <= end)]
            codes = np.round(np.concatenate((held, np.interp([start, end], self.time, self.signal["wake_code"]))))
            if codes.min() != codes.max() or not 0 <= codes[0] <= 255:
                raise waves.WaveError(f"WAKE_CYCLES is not one steady code during the strobe at {start * 1e9:.1f} ns")
            value = int(codes[0]) or 256
            following = self.clock[self.clock > end]
            if len(following) == 0:
                continue
            certain = end - start >= WRITE_CYCLES * self.period
            found.append((float(following[0]) + EARLY, value, certain))
        return found

    def edge(self, start, following, index):
        if index == 0:
            return start
        return float(following[index - 1]) if index <= len(following) else np.inf

    @staticmethod
    def consistent(expected, seen, end):
        """The candidates whose one edge at its expected time, or none if the window ended first, fits the edges seen."""
        decided = False
        fitting = []
        for candidate, when in expected.items():
            if end >= when + LATE:
                decided = True
                if len(seen) == 1 and when - EARLY <= seen[0] <= when + LATE:
                    fitting.append(candidate)
            elif end <= when - EARLY:
                decided = True
                if len(seen) == 0:
                    fitting.append(candidate)
            elif len(seen) <= 1:
                fitting.append(candidate)
        return decided, fitting

    def judge_window(self, start, end, allowed, settle):
        following = self.clock[self.clock > start]
        runt = self.high("clk", start) or np.any(np.abs(self.clock - start) < RUNT_MARGIN)
        shifts = (0, 1) if runt else (0,)
        candidates = [(count, shift) for count in sorted(allowed) for shift in shifts]
        judged = False

        # count, from the rise of STOP_EN
        enables = rises(self.time, self.stretch["stop_en"])
        enables = enables[(enables >= start) & (enables <= end + EARLY)]
        expected = {candidate: self.edge(start, following, candidate[0] + 2 - candidate[1]) for candidate in candidates}
        decided, matched = self.consistent(expected, enables, end)
        if decided:
            judged = True
            if not matched:
                self.failures["count"] += 1
        matched = matched or candidates

        # READY, with the mask once the count has ended and the chain has settled
        # a window that starts again while READY is still high must first see READY fall
        released = self.first_low("ready", start)
        readies = rises(self.time, self.stretch["ready"])
        readies = readies[(readies >= released) & (readies <= end + EARLY)]
        # LDO_EN held high by READY through the second edge leaves the chain settled
        kept_on = lowest(self.time, self.signal["ldo_en"], start, self.edge(start, following, 2) + LATE) >= self.level
        turned_on = rises(self.time, self.stretch["ldo_en"])
        turned_on = turned_on[turned_on <= start]
        reference = whole(self.time, self.stretch["stop_ref"])
        opens = {}
        for count, shift in matched:
            if kept_on and len(turned_on):
                settled = float(turned_on[-1]) + settle
            else:
                settled = self.edge(start, following, 2 - shift) + settle
            opening = max(expected[(count, shift)], settled)
            opens[(count, shift, 0)] = opening
            # a return in progress holds the latch until the shaper is idle again
            busy = (reference[:, 0] - MATCH <= opening) & (opening <= reference[:, 1])
            for index, finish in enumerate(reference[busy, 1], 1):
                opens[(count, shift, index)] = float(finish)
        if released > min(min(opens.values()) - EARLY, end + READY_LOW):
            judged = True
            self.failures["ready_held"] += 1
        else:
            decided, fitting = self.consistent(opens, readies, end)
            if decided:
                judged = True
                if not fitting:
                    self.failures["ready_time"] += 1

        # LDO_EN on edge 2, unless READY still holds it then
        second = {shift: self.edge(start, following, 2 - shift) for shift in shifts}
        if released == start or released <= min(second.values()) - EARLY:
            turned_on = rises(self.time, self.stretch["ldo_en"])
            turned_on = turned_on[(turned_on >= start) & (turned_on <= end + EARLY)]
            decided, fitting = self.consistent(second, turned_on, end)
            if decided:
                judged = True
                if not fitting:
                    self.failures["ldo_time"] += 1

        counts = {candidate[0] for candidate in matched}
        return judged, counts

    def first_low(self, name, start):
        """The first time from start on at which a signal is low."""
        if not self.high(name, start):
            return start
        later = falls(self.time, self.stretch[name])
        later = later[later > start]
        return float(later[0]) if len(later) else np.inf

    def measure(self):
        settle = self.settle_time()
        returns = self.returns()
        releases, windows = self.windows()
        strobes = self.strobes(releases, windows)

        # walk the resets, completed writes and windows in time order
        events = [(release_start, "reset", None) for release_start, _ in releases]
        events += [(done, "write", (value, certain)) for done, value, certain in strobes]
        events += [(start, "window", end) for start, end in windows]
        order = {"reset": 0, "write": 1, "window": 2}
        allowed = {PRESET_COUNT}
        judged_windows = 0
        for when, kind, payload in sorted(events, key=lambda event: (event[0], order[event[1]])):
            if kind == "reset":
                allowed = {PRESET_COUNT}
            elif kind == "write":
                value, certain = payload
                allowed = {value} if certain else allowed | {value}
            else:
                judged, counts = self.judge_window(when, payload, allowed, settle)
                judged_windows += judged
                if judged and len(counts) == 1:
                    allowed = counts

        self.check_ready(windows, settle)
        self.check_ldo()
        self.check_stop()
        for name in ("ldo_en", "stop_en", "ready"):
            self.failures["unknown"] += unknown_stretches(self.time, self.signal[name], self.swing)

        if judged_windows == 0:
            raise waves.WaveError("no window could be judged")
        figures = {"failures": sum(self.failures.values()),
                   "cases": judged_windows + len(strobes) + returns,
                   "windows": judged_windows, "writes": len(strobes), "returns": returns,
                   "settle_ns": settle * 1e9}
        figures.update({f"failures_{kind}": value for kind, value in self.failures.items()})
        return figures

    def check_ready(self, windows, settle):
        first_start = min(start for start, _ in windows) if windows else self.time[-1]
        readies = rises(self.time, self.stretch["ready"])
        turned_on = rises(self.time, self.stretch["ldo_en"])
        for ready in readies[readies >= first_start]:
            if not any(start <= ready <= end + EARLY for start, end in windows):
                self.failures["ready_time"] += 1
            earlier = turned_on[turned_on <= ready]
            if not len(earlier) or not self.high("ldo_en", ready) or ready < earlier[-1] + settle - SETTLE_EARLY:
                self.failures["ready_unsettled"] += 1
        starts = np.array([start for start, _ in windows])
        for _, end in windows:
            check = end + READY_LOW
            if check >= self.time[-1] or np.any((starts > end) & (starts <= check)):
                continue
            if self.high("ready", check):
                self.failures["ready_held"] += 1

    def check_ldo(self):
        # LDO_EN is held by READY, and the two fall together when READY releases it
        for fall in falls(self.time, self.stretch["ldo_en"]):
            if self.high("ready", fall + SKEW):
                self.failures["ldo_off_in_ready"] += 1

    def check_stop(self):
        pulses = whole(self.time, self.stretch["stop"])
        reference = whole(self.time, self.stretch["stop_ref"])
        for start, end in pulses:
            ready = lowest(self.time, self.signal["ready"], start, end) >= self.level
            if not ready:
                self.failures["stop_not_ready"] += 1
            near = np.nonzero(np.abs(reference[:, 0] - start) <= MATCH)[0]
            if len(near) == 0:
                self.failures["stop_stray"] += ready
            elif end - start < reference[near[0], 1] - reference[near[0], 0] - CUT:
                self.failures["stop_cut"] += 1
        for fall in falls(self.time, self.stretch["ready"]):
            if self.high("stop", fall):
                self.failures["ready_fall_in_stop"] += 1
        for start, _ in reference:
            if lowest(self.time, self.signal["ready"], start - MATCH, start + EARLY) < self.level:
                continue
            if not np.any(np.abs(pulses[:, 0] - start) <= MATCH):
                self.failures["return_missed"] += 1


def measure(table):
    return Run(table).measure()


if __name__ == "__main__":
    waves.post(measure, "sequencer.txt")
