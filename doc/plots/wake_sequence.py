"""Wake-up and end of a window of the whole circuit, from one wake testbench run."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from meas import waves  # noqa: E402

PERIOD_US = 0.008
TRACES = [("en_range", "EN_RANGE"), ("ldo_en", "LDO_EN"), ("ready", "READY"), ("stop", "STOP")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="wake.txt of one wake testbench run")
    parser.add_argument("output")
    args = parser.parse_args()

    table = waves.read_table(args.run)
    time = waves.scale(table) * 1e6
    enable = np.real(waves.column(table, "en_range"))
    swing = float(np.median(np.real(waves.column(table, "vdd"))))
    falls = np.nonzero((enable[:-1] >= swing / 2) & (enable[1:] < swing / 2))[0]
    if not len(falls):
        raise waves.WaveError("EN_RANGE never falls")
    end = time[falls[-1]]

    # supply current averaged over one clock period
    current = np.real(waves.column(table, "ivdd")) * 1e3
    charge = np.concatenate([[0.0], np.cumsum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))])
    average_current = (np.interp(time, time, charge) - np.interp(time - PERIOD_US, time, charge)) / PERIOD_US
    average_current[time < time[0] + PERIOD_US] = np.nan

    # whole run on the left, the end of the window on the right
    figure, axes = plt.subplots(len(TRACES) + 2, 2, figsize=(9, 7), sharex="col",
                                gridspec_kw={"width_ratios": [2, 1]})
    for column, span in enumerate([(time[0], time[-1]), (end - 0.08, end + 0.04)]):
        column_axes = axes[:, column]
        for axis, (name, label) in zip(column_axes, TRACES):
            axis.plot(time, np.real(waves.column(table, name)), linewidth=0.8)
            axis.set_yticks([])
            if column == 0:
                axis.set_ylabel(label, rotation=0, ha="right", va="center")

        # regulated supply and the supply current
        column_axes[-2].plot(time, np.real(waves.column(table, "vldo")), linewidth=0.8)
        column_axes[-1].plot(time, average_current, linewidth=0.8)
        column_axes[-1].set_ylim(-0.2, 1.5)
        column_axes[-1].set_xlabel("time (us)")
        column_axes[-1].set_xlim(*span)
        if column == 0:
            column_axes[-2].set_ylabel("VLDO (V)", rotation=0, ha="right", va="center")
            column_axes[-1].set_ylabel("I(VDD) (mA),\n8 ns mean", rotation=0, ha="right", va="center")
        for axis in column_axes:
            axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=80)


if __name__ == "__main__":
    main()
