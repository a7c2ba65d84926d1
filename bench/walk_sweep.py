"""STOP delay, width and overload flag of the extracted core against return amplitude, and the walk correction drawn from them."""

import math
import pathlib
import re
import sys

import numpy as np

from bench import records

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
REFERENCE = "tt"
RESIDUAL_UA = (5.0, 5000.0)
COLUMNS = ["corner", "amplitude_ua", "edges", "delay_ns", "width_ns", "ovl"]
FLAGS = (0, 1)
SCALES = {"m": 1e3, "u": 1.0, "n": 1e-3}
BEGIN = "<!-- walk tables: written by make walk-sweep from doc/data/walk_sweep.csv -->"
END = "<!-- end of walk tables -->"


def amplitude_ua(text):
    """A SPICE current such as 1.5m or 300u, in uA."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([mun]?)", text.strip())
    if not match:
        raise ValueError(f"{text!r} is not an amplitude")
    value = float(match.group(1)) * SCALES.get(match.group(2), 1e6)
    if value <= 0:
        raise ValueError(f"{text!r} is not a positive amplitude")
    return value


def read_figures(path):
    """Every 'name = number' line of a post log; any other line fails."""
    figures = records.read_figures(path, ("amplitude_ua", "edges"))
    if not ("delay_ns" in figures) == ("width_ns" in figures) == ("ovl" in figures):
        raise ValueError(f"{path} printed a delay, a width or a flag without the others")
    if figures.get("ovl", 0) not in FLAGS:
        raise ValueError(f"{path} printed a flag that is neither 0 nor 1")
    return figures


def run_cells(figures):
    """Edges, delay, width and flag of one run as record cells, empty where no STOP was measured."""
    return [str(int(figures["edges"])),
            *(f"{figures[name]:.6g}" if name in figures else "" for name in ("delay_ns", "width_ns")),
            str(int(figures["ovl"])) if "ovl" in figures else ""]


def collect(runs, amplitudes, corners=CORNERS):
    """One row for each corner and amplitude, from the post log of every run of the walk bench."""
    folder = pathlib.Path(runs) / "spec" / "walk"
    found = {corner: [] for corner in corners}
    for run in sorted(folder.glob("*")):
        corner = next((name for name in corners if run.name.startswith(f"{name}_amplitude_")), None)
        if corner is None:
            raise ValueError(f"{run} is a run of none of the corners {', '.join(corners)}")
        found[corner].append(read_figures(run / "post.log"))

    rows = []
    for corner in corners:
        if len(found[corner]) != len(amplitudes):
            raise ValueError(f"{folder} holds {len(found[corner])} runs at {corner}, not {len(amplitudes)}")
        for amplitude in sorted(amplitudes):
            matches = [figures for figures in found[corner] if abs(figures["amplitude_ua"] / amplitude - 1) < 0.01]
            if len(matches) != 1:
                raise ValueError(f"{folder} holds {len(matches)} runs of {amplitude:g} uA at {corner}")
            figures = matches[0]
            rows.append([corner, f"{amplitude:.4g}", *run_cells(figures)])
    return rows


def collect_samples(runs, amplitudes, samples, corners=CORNERS):
    """One row for each corner, amplitude and mismatch sample, from the walk bench's sample runs."""
    folder = pathlib.Path(runs) / "spec" / "walk"
    found = {}
    for run in sorted(folder.glob("*")):
        match = re.fullmatch(r"(\w+?)_amplitude_[^_]+_sample_(\d+)", run.name)
        if not match or match.group(1) not in corners:
            raise ValueError(f"{run} is no sample run of the corners {', '.join(corners)}")
        figures = read_figures(run / "post.log")
        found.setdefault((match.group(1), int(match.group(2))), []).append(figures)

    rows = []
    for corner in corners:
        for sample in range(1, samples + 1):
            runs_of_sample = found.get((corner, sample), [])
            for amplitude in sorted(amplitudes):
                matches = [figures for figures in runs_of_sample if abs(figures["amplitude_ua"] / amplitude - 1) < 0.01]
                if len(matches) != 1:
                    raise ValueError(f"{folder} holds {len(matches)} runs of {amplitude:g} uA at {corner}, "
                                     f"sample {sample}")
                figures = matches[0]
                rows.append([corner, f"{amplitude:.4g}", str(sample), *run_cells(figures)])
    if sum(len(value) for value in found.values()) != len(rows):
        raise ValueError(f"{folder} holds runs of other amplitudes or samples")
    return rows


def sample_summary(rows):
    """For each corner and amplitude: samples with no STOP edge, one and more, and the shortest STOP."""
    summary = {}
    for corner, amplitude, _, edges, _, width, _ in rows:
        entry = summary.setdefault((corner, float(amplitude)), {"none": 0, "one": 0, "more": 0, "shortest": math.inf})
        entry[("none", "one")[int(edges)] if int(edges) < 2 else "more"] += 1
        if width:
            entry["shortest"] = min(entry["shortest"], float(width))
    return summary


