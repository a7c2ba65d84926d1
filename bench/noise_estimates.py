"""Noise at the shaper input, the false STOP rate and the probability of a STOP at every corner,
estimated from the ac and pulse testbenches."""

import math
import pathlib
import sys

import numpy as np

from bench import records
from meas import noise, pulse, waves

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PROBABILITIES = (0.001, 0.5, 0.999)
REJECT_UA = 1.5
DETECT_UA = 5.0
COLUMNS = ["corner", "noise_mv", "nu0_mhz", "rest_v", "trip_v", "distance_mv", "distance_sigmas",
           "log10_false_rate_hz", "gain_kohm", "input_noise_ua", "threshold_ua", "samples", "threshold_mean_ua",
           "threshold_sigma_ua", "spread_ua", "amplitude_0p1_ua", "amplitude_50_ua", "amplitude_99p9_ua",
           "log10_stop_1u5", "log10_miss_5u"]
PULSE_FIGURES = ("rest_v", "trip_v", "peak_5u_v", "threshold_ua")
BEGIN = "<!-- noise estimates: written by make noise-estimates from doc/data/noise_estimates.csv -->"
END = "<!-- end of noise estimates -->"


def read_figures(path, names):
    """The 'name = number' lines of a post log, which must hold every one of names; any other line fails."""
    return records.read_figures(path, names)


def corner_figures(noise_table, nominal, thresholds):
    """One row of the record from a corner's .noise table, its pulse figures and its sample thresholds."""
    if len(thresholds) < 2:
        raise ValueError(f"{len(thresholds)} mismatch samples give no spread")
    density = np.real(waves.column(noise_table, "onoise"))
    distance = nominal["trip_v"] - nominal["rest_v"]
    sigma, nu0, log10_rate = noise.crossing_rate(waves.scale(noise_table), density, distance)

    rise = nominal["peak_5u_v"] - nominal["rest_v"]
    if rise <= distance:
        raise ValueError(f"the 5 uA peak ({rise:.3f} V above rest) does not reach the trip point")
    gain = rise / pulse.AMPLITUDES["5u"]
    input_noise = sigma / gain * 1e6
    mean = float(np.mean(thresholds))
    mismatch = float(np.std(thresholds, ddof=1))
    spread = math.hypot(mismatch, input_noise)
    low, middle, high = (noise.amplitude_at(probability, mean, spread) for probability in PROBABILITIES)
    return {
        "noise_mv": sigma * 1e3, "nu0_mhz": nu0 / 1e6, "rest_v": nominal["rest_v"], "trip_v": nominal["trip_v"],
        "distance_mv": distance * 1e3, "distance_sigmas": distance / sigma, "log10_false_rate_hz": log10_rate,
        "gain_kohm": gain / 1e3, "input_noise_ua": input_noise, "threshold_ua": nominal["threshold_ua"],
        "samples": len(thresholds), "threshold_mean_ua": mean, "threshold_sigma_ua": mismatch, "spread_ua": spread,
        "amplitude_0p1_ua": low, "amplitude_50_ua": middle, "amplitude_99p9_ua": high,
        "log10_stop_1u5": noise.log10_stop(REJECT_UA, mean, spread),
        "log10_miss_5u": noise.log10_miss(DETECT_UA, mean, spread),
    }


def collect(ac_runs, pulse_runs, samples, corners=CORNERS):
    """Rows of the record from the run folders of signoff sim on the ac and pulse testbenches."""
    ac_folder = pathlib.Path(ac_runs) / "spec" / "ac"
    pulse_folder = pathlib.Path(pulse_runs) / "spec" / "pulse"
    rows = []
    for corner in corners:
        try:
            noise_table = waves.read_table(ac_folder / corner / "noise.txt")
        except waves.WaveError as error:
            raise ValueError(str(error)) from error
        nominal = read_figures(pulse_folder / corner / "post.log", PULSE_FIGURES)
        runs = sorted(pulse_folder.glob(f"{corner}_sample_*"))
        if len(runs) != samples:
            raise ValueError(f"{pulse_folder} holds {len(runs)} mismatch samples at {corner}, not {samples}")
        thresholds = [read_figures(run / "post.log", ("threshold_ua",))["threshold_ua"] for run in runs]
        rows.append({"corner": corner, **corner_figures(noise_table, nominal, thresholds)})
    return rows


def write_record(rows, output, command):
    cells = [[row[name] if isinstance(row[name], (str, int)) else f"{row[name]:.6g}" for name in COLUMNS]
             for row in rows]
    records.write_rows(output, command, COLUMNS, cells)


def read_record(path):
    rows = []
    for cells in records.read_rows(path, COLUMNS, CORNERS):
        try:
            values = [float(cell) for cell in cells[1:]]
        except ValueError as error:
            raise ValueError(f"{path}: unparsed row {','.join(cells)}") from error
        if not all(map(math.isfinite, values)):
            raise ValueError(f"{path}: a figure is not finite in row {','.join(cells)}")
        rows.append(dict(zip(COLUMNS, [cells[0], *values])))
    if [row["corner"] for row in rows] != list(CORNERS):
        raise ValueError(f"{path} must hold one row at each of {', '.join(CORNERS)} in that order")
    return rows


def power_of_ten(log10_value):
    exponent = math.floor(log10_value)
    return f"{10 ** (log10_value - exponent):.1f}e{exponent}"


def markdown(rows):
    samples = {int(row["samples"]) for row in rows}
    if len(samples) != 1:
        raise ValueError("the corners have different numbers of mismatch samples")
    lines = ["| Corner | Shaper input noise (mV rms) | nu0 (MHz) | Rest to trip point (mV) | Distance over rms "
             "| False STOP rate (per s) |",
             "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['noise_mv']:.2f} | {row['nu0_mhz']:.0f} | {row['distance_mv']:.0f} "
                     f"| {row['distance_sigmas']:.1f} | {power_of_ten(row['log10_false_rate_hz'])} |")

    lines += ["", f"| Corner | Threshold, mean of {samples.pop()} samples (uA) | Mismatch spread (uA) "
              "| Input noise at the peak (uA rms) | Amplitude, 0.1 % STOP (uA) | Amplitude, 50 % STOP (uA) "
              "| Amplitude, 99.9 % STOP (uA) | STOP for 1.5 uA | No STOP for 5 uA |",
              "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['threshold_mean_ua']:.2f} | {row['threshold_sigma_ua']:.3f} "
                     f"| {row['input_noise_ua']:.3f} | {row['amplitude_0p1_ua']:.2f} | {row['amplitude_50_ua']:.2f} "
                     f"| {row['amplitude_99p9_ua']:.2f} | {power_of_ten(row['log10_stop_1u5'])} "
                     f"| {power_of_ten(row['log10_miss_5u'])} |")
    return "\n".join(lines)


def replace_block(document, block, begin=BEGIN, end=END):
    records.replace_block(document, block, begin, end)


def main():
    if len(sys.argv) != 6:
        sys.exit("usage: noise_estimates AC_RUNS PULSE_RUNS SAMPLES RECORD DATASHEET")
    ac_runs, pulse_runs, samples, record, datasheet = sys.argv[1:]
    command = "make noise-estimates: python3 -m bench.noise_estimates " + " ".join(sys.argv[1:])
    write_record(collect(ac_runs, pulse_runs, int(samples)), record, command)
    replace_block(datasheet, markdown(read_record(record)))


if __name__ == "__main__":
    try:
        main()
    except (ValueError, OSError) as error:
        print(f"noise_estimates: {error}", file=sys.stderr)
        sys.exit(1)
