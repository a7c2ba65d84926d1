"""Tables written by ngspice's wrdata with wr_singlescale and wr_vecnames."""

import numpy as np


class WaveError(Exception):
    pass


def read_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")

    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: unparsed line ({error})") from error
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} columns of the header")
    if not np.all(np.isfinite(rows)):
        raise WaveError(f"{path}: a value is not finite")

    # a complex vector takes two columns under one name
    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = rows[:, column] + 1j * rows[:, column + 1]
            column += 2
        else:
            table[name] = rows[:, column]
            column += 1
    return table


def column(table, name):
    if name not in table:
        raise WaveError(f"no vector {name} (have {', '.join(table)})")
    return table[name]


def scale(table):
    first = next(iter(table.values()))
    name = next(iter(table))
    values = np.real(first)
    if np.any(np.diff(values) <= 0):
        raise WaveError(f"the scale {name} does not increase")
    return values


def report(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def print_figures(figures):
    """Print counts as integers and every other figure through report."""
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            report(name, value)


def post(measure, *filenames):
    """Read the tables from the run folder, measure them and print every figure; exit 1 on any fault."""
    import os
    import sys

    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(*[read_table(os.path.join(folder, name)) for name in filenames])
    except (WaveError, ValueError) as error:
        print(f"{' '.join(filenames)}: {error}", file=sys.stderr)
        sys.exit(1)
    print_figures(figures)