def write_sweep(rows, output, command, columns=COLUMNS):
    records.write_rows(output, command, columns, rows)


def read_sweep(path, corners=CORNERS):
    """Amplitude, edges, delay, width and flag of each corner as arrays in rising amplitude, NaN where no STOP
    was measured."""
    sweep = {corner: [] for corner in corners}
    for row in records.read_rows(path, COLUMNS, corners):
        try:
            values = [float(row[1]), int(row[2]), *(float(cell) if cell else math.nan for cell in row[3:])]
        except ValueError as error:
            raise ValueError(f"{path}: unparsed row {','.join(row)}") from error
        if not np.isnan(values[2]) == np.isnan(values[3]) == np.isnan(values[4]):
            raise ValueError(f"{path}: a delay, a width or a flag alone in row {','.join(row)}")
        if not np.isnan(values[4]) and values[4] not in FLAGS:
            raise ValueError(f"{path}: a flag that is neither 0 nor 1 in row {','.join(row)}")
        sweep[row[0]].append(values)

    tables = {}
    for corner, values in sweep.items():
        if not values:
            raise ValueError(f"{path} has no rows at {corner}")
        values = np.array(sorted(values))
        if np.any(np.diff(values[:, 0]) <= 0):
            raise ValueError(f"{path} repeats an amplitude at {corner}")
        tables[corner] = {"amplitude": values[:, 0], "edges": values[:, 1].astype(int),
                          "delay": values[:, 2], "width": values[:, 3],
                          "ovl": np.where(np.isnan(values[:, 4]), -1, values[:, 4]).astype(int)}
    amplitudes = {tuple(table["amplitude"]) for table in tables.values()}
    if len(amplitudes) != 1:
        raise ValueError(f"{path} has other amplitudes at some corners")
    return tables


def single(table):
    return (table["edges"] == 1) & ~np.isnan(table["delay"])


def rising(table, flag):
    """Amplitudes with one STOP edge and the flag, whose width is above the width of every lower such amplitude."""
    keep = single(table) & (table["ovl"] == flag)
    widths = np.where(keep, table["width"], -np.inf)
    previous = np.maximum.accumulate(np.concatenate([[-np.inf], widths[:-1]]))
    return keep & (widths > previous)


def not_rising(table):
    kept = np.any([rising(table, flag) for flag in FLAGS], axis=0)
    return table["amplitude"][single(table) & ~kept]


def corrected(delay, width, table_width, table_delay):
    """Delay less the table's delay at the same width, held at the table's ends, or why there is none.
    A TDC reads a width beyond either end as that end, and a table of one entry as a constant."""
    if len(table_width) < 1:
        return "table too short"
    if np.any(np.diff(table_width) <= 0):
        raise ValueError("a correction table must rise in width")
    return delay - float(np.interp(width, table_width, table_delay))


def spread(errors):
    reasons = [error for error in errors if isinstance(error, str)]
    return reasons[0] if reasons else float(np.ptp(errors))


def walk_figures(tables, reference=REFERENCE, span=RESIDUAL_UA):
    """Per corner: amplitudes without one STOP edge, amplitudes where the width does not rise, and the
    peak-to-peak walk over the span before correction, with the corner's own table and with the reference's."""
    figures = {}
    for corner, table in tables.items():
        keep = single(table)
        inside = (table["amplitude"] >= span[0]) & (table["amplitude"] <= span[1])
        flagged = table["amplitude"][keep & (table["ovl"] == 1)]
        entry = {"no_single": table["amplitude"][~keep], "not_rising": not_rising(table),
                 "flagged_from": float(flagged.min()) if flagged.size else None}
        if not np.all(keep[inside]):
            entry.update(walk="no single STOP edge", own="no single STOP edge", reference="no single STOP edge")
            figures[corner] = entry
            continue

        entry["walk"] = float(np.ptp(table["delay"][inside]))

        # each amplitude against its own corner's table for its flag without that amplitude, since at
        # its own entry the table returns the delay exactly and the residual would read zero
        # The tables hold only the amplitudes whose width rises, so a width that falls back is
        # read as the narrower return's delay, as a TDC with that table would. A table left empty
        # keeps its one entry, which then stands as a constant.
        own = []
        for index in np.nonzero(inside)[0]:
            others = rising(table, table["ovl"][index])
            if np.count_nonzero(others) > 1:
                others[index] = False
            own.append(corrected(table["delay"][index], table["width"][index],
                                 table["width"][others], table["delay"][others]))
        entry["own"] = spread(own)

        if corner == reference:
            entry["reference"] = entry["own"]
        else:
            base = tables[reference]
            errors = []
            for index in np.nonzero(inside)[0]:
                base_keep = rising(base, table["ovl"][index])
                errors.append(corrected(table["delay"][index], table["width"][index],
                                        base["width"][base_keep], base["delay"][base_keep]))
            entry["reference"] = spread(errors)
        figures[corner] = entry
    return figures


