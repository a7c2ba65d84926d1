"""Minimum STOP width of amprel_stop at every corner, collected from the floor testbench's runs."""

import pathlib
import sys

from bench import records

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COLUMNS = ["corner", "pulses_with_stop", "floor_ns", "width_6_ns", "rising"]
PULSES = 6


def collect(runs, corners=CORNERS):
    """One row a corner; every corner must have printed its floor and whether the width rises."""
    folder = pathlib.Path(runs) / "spec" / "floor"
    rows = []
    for corner in corners:
        counts = [f"edges_{index}" for index in range(1, PULSES + 1)]
        figures = records.read_figures(folder / corner / "post.log", [*counts, *COLUMNS[2:]])
        with_stop = sum(1 for name in counts if figures[name] == 1)
        rows.append([corner, str(with_stop), *(f"{figures[name]:.4g}" for name in COLUMNS[2:])])
    return rows


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: stop_floor RUNS OUTPUT")
    rows = collect(sys.argv[1])
    records.write_rows(sys.argv[2], "make stop-floor: " + " ".join(sys.argv[1:]), COLUMNS, rows)
    for row in rows:
        print(" ".join(f"{name} {value}" for name, value in zip(COLUMNS, row)))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"stop_floor: {error}", file=sys.stderr)
        sys.exit(1)
