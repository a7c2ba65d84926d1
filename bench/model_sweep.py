"""STOP delay of the model against return amplitude at every corner, with the transistors at tt."""

import csv
import pathlib
import re
import sys

import numpy as np

from bench import model as bench
from meas import edges, model, waves

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
TRANSISTOR_UA = (1.5, 2.4, 2.5, 5.0, 30.0, 300.0, 1000.0)
SWEEP_UA = np.union1d(np.round(np.geomspace(1.5, 1000, 20), 3), TRANSISTOR_UA)
SPACING_S = 300e-9


def read_card(path):
    text = pathlib.Path(path).read_text()
    pairs = re.findall(r"^\+ (\w+)=(\S+)$", text, flags=re.MULTILINE)
    if not text.startswith(".model amprel amprel_rx_model") or not pairs:
        raise ValueError(f"{path} is not a card of the model")
    return {name: float(value) for name, value in pairs}


def collect(runs, output, command):
    """Parameters of every corner, from the cards that the model bench wrote, into one table."""
    cards = {}
    for corner in CORNERS:
        folder = pathlib.Path(runs) / "spec" / "model" / corner
        supply = re.search(r"^\.param vdd=(\S+)$", (folder / "header.spice").read_text(), flags=re.MULTILINE)
        if not supply:
            raise ValueError(f"{folder / 'header.spice'} sets no vdd")
        cards[corner] = {"vdd": float(supply.group(1)), **read_card(folder / "amprel_model.spice")}
    names = list(cards["tt"])
    with open(output, "w", newline="") as handle:
        handle.write(f"# {command}\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", *names])
        for corner, card in cards.items():
            writer.writerow([corner, *(f"{card[name]:.6g}" for name in names)])


def read_parameters(path):
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    parameters = {row.pop("corner"): {name: float(value) for name, value in row.items()} for row in rows}
    missing = [corner for corner in CORNERS if corner not in parameters]
    if missing:
        raise ValueError(f"{path} has no parameters for {', '.join(missing)}")
    return parameters


def delays(time, current, stop, vdd):
    """Amplitude, delay from half height to the first STOP edge (None without one) and STOP edges of each return."""
    found = model.find_returns(time, current)
    rises = edges.logic_edges(time, stop, vdd)
    bounds = [start for start, _, _ in found[1:]] + [time[-1]]
    rows = []
    for (start, half, peak), end in zip(found, bounds):
        inside = rises[(rises >= start) & (rises < end)]
        rows.append((peak, float(inside[0] - half) if len(inside) else None, len(inside)))
    return rows


def sweep(parameter_file, runs, output, command):
    parameters = read_parameters(parameter_file)
    folder = pathlib.Path(runs).resolve() / "sweep"
    columns = {}
    for corner in CORNERS:
        card = folder / corner / "amprel_model.spice"
        card.parent.mkdir(parents=True, exist_ok=True)
        values = dict(parameters[corner])
        vdd = values.pop("vdd")
        card.write_text(bench.model_card(values))
        time, current, stop, _, _, _, _ = bench.model_pulses(folder / corner, "model", card, SWEEP_UA, vdd, SPACING_S)
        columns[f"model_{corner}"] = delays(time, current, stop, vdd)

    # the transistors at tt, from the header and netlist of the bench run
    typical = pathlib.Path(runs).resolve() / "spec" / "model" / "tt"
    vdd = parameters["tt"]["vdd"]
    corner = bench.Corner(folder / "transistors", str(typical / "header.spice"), str(typical / "cells.spice"), vdd)
    time, current, stop, _, _, _ = corner.pulses("tt", TRANSISTOR_UA, "transistors", spacing=100e-9)
    transistors = {round(amplitude * 1e6, 3): (delay, count) for amplitude, delay, count in delays(time, current, stop, vdd)}

    with open(output, "w", newline="") as handle:
        handle.write(f"# {command}\n")
        writer = csv.writer(handle)
        header = ["amplitude_ua"]
        for name in columns:
            header += [f"{name}_ns", f"{name}_edges"]
        writer.writerow(header + ["transistors_tt_ns", "transistors_tt_edges"])
        amplitudes = sorted(set(SWEEP_UA) | set(transistors))
        for amplitude in amplitudes:
            row = [f"{amplitude:.4g}"]
            for values in columns.values():
                found = [(delay, count) for value, delay, count in values if abs(value * 1e6 - amplitude) < 1e-3 * amplitude]
                row += cells(found[0] if found else None)
            row += cells(transistors.get(amplitude))
            writer.writerow(row)


def cells(entry):
    if entry is None:
        return ["", ""]
    delay, count = entry
    return ["" if delay is None else f"{delay * 1e9:.4f}", str(count)]


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "parameters":
        collect(sys.argv[2], sys.argv[3], "make model-sweep: " + " ".join(sys.argv[1:]))
    elif len(sys.argv) == 5 and sys.argv[1] == "sweep":
        sweep(sys.argv[2], sys.argv[3], sys.argv[4], "make model-sweep: " + " ".join(sys.argv[1:]))
    else:
        sys.exit("usage: model_sweep parameters RUNS OUTPUT | sweep PARAMETERS RUNS OUTPUT")


if __name__ == "__main__":
    try:
        main()
    except (bench.RunError, waves.WaveError, ValueError, OSError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        sys.exit(1)
