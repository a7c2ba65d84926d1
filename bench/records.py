"""Post logs, CSV records and datasheet blocks shared by the sweeps, and one ngspice run in its own folder."""

import csv
import math
import pathlib
import re
import resource
import subprocess
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RunError(Exception):
    pass


def read_figures(path, names=()):
    """Every 'name = number' line of a post log, which must hold each of names; any other line fails."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    figures = {}
    for line in filter(str.strip, lines):
        match = FIGURE.match(line.strip())
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{path}: unparsed line {line.strip()!r}")
        figures[match.group(1)] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path} printed no {', '.join(missing)}")
    return figures


def read_rows(path, columns, corners):
    """The rows of a CSV record as lists of text, after its '#' lines and a header that must be columns.
    Every row must have a cell for each column and begin with one of corners."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error

    reader = csv.reader(lines)
    if next(reader, None) != list(columns):
        raise ValueError(f"{path} does not have the columns {','.join(columns)}")

    rows = list(reader)
    for row in rows:
        if len(row) != len(columns) or row[0] not in corners:
            raise ValueError(f"{path}: unparsed row {','.join(row)}")
    return rows


def write_rows(output, command, columns, rows):
    """A CSV record whose first line names the command that wrote it."""
    with open(output, "w", newline="") as handle:
        handle.write(f"# {command}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)


def replace_block(document, block, begin, end):
    """Put block between the begin and end markers of document, in place of what was there."""
    text = pathlib.Path(document).read_text()
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise ValueError(f"{document} must hold the markers {begin} and {end} once each, in that order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    pathlib.Path(document).write_text(f"{head}{begin}\n{block}\n{end}{tail}")


def run_deck(folder, deck, outputs, label):
    """Run deck with ngspice in folder, printing its CPU time under label; every output must be written anew."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{label}: {folder.name} took {seconds:.1f} s of CPU", file=sys.stderr)

    text = (folder / "run.log").read_text(errors="replace")
    failed = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or failed:
        raise RunError(f"{folder}: ngspice failed ({result.returncode}) {' '.join(failed[:3])}")
    missing = [output for output in outputs if not (folder / output).exists()]
    if missing:
        raise RunError(f"{folder}: ngspice wrote no {', '.join(missing)}")
    return [folder / output for output in outputs]
