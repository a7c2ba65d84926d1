"""Trains of returns near the threshold on the extracted core, with the input noise injected as a seeded
piecewise-linear current sized from .noise at the same corner, and the record of the trains."""

import math
import os
import pathlib
import re
import string
import sys
import zlib

import numpy as np

from bench import records
from meas import noise, noise_trains, spectrum, waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
RETURNS = 30
FIRST_S = 60e-9
SPACING_S = 120e-9

# 0.25 ns puts the Nyquist frequency at 2 GHz, twice the top of the .noise band. ngspice misses the
# breakpoint of the first corner by rounding and sets no more, so it samples the PWL at its own steps of
# 0.1 ns or less. The same noise as a 0.1 ns PWL, every corner a breakpoint, gave the shaper input
# 0.25 % more rms and a correlation of 0.9998 at tt, in four times the CPU time.
STEP_S = 0.25e-9

# largest difference of the shaper input's transient rms from .noise in a run without returns
MATCH = 0.1

COLUMNS = ["corner", "amplitude_ua", "seed", "returns", "none", "one", "two_or_more", "shortest_stop_ns",
           "false_stops", "false_stop_times_ns", "false_stop_widths_ns", "shaper_rms_mv", "noise_rms_mv"]
BEGIN = "<!-- noise trains: written by make noise-trains from doc/data/noise_trains.csv -->"
END = "<!-- end of noise trains -->"
RunError = records.RunError


def amplitude_ua(text):
    """A SPICE current such as 2.5u, 3u or 0, in uA."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([mun]?)", text.strip())
    if not match:
        raise ValueError(f"{text!r} is not an amplitude")
    return float(match.group(1)) * {"m": 1e3, "u": 1.0, "n": 1e-3, "": 1e6}[match.group(2)]


def seed(corner, amplitude):
    """A fixed seed of its own for each corner and amplitude in uA."""
    return zlib.crc32(f"{corner} {amplitude:.6g}".encode())


def returns(amplitude, count=RETURNS, first=FIRST_S, spacing=SPACING_S):
    """PWL points of count returns of amplitude (uA), 0.5 ns edges and 2.5 ns at half height, and the end of
    the run, one spacing after the last start. An amplitude of 0 gives the same run without returns."""
    points = ["0 0"]
    if amplitude > 0:
        for index in range(count):
            start = first + index * spacing
            points.append(f"{start:.9g} 0 {start + 0.5e-9:.9g} {amplitude:.6g}u "
                          f"{start + 2.5e-9:.9g} {amplitude:.6g}u {start + 3e-9:.9g} 0")
    return "\n+ ".join(points), first + count * spacing


def input_density(noise_table, ac_table):
    """Output noise density of .noise over the transimpedance from the return source, in A per root hertz."""
    frequency = waves.scale(noise_table)
    output = np.real(waves.column(noise_table, "onoise"))
    ac_frequency = waves.scale(ac_table)
    if frequency[0] < ac_frequency[0] or frequency[-1] > ac_frequency[-1]:
        raise ValueError("the ac sweep does not cover the noise sweep")
    gain = np.abs(waves.column(ac_table, "g2_out"))
    transimpedance = np.exp(np.interp(np.log(frequency), np.log(ac_frequency), np.log(gain)))
    return frequency, output / transimpedance


def noise_current(frequency, density, count, step, rng, band=noise.BAND_HZ):
    """count samples, step apart, of Gaussian noise of one-sided density (per root hertz) within band and
    none outside it."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if 0.5 / step <= band[1]:
        raise ValueError(f"a step of {step:g} s cannot carry noise up to {band[1]:g} Hz")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise ValueError("the density does not cover the band")
    if np.any(density <= 0):
        raise ValueError("the density must be positive")

    bins = np.fft.rfftfreq(count, step)
    inside = (bins >= band[0]) & (bins <= band[1])
    if np.count_nonzero(inside) < 2:
        raise ValueError("the run is too short for the band")
    power = np.zeros_like(bins)
    power[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency), np.log(density ** 2)))

    # a PWL source interpolates linearly between samples, which passes sinc squared
    power[inside] /= np.sinc(bins[inside] * step) ** 4

    scale = count * np.sqrt(power * bins[1]) / 2
    return np.fft.irfft(scale * (rng.standard_normal(len(bins)) + 1j * rng.standard_normal(len(bins))), count)


def pwl_source(samples, step):
    points = [f"{index * step:.9g} {value:.5e}" for index, value in enumerate(samples)]
    lines = [" ".join(points[index:index + 6]) for index in range(0, len(points), 6)]
    return "inoise 0 apd pwl(" + "\n+ ".join(lines) + ")\n"


def includes(header, netlist):
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    cells = kit / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    paths = (header, netlist, ROOT / "cells" / "amprel_rx.spice", ROOT / "bench" / "fixtures.spice", cells)
    return [f".include {path}" for path in paths]


def plain_deck(path, lines):
    """A testbench deck with its own .include lines replaced by lines."""
    text = pathlib.Path(path).read_text().splitlines()
    body = [line for line in text[1:] if not line.lower().startswith(".include")]
    return "\n".join([text[0], *lines, *body]) + "\n"


