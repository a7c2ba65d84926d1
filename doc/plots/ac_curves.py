"""Transimpedance and input noise density of the receive chain at each corner."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
from meas import waves  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="folder with one ac run folder per corner")
    parser.add_argument("output")
    args = parser.parse_args()

    figure, (gain_axes, noise_axes) = plt.subplots(2, 1, figsize=(6, 6))
    for corner in CORNERS:
        folder = pathlib.Path(args.runs) / corner
        table = waves.read_table(folder / "ac.txt")
        noise = waves.read_table(folder / "noise.txt")
        frequency = waves.scale(table)
        transimpedance = np.abs(waves.column(table, "g2_out"))
        gain_axes.semilogx(frequency, 20 * np.log10(transimpedance), label=corner)

        # input-referred density over the output noise band
        noise_frequency = waves.scale(noise)
        output_density = np.real(waves.column(noise, "onoise"))
        density = output_density / np.interp(noise_frequency, frequency, transimpedance)
        noise_axes.loglog(noise_frequency, density * 1e12, label=corner)

    gain_axes.set_ylabel("transimpedance (dBohm)")
    gain_axes.set_ylim(60, 110)
    gain_axes.axhline(94, color="grey", linestyle=":")
    gain_axes.axvline(150e6, color="grey", linestyle=":")
    gain_axes.grid(True, which="both", alpha=0.3)
    gain_axes.set_xlim(1e5, 1e10)
    gain_axes.set_xlabel("frequency (Hz)")
    gain_axes.legend(fontsize=8)
    noise_axes.set_xlabel("frequency (Hz)")
    noise_axes.set_ylabel("input noise (pA/rtHz)")
    noise_axes.set_xlim(1e6, 1e9)
    noise_axes.set_yticks([4, 5, 6, 8, 10, 15, 20])
    noise_axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    noise_axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    noise_axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
