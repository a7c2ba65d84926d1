"""STOP delay and width against return amplitude at the five corners, from the walk sweep, with the flagged returns ringed."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from bench import walk_sweep  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", help="doc/data/walk_sweep.csv")
    parser.add_argument("output")
    args = parser.parse_args()

    try:
        tables = walk_sweep.read_sweep(args.sweep)
    except ValueError as error:
        raise SystemExit(str(error))

    figure, (delay_axes, width_axes) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner, table in tables.items():
        keep = walk_sweep.single(table)
        for axes, name in ((delay_axes, "delay"), (width_axes, "width")):
            line, = axes.semilogx(table["amplitude"][keep], table[name][keep], marker=".", linewidth=1, label=corner)
            flagged = keep & (table["ovl"] == 1)
            axes.plot(table["amplitude"][flagged], table[name][flagged], linestyle="none", marker="o",
                      markerfacecolor="none", markeredgecolor=line.get_color())

    delay_axes.set_ylabel("STOP delay (ns)")
    width_axes.set_ylabel("STOP width (ns)")
    width_axes.set_xlabel("return amplitude (uA), rings where OVL is high")
    for axes in (delay_axes, width_axes):
        axes.grid(True, which="both", alpha=0.3)
    delay_axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)


if __name__ == "__main__":
    main()