def pulse_circuit(path):
    """The element lines of the pulse testbench, without its title, comments, includes, returns
    (the source iin and its continuation lines) and control section."""
    circuit = []
    returns = False
    for line in pathlib.Path(path).read_text().splitlines()[1:]:
        word = line.strip().lower()
        if word.startswith(".control") or word == ".end":
            break
        if returns and word.startswith("+"):
            continue
        returns = word.startswith("iin ")
        if returns or not word or word.startswith(("*", ".include")):
            continue
        circuit.append(line)

    # the returns are fed into apd_source and measured through vreturn, as in the pulse testbench
    if not any(line.split()[:3] == ["vreturn", "apd_source", "apd"] for line in circuit):
        raise ValueError(f"{path} has no vreturn from apd_source to apd for the returns")
    if not any(line.split()[:1] == ["xdut"] for line in circuit):
        raise ValueError(f"{path} has no xdut")
    return circuit


def run(folder, deck, outputs):
    """Run one deck in its own folder and read its tables; every output must be written anew."""
    return [waves.read_table(path) for path in records.run_deck(folder, deck, outputs, "noise_trains")]


def noise_rms(noise_table):
    density = np.real(waves.column(noise_table, "onoise"))
    return spectrum.integrate_noise(waves.scale(noise_table), density, *noise.BAND_HZ)


def simulate(folder, header, netlist, corner, amplitude):
    """One train at one corner, with the noise level from that corner's own .noise run."""
    lines = includes(header, netlist)
    ac_table, noise_table = run(folder / "ac", plain_deck(ROOT / "bench" / "ac.sp", lines), ["ac.txt", "noise.txt"])
    frequency, density = input_density(noise_table, ac_table)

    points, finish = returns(amplitude)
    count = math.ceil(finish / STEP_S) + 2
    current = noise_current(frequency, density, count, STEP_S, np.random.default_rng(seed(corner, amplitude)))
    trains = folder / "trains"
    trains.mkdir(parents=True, exist_ok=True)
    (trains / "noise.spice").write_text(pwl_source(current, STEP_S))
    template = string.Template((ROOT / "bench" / "noise_trains.sp").read_text())
    deck = template.substitute(includes="\n".join(lines), circuit="\n".join(pulse_circuit(ROOT / "bench" / "pulse.sp")),
                               returns=points, finish=f"{finish:.9g}", noise="noise.spice")
    table, = run(trains, deck, ["trains.txt"])

    figures, false_stops = noise_trains.measure(table)
    figures["noise_rms_mv"] = noise_rms(noise_table) * 1e3
    figures["seed"] = seed(corner, amplitude)
    return figures, false_stops


def run_folders(outputs, corners=CORNERS):
    """Corner, amplitude text and folder of every run of the noise_trains bench under the signoff sim outputs."""
    found = []
    for output in outputs:
        folders = sorted((pathlib.Path(output) / "spec" / "noise_trains").glob("*"))
        if not folders:
            raise ValueError(f"{output} holds no run of the noise_trains bench")
        for folder in folders:
            match = re.fullmatch(r"(\w+?)_amplitude_(\S+)", folder.name)
            if not match or match.group(1) not in corners:
                raise ValueError(f"{folder} is a run of none of the corners {', '.join(corners)}")
            found.append((match.group(1), match.group(2), folder))
    return found


def collect(outputs, corners=CORNERS):
    """Rows of the record, in corner order and rising amplitude, measured again from each run's tables."""
    rows = []
    for corner, text, folder in run_folders(outputs, corners):
        amplitude = amplitude_ua(text)
        try:
            figures, false_stops = noise_trains.measure(waves.read_table(folder / "trains" / "trains.txt"))
            level = noise_rms(waves.read_table(folder / "ac" / "noise.txt")) * 1e3
        except waves.WaveError as error:
            raise ValueError(str(error)) from error
        if amplitude > 0 and abs(figures["amplitude_ua"] / amplitude - 1) > noise_trains.AMPLITUDE_TOLERANCE:
            raise ValueError(f"{folder}: returns of {figures['amplitude_ua']:.3g} uA, not {amplitude:g} uA")
        if (amplitude > 0) != (figures["returns"] > 0):
            raise ValueError(f"{folder} holds {figures['returns']} returns for an amplitude of {amplitude:g} uA")
        if amplitude == 0 and abs(figures["shaper_rms_mv"] / level - 1) > MATCH:
            raise ValueError(f"{folder}: the shaper input's rms of {figures['shaper_rms_mv']:.2f} mV does not "
                             f"match {level:.2f} mV from .noise")
        rows.append({"corner": corner, "amplitude_ua": amplitude, "seed": seed(corner, amplitude), **figures,
                     "false_stop_times_ns": " ".join(f"{time:.2f}" for time, _ in false_stops),
                     "false_stop_widths_ns": " ".join(f"{width:.3f}" for _, width in false_stops),
                     "noise_rms_mv": level})

    present = {row["corner"] for row in rows}
    unchecked = [corner for corner in present if not any(row["corner"] == corner and row["returns"] == 0 for row in rows)]
    if unchecked:
        raise ValueError(f"no run without returns checks the noise level at {', '.join(sorted(unchecked))}")
    return sorted(rows, key=lambda row: (corners.index(row["corner"]), row["amplitude_ua"]))


