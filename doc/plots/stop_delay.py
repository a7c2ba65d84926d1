"""STOP delay against return amplitude, from the model sweep and its transistor points."""

import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("sweep", help="doc/data/model_sweep.csv")
    parser.add_argument("output")
    args = parser.parse_args()

    with open(args.sweep) as table:
        rows = list(csv.DictReader(line for line in table if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"{args.sweep} holds no rows")

    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        points = [(float(row["amplitude_ua"]), float(row[f"model_{corner}_ns"]))
                  for row in rows if row[f"model_{corner}_ns"]]
        axes.semilogx(*zip(*points), label=f"model, {corner}", linewidth=1)
    measured = [(float(row["amplitude_ua"]), float(row["transistors_tt_ns"]))
                for row in rows if row["transistors_tt_ns"]]
    axes.semilogx(*zip(*measured), "ko", markersize=4, label="extracted core, tt")

    axes.set_xlabel("return amplitude (uA)")
    axes.set_ylabel("STOP delay (ns)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