def shortest(tables):
    """Shortest STOP width of the sweep, with its corner and amplitude."""
    found = []
    for corner, table in tables.items():
        keep = single(table)
        if np.any(keep):
            index = int(np.argmin(table["width"][keep]))
            found.append((float(table["width"][keep][index]), corner, float(table["amplitude"][keep][index])))
    if not found:
        raise ValueError("no amplitude gave one STOP edge at any corner")
    return min(found)


def amplitude_text(values):
    words = [f"{value / 1000:g} mA" if value >= 1000 else f"{value:g} uA" for value in values]
    return ", ".join(words) if words else "none"


def figure_text(value):
    return value if isinstance(value, str) else f"{value:.3f}"


def markdown(tables, figures, reference=REFERENCE, span=RESIDUAL_UA):
    corners = list(tables)
    lines = ["| Amplitude | " + " | ".join(f"{corner} width (ns) | {corner} delay (ns)" for corner in corners) + " |",
             "|---" * (1 + 2 * len(corners)) + "|"]
    for index, amplitude in enumerate(tables[corners[0]]["amplitude"]):
        cells = []
        for corner in corners:
            table = tables[corner]
            if single(table)[index]:
                flag = " OVL" if table["ovl"][index] == 1 else ""
                cells += [f"{table['width'][index]:.3f}{flag}", f"{table['delay'][index]:.3f}"]
            else:
                cells += [f"{table['edges'][index]} edges", ""]
        lines.append(f"| {amplitude_text([amplitude])} | " + " | ".join(cells) + " |")

    low, high = amplitude_text(span[:1]), amplitude_text(span[1:])
    lines += ["", f"| Corner | Walk, {low} to {high} (ns) | Residual, own table (ns) | Residual, {reference} table (ns) "
              "| No single STOP edge | Width does not rise | OVL from |",
              "|---|---|---|---|---|---|---|"]
    for corner in corners:
        entry = figures[corner]
        flagged = amplitude_text([entry["flagged_from"]]) if entry["flagged_from"] is not None else "none"
        lines.append(f"| {corner} | {figure_text(entry['walk'])} | {figure_text(entry['own'])} | "
                     f"{figure_text(entry['reference'])} | {amplitude_text(entry['no_single'])} | "
                     f"{amplitude_text(entry['not_rising'])} | {flagged} |")

    width, corner, amplitude = shortest(tables)
    lines += ["", f"The shortest STOP of the sweep was {width:.3f} ns wide, for {amplitude_text([amplitude])} at {corner}."]

    falling = [f"{corner} ({amplitude_text(figures[corner]['not_rising'])})"
               for corner in corners if figures[corner]["not_rising"].size]
    if falling:
        lines += ["", f"Among the returns of one flag value the width does not rise with amplitude at "
                  f"{', '.join(falling)}, so the table is ambiguous there. Those amplitudes are left out of the "
                  "tables that the residuals use, and their widths are read as those of narrower returns."]
    else:
        lines += ["", "At every corner the width rises with amplitude among the returns of each flag value, from "
                  "the lowest amplitude that gave one STOP edge up to "
                  f"{amplitude_text(tables[corners[0]]['amplitude'][-1:])}."]
    return "\n".join(lines)


def replace_block(document, block):
    records.replace_block(document, block, BEGIN, END)


def main():
    command = "make walk-sweep: " + " ".join(sys.argv[1:])
    if len(sys.argv) == 6 and sys.argv[1] == "samples":
        amplitudes = [amplitude_ua(word) for word in sys.argv[3].split(",")]
        rows = collect_samples(sys.argv[2], amplitudes, int(sys.argv[4]))
        write_sweep(rows, sys.argv[5], "make near-threshold: " + " ".join(sys.argv[1:]),
                    ["corner", "amplitude_ua", "sample", *COLUMNS[2:]])
        for (corner, amplitude), entry in sample_summary(rows).items():
            print(f"{corner} {amplitude:g} uA: {entry['none']} without STOP, {entry['one']} with one, "
                  f"{entry['more']} with more, shortest STOP {entry['shortest']:.3f} ns")
    elif len(sys.argv) == 5 and sys.argv[1] == "collect":
        amplitudes = [amplitude_ua(word) for word in sys.argv[3].split(",")]
        write_sweep(collect(sys.argv[2], amplitudes), sys.argv[4], command)
    elif len(sys.argv) == 4 and sys.argv[1] == "tables":
        tables = read_sweep(sys.argv[2])
        replace_block(sys.argv[3], markdown(tables, walk_figures(tables)))
    else:
        sys.exit("usage: walk_sweep collect RUNS AMPLITUDES OUTPUT | tables SWEEP DATASHEET "
                 "| samples RUNS AMPLITUDES COUNT OUTPUT")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"walk_sweep: {error}", file=sys.stderr)
        sys.exit(1)