def cell(row, name, digits):
    value = row.get(name)
    if value is None:
        return ""
    if isinstance(value, (int, str)):
        return str(value)
    return f"{value:.{digits}f}"


def write_record(rows, output, command):
    digits = {"amplitude_ua": 4, "shortest_stop_ns": 3, "shaper_rms_mv": 3, "noise_rms_mv": 3}
    cells = [[cell(row, name, digits.get(name, 0)) for name in COLUMNS] for row in rows]
    records.write_rows(output, command, COLUMNS, cells)


def read_record(path):
    rows = []
    for cells in records.read_rows(path, COLUMNS, CORNERS):
        row = dict(zip(COLUMNS, cells))
        try:
            for name in ("amplitude_ua", "shortest_stop_ns", "shaper_rms_mv", "noise_rms_mv"):
                row[name] = float(row[name]) if row[name] else None
            for name in ("seed", "returns", "none", "one", "two_or_more", "false_stops"):
                row[name] = int(row[name]) if row[name] else None
            times = [float(word) for word in row["false_stop_times_ns"].split()]
            widths = [float(word) for word in row["false_stop_widths_ns"].split()]
        except ValueError as error:
            raise ValueError(f"{path}: unparsed row {','.join(cells)}") from error
        if len(times) != row["false_stops"] or len(widths) != row["false_stops"]:
            raise ValueError(f"{path}: the false STOPs do not match their count in row {','.join(cells)}")
        if row["returns"] is None or row["noise_rms_mv"] is None or (row["returns"] == 0) == (row["shaper_rms_mv"] is None):
            raise ValueError(f"{path}: a figure is missing in row {','.join(cells)}")
        row["false_stop_list"] = list(zip(times, widths))
        rows.append(row)
    if not rows:
        raise ValueError(f"{path} holds no run")
    return rows


def markdown(rows):
    lines = ["| Corner | Return (uA) | Returns | No STOP | One STOP | Two or more | Shortest STOP (ns) "
             "| False STOPs between returns |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if row["returns"]:
            shortest = "" if row["shortest_stop_ns"] is None else f"{row['shortest_stop_ns']:.2f}"
            lines.append(f"| {row['corner']} | {row['amplitude_ua']:g} | {row['returns']} | {row['none']} | {row['one']} "
                         f"| {row['two_or_more']} | {shortest} | {row['false_stops']} |")

    lines += ["", "| Corner | Shaper input, transient without returns (mV rms) | .noise, 1 MHz to 1 GHz (mV rms) "
              "| Ratio | False STOPs |",
              "|---|---|---|---|---|"]
    for row in rows:
        if not row["returns"]:
            lines.append(f"| {row['corner']} | {row['shaper_rms_mv']:.2f} | {row['noise_rms_mv']:.2f} "
                         f"| {row['shaper_rms_mv'] / row['noise_rms_mv']:.3f} | {row['false_stops']} |")

    stops = [f"{time:.1f} ns ({width:.2f} ns wide, {row['corner']}, {row['amplitude_ua']:g} uA)"
             for row in rows for time, width in row["false_stop_list"]]
    if stops:
        lines += ["", f"False STOPs: {', '.join(stops)}."]
    else:
        lines += ["", "No run gave a STOP between returns."]
    return "\n".join(lines)


def main():
    if len(sys.argv) == 1:
        environment = {name: os.environ.get(f"SIGNOFF_{name.upper()}") for name in
                       ("dir", "header", "netlist", "corner", "amplitude")}
        missing = [name for name, value in environment.items() if not value]
        if missing:
            sys.exit(f"noise_trains: SIGNOFF_{', SIGNOFF_'.join(name.upper() for name in missing)} not set "
                     "(run it through signoff sim with --at amplitude=...)")
        figures, false_stops = simulate(pathlib.Path(environment["dir"]), environment["header"],
                                        environment["netlist"], environment["corner"],
                                        amplitude_ua(environment["amplitude"]))
        waves.print_figures(figures)
        for time, width in false_stops:
            print(f"false_stop_ns = {time:.2f}")
            print(f"false_stop_width_ns = {width:.3f}")
    elif len(sys.argv) >= 5 and sys.argv[1] == "collect":
        *outputs, record, datasheet = sys.argv[2:]
        command = "make noise-trains: python3 -m bench.noise_trains " + " ".join(sys.argv[1:])
        write_record(collect(outputs), record, command)
        records.replace_block(datasheet, markdown(read_record(record)), BEGIN, END)
    else:
        sys.exit("usage: noise_trains (under signoff sim) | collect OUTPUT... RECORD DATASHEET")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError, RunError, waves.WaveError) as error:
        print(f"noise_trains: {error}", file=sys.stderr)
        sys.exit(1)
