"""Self-checking sequencer testbench: the RTL in Icarus around the chain model, from a fixed seed."""

import argparse
import math
import os
import random
import re
import string
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import sequencer, waves  # noqa: E402

SEED = 11
PERIOD = 8e-9
CLOCK_DELAY = 7e-9
EDGE = 0.1e-9
PRESET_COUNT = 200
STEP = "0.5n"
ANY = (5e-6, 5e-6, 300e-6, 1.5e-6)
SMALL = (5e-6, 5e-6, 1.5e-6)
RANDOM_WINDOWS = 12
RECOVERY = 300e-9
LOGIC = ["rst_n", "en_range", "wake_load"] + [f"wake_cycles{bit}" for bit in range(8)]

# UNIT_DELAY reaches only the kit's flip-flop and latch primitives (0.3 ns is about a dfxtp_1 clock to
# output at tt). None is instantiated here, so the four gate cells switch in zero time.
ICARUS = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.3", "-s", "amprel_sequencer_cosim"]
KIT_VERILOG = "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
MODEL_SOURCE = ROOT / "model" / "amprel.va"
SCALE = {"T": 1e12, "G": 1e9, "M": 1e6, "K": 1e3, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def model_default(name, source=MODEL_SOURCE):
    """Default of a real parameter of the chain model, which this testbench instantiates without overrides."""
    pattern = rf"^\s*parameter\s+real\s+{name}\s*=\s*(\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([A-Za-z]?)\s*(?:from\b|;)"
    found = re.search(pattern, Path(source).read_text(), re.MULTILINE)
    if not found or (found[2] and found[2] not in SCALE):
        raise ValueError(f"no default of {name} in {source}")
    return float(found[1]) * SCALE.get(found[2], 1)


class Stimulus:
    def __init__(self, seed, settle):
        self.random = random.Random(seed)
        self.settle = settle
        # Inputs start high into a reset pulse after time zero. d_cosim starts its inputs at 0 and the
        # RTL's clears are edge triggered, so a reset held from time zero would clear nothing.
        self.initial = dict.fromkeys(LOGIC, 0)
        self.initial.update(rst_n=1, en_range=1, wake_load=1)
        self.changes = {name: [] for name in LOGIC}
        self.set("rst_n", 2e-9, 0)
        self.set("en_range", 4e-9, 0)
        self.set("wake_load", 4e-9, 0)
        self.set("rst_n", 30e-9, 1)
        self.returns = []
        self.count = PRESET_COUNT
        self.now = 250e-9

    def uniform(self, low, high):
        return self.random.uniform(low, high)

    def set(self, name, time, level):
        self.changes[name].append((time, level))

    def level(self, name):
        return self.changes[name][-1][1] if self.changes[name] else self.initial[name]

    def add_return(self, time, amplitude=None):
        self.returns.append((time, amplitude if amplitude is not None else self.random.choice(ANY)))

    def returns_between(self, first, last):
        time = first + self.uniform(0, 10e-9)
        while time < last:
            amplitude = self.random.choice(ANY)
            self.add_return(time, amplitude)
            # the chain's coupling capacitors take about 100 ns to recover from a large return
            time += self.uniform(50e-9, 80e-9) + (RECOVERY if amplitude > 100e-6 else 0)

    # placement of returns only, every check takes its times from the waveforms
    def ready_estimate(self, start):
        first = CLOCK_DELAY + 0.5 * EDGE + PERIOD * math.ceil((start - CLOCK_DELAY) / PERIOD)
        return max(first + (self.count + 1) * PERIOD + 0.85e-9, first + PERIOD + self.settle + 0.75e-9)

    def settling_return(self, start, ready):
        if ready - start > 200e-9:
            self.add_return(start + self.uniform(80e-9, ready - start - 60e-9), self.random.choice(SMALL))

    def reset(self, time):
        width = self.uniform(20e-9, 40e-9)
        self.set("rst_n", time, 0)
        self.set("rst_n", time + width, 1)
        self.count = PRESET_COUNT
        return time + width

    # wake count write
    def write(self, value, cycles=None):
        cycles = cycles or self.random.randint(4, 7)
        width = (cycles + self.uniform(0.05, 0.95)) * PERIOD
        setup = self.now + self.uniform(0.5, 1.5) * PERIOD
        for bit in range(8):
            level = (value >> bit) & 1
            if self.level(f"wake_cycles{bit}") != level:
                self.set(f"wake_cycles{bit}", setup, level)
        rise = setup + self.uniform(1, 2) * PERIOD
        self.set("wake_load", rise, 1)
        self.set("wake_load", rise + width, 0)
        self.count = value or 256
        self.now = rise + width + self.uniform(2.2, 3) * PERIOD

    def power_down_reset(self):
        self.now = self.reset(self.now + self.uniform(20e-9, 60e-9)) + 60e-9

    # ranging window
    def window(self, cut=None, reset=None, end_amplitude=5e-6, gap=None, restart=None):
        start = self.now + self.uniform(0, PERIOD)
        self.set("en_range", start, 1)
        began = start
        if reset == "counting":
            at = start + self.uniform(200e-9, 500e-9)
            self.add_return(start + self.uniform(60e-9, at - start - 40e-9))
            began = self.reset(at)
        ready = self.ready_estimate(began)

        if cut is not None:
            end = began + cut
            if cut > 120e-9:
                self.add_return(began + self.uniform(60e-9, cut - 40e-9))
        else:
            self.settling_return(began, ready)
            self.add_return(ready + self.uniform(-6e-9, 3e-9), 5e-6)
            if reset == "ready":
                at = ready + self.uniform(90e-9, 140e-9)
                self.returns_between(ready + 40e-9, at - 40e-9)
                began = self.reset(at)
                ready = self.ready_estimate(began)
                self.settling_return(began, ready)
                self.add_return(ready + self.uniform(-6e-9, 3e-9), 5e-6)
            if restart is not None:
                # EN_RANGE drops for a short gap and rises again, with a return just after the gap
                at = ready + self.uniform(55e-9, 65e-9)
                self.set("en_range", at, 0)
                began = at + restart
                self.set("en_range", began, 1)
                self.add_return(began + self.uniform(2e-9, 6e-9), 5e-6)
                ready = self.ready_estimate(began)
                self.settling_return(began, ready)
                self.add_return(ready + self.uniform(-6e-9, 3e-9), 5e-6)
            end = ready + self.uniform(220e-9, 340e-9)
            self.returns_between(ready + 40e-9, end - 40e-9)
            self.add_return(end + self.uniform(-4e-9, 1.5e-9), end_amplitude)

        self.set("en_range", end, 0)
        if gap is None:
            gap = self.uniform(150e-9, 250e-9)
            self.add_return(end + self.uniform(60e-9, gap - 40e-9))
        self.now = end + gap

    def finish(self):
        return self.now + 100e-9


def scenario(stimulus):
    stimulus.window()
    stimulus.write(1)
    stimulus.window()
    stimulus.write(37)
    stimulus.window(cut=400e-9)
    stimulus.window()
    stimulus.write(255)
    stimulus.window(end_amplitude=300e-6)
    stimulus.write(0)
    stimulus.window(cut=(256 + 2) * PERIOD - 30e-9)
    stimulus.window()
    stimulus.write(37)
    stimulus.window(reset="ready")
    stimulus.window(reset="counting", end_amplitude=300e-6)
    stimulus.write(1)
    stimulus.write(200)
    stimulus.window()
    stimulus.write(255, cycles=2)
    stimulus.window()
    stimulus.write(1, cycles=4)
    stimulus.window(end_amplitude=300e-6)
    stimulus.window(cut=(1 + 2) * PERIOD)
    stimulus.write(255)
    stimulus.window()
    stimulus.power_down_reset()
    stimulus.window()
    stimulus.write(0)
    stimulus.window(end_amplitude=300e-6)
    stimulus.write(37)
    stimulus.window(gap=30e-9)
    stimulus.window()
    for _ in range(RANDOM_WINDOWS):
        random_window(stimulus)
    stimulus.write(200)
    stimulus.window(restart=stimulus.uniform(0.8e-9, 1.2e-9))
    # READY falls 0.8 ns after EN_RANGE here, so this gap ends before it
    stimulus.window(restart=stimulus.uniform(0.5e-9, 0.7e-9))
    stimulus.write(255)
    stimulus.window(restart=stimulus.uniform(5e-9, 7e-9), end_amplitude=300e-6)


def random_window(stimulus):
    choose = stimulus.random.random
    if choose() < 0.7:
        stimulus.write(stimulus.random.choice((1, 37, 200, 255, 0)), cycles=stimulus.random.choice((2, 3, 4, 5, 6)))
    if choose() < 0.1:
        stimulus.power_down_reset()
    kind = choose()
    if kind < 0.2:
        start = stimulus.now
        stimulus.window(cut=stimulus.uniform(0.1, 0.9) * (stimulus.ready_estimate(start) - start))
    elif kind < 0.3:
        stimulus.window(reset=stimulus.random.choice(("ready", "counting")))
    else:
        stimulus.window(end_amplitude=stimulus.random.choice((5e-6, 300e-6)))


def nanoseconds(time):
    return f"{time * 1e9:.4f}n"


def logic_pwl(initial, changes):
    level = initial
    points = [f"0 {{{level}*vdd}}"]
    for time, new in sorted(changes):
        points.append(f"{nanoseconds(time)} {{{level}*vdd}} {nanoseconds(time + EDGE)} {{{new}*vdd}}")
        level = new
    return "\n+ ".join(points)


def returns_pwl(returns):
    points = ["0 0"]
    for time, amplitude in sorted(returns):
        points.append(f"{nanoseconds(time)} 0 {nanoseconds(time + 0.5e-9)} {amplitude:.4g} "
                      f"{nanoseconds(time + 2.5e-9)} {amplitude:.4g} {nanoseconds(time + 3e-9)} 0")
    return "\n+ ".join(points)


def deck(stimulus, vvp, osdi):
    for name, changes in stimulus.changes.items():
        times = sorted(time for time, _ in changes)
        if any(later - earlier <= EDGE for earlier, later in zip(times, times[1:])):
            raise ValueError(f"{name} changes twice within one edge")
    returns = sorted(stimulus.returns)
    if any(later[0] - earlier[0] < 30e-9 for earlier, later in zip(returns, returns[1:])):
        raise ValueError("two returns lie closer than 30 ns")
    wake_cycles = "\n".join(f"vwake_cycles{bit} wake_cycles{bit} 0 pwl("
                            f"{logic_pwl(stimulus.initial[f'wake_cycles{bit}'], stimulus.changes[f'wake_cycles{bit}'])})"
                            for bit in range(8))
    wake_code = " + ".join(f"{1 << bit}*u(v(wake_cycles{bit})-vdd/2)" for bit in range(8))
    template = string.Template((ROOT / "bench" / "sequencer_template.sp").read_text())
    return template.substitute(
        fixtures=ROOT / "bench" / "fixtures.spice", vvp=vvp, osdi=osdi, clock_delay=nanoseconds(CLOCK_DELAY),
        clock_high=nanoseconds(PERIOD / 2 - EDGE), period=nanoseconds(PERIOD),
        rst_n=logic_pwl(stimulus.initial["rst_n"], stimulus.changes["rst_n"]),
        en_range=logic_pwl(stimulus.initial["en_range"], stimulus.changes["en_range"]),
        wake_load=logic_pwl(stimulus.initial["wake_load"], stimulus.changes["wake_load"]),
        wake_cycles=wake_cycles, wake_code=wake_code, returns=returns_pwl(returns),
        step=STEP, finish=nanoseconds(stimulus.finish()))


def run(command, folder, log, expect=None):
    with open(folder / log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    lines = (folder / log).read_text(errors="replace").splitlines()
    errors = [line for line in lines if line.lstrip().startswith("Error") or "Unable to open" in line]
    if result.returncode != 0 or errors or (expect and expect not in lines):
        raise RuntimeError(f"{command[0]} failed with code {result.returncode}:\n" + "\n".join((errors or lines)[-15:]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--model", default=str(ROOT / "build" / "model" / "amprel.osdi"),
                        help="chain model compiled by make model")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "amprel_sequencer.sv"))
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_VERILOG
    model = Path(arguments.model).resolve()
    rtl = Path(arguments.rtl).resolve()

    try:
        stimulus = Stimulus(arguments.seed, model_default("t_settle"))
        scenario(stimulus)
        (folder / "sequencer.sp").write_text(deck(stimulus, folder / "sequencer.vvp", model))

        for needed in (model, rtl, kit / "sky130_fd_sc_hd.v"):
            if not needed.is_file():
                raise RuntimeError(f"missing {needed}")
        run(ICARUS + ["-o", "sequencer.vvp", str(ROOT / "bench" / "sequencer_cosim.sv"), str(rtl),
                      str(kit / "primitives.v"), str(kit / "sky130_fd_sc_hd.v")], folder, "iverilog.log")
        (folder / "sequencer.txt").unlink(missing_ok=True)
        run(["ngspice", "-b", "sequencer.sp"], folder, "ngspice.log", expect="amprel_sequencer_cosim running")
        table = sequencer.distinct(waves.read_table(folder / "sequencer.txt"))
        if waves.scale(table)[-1] < 0.999 * stimulus.finish():
            raise waves.WaveError("the transient stopped before its end")
        figures = sequencer.measure(table)
    except (OSError, RuntimeError, waves.WaveError, ValueError) as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)

    waves.print_figures(figures)


if __name__ == "__main__":
    main()
