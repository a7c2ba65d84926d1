"""Minimum, typical and maximum of the testbench figures over the five corners, as Markdown tables."""

import argparse
import pathlib
import re

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$")

# section, testbench, figure, parameter, unit, digits
ROWS = [
    ("electrical", "ac", "tz_150mhz_dbohm", "Transimpedance at 150 MHz", "dBohm", 1),
    ("electrical", "ac", "tz_midband_dbohm", "Transimpedance at 30 MHz", "dBohm", 1),
    ("electrical", "ac", "f_low_mhz", "Low cut-off, -3 dB", "MHz", 2),
    ("electrical", "ac", "f_high_mhz", "Bandwidth, -3 dB", "MHz", 0),
    ("electrical", "ac", "zin_150mhz_ohm", "Input impedance at 150 MHz", "ohm", 0),
    ("electrical", "ac", "noise_in_rms_na", "Input noise, 1 MHz to 1 GHz", "nA rms", 1),
    ("electrical", "pulse", "edges_1u5", "STOP edges, 1.5 uA return", "", 0),
    ("electrical", "pulse", "edges_5u", "STOP edges, 5 uA return", "", 0),
    ("electrical", "pulse", "edges_300u", "STOP edges, 300 uA return", "", 0),
    ("electrical", "ripple", "false_edges", "False STOP edges, 20 mV of 125 MHz on VDD", "", 0),
    ("electrical", "pulse", "vldo_v", "Regulated supply VLDO", "V", 3),
    ("electrical", "loops", "ldo_pm_deg", "LDO phase margin", "deg", 1),
    ("electrical", "loops", "booster_pm_deg", "Booster phase margin", "deg", 1),
    ("electrical", "loops", "gain_pm_deg", "Gain stage phase margin", "deg", 1),
    ("timing", "pulse", "delay_5u_ns", "STOP delay, 5 uA return", "ns", 2),
    ("timing", "pulse", "delay_300u_ns", "STOP delay, 300 uA return", "ns", 2),
    ("timing", "pulse", "walk_ns", "Walk, 5 uA against 300 uA", "ns", 2),
    ("timing", "pulse", "stop_min_width_ns", "STOP pulse width, shortest", "ns", 2),
    ("timing", "wake", "settle_ns", "Start-up, LDO_EN to settled chain", "ns", 0),
    ("timing", "wake", "ready_cycles", "READY after EN_RANGE, count of 200", "cycles", 1),
    ("timing", "wake", "stop_low_ns", "EN_RANGE fall to STOP low", "ns", 1),
    ("timing", "wake", "ready_low_ns", "EN_RANGE fall to READY low", "ns", 1),
    ("timing", "wake", "ready_after_stop_ns", "STOP low to READY low", "ns", 1),
    ("supply", "wake", "i_active_ma", "Supply current, window open", "mA", 3),
    ("supply", "wake", "i_powerdown_ua", "Supply current, power-down, CLK running", "uA", 3),
    ("recovery", "recovery", "edges_300u_30ns", "STOP edges, 5 uA return 30 ns after 300 uA", "", 0),
    ("recovery", "recovery", "edges_1m_30ns", "STOP edges, 5 uA return 30 ns after 1 mA", "", 0),
    ("recovery", "recovery", "late_300u_30ns_ns", "Added delay, 5 uA return 30 ns after 300 uA", "ns", 2),
    ("recovery", "recovery", "late_1m_30ns_ns", "Added delay, 5 uA return 30 ns after 1 mA", "ns", 2),
    ("recovery", "recovery", "edges_70u_30ns", "STOP edges, 5 uA return 30 ns after 70 uA", "", 0),
    ("recovery", "recovery", "late_70u_30ns_ns", "Added delay, 5 uA return 30 ns after 70 uA", "ns", 2),
    ("recovery", "recovery", "late_300u_20ns_ns", "Added delay, 5 uA return 20 ns after 300 uA", "ns", 2),
    ("recovery", "recovery", "late_1m_20ns_ns", "Added delay, 5 uA return 20 ns after 1 mA", "ns", 2),
    ("recovery", "recovery", "stop_min_width_ns", "STOP pulse width, shortest, 30 ns pairs and 5 mA", "ns", 2),
    ("recovery", "recovery", "shaper_offset_1m_mv", "Shaper input from rest, 30 ns after 1 mA", "mV", 1),
    ("recovery", "recovery", "edges_5m", "STOP edges, 5 mA return", "", 0),
    ("recovery", "recovery", "in_max_5m_v", "Highest IN, 5 mA return", "V", 2),
    ("recovery", "recovery", "edges_10m", "STOP edges, 10 mA return", "", 0),
    ("recovery", "recovery", "in_max_10m_v", "Highest IN, 10 mA return", "V", 2),
    ("recovery", "recovery", "stop_min_width_near_ns", "STOP pulse width, shortest, 2.5 to 4 uA alone", "ns", 2),
    ("recovery", "recovery", "stop_min_width_near_300u_ns",
     "STOP pulse width, shortest, 2.5 and 3.5 uA 40 ns after 300 uA", "ns", 2),
    ("recovery", "recovery", "edges_300u_3u5_40ns", "STOP edges, 3.5 uA return 40 ns after 300 uA", "", 0),
    ("recovery", "recovery", "late_300u_3u5_40ns_ns", "Added delay, 3.5 uA return 40 ns after 300 uA", "ns", 2),
    ("model", "model", "stop_delay_ns", "STOP delay, 5 uA, extracted core", "ns", 3),
    ("model", "model", "model_stop_delay_ns", "STOP delay, 5 uA, model", "ns", 3),
    ("model", "model", "delay_error_ns", "Difference", "ns", 3),
]


def read_figures(path):
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def table(spec, section):
    lines = ["| Parameter | Minimum | Typical | Maximum | Unit |", "|---|---|---|---|---|"]
    for _, bench, name, label, unit, digits in [row for row in ROWS if row[0] == section]:
        values = {}
        for corner in CORNERS:
            # a deck's figures come from its post script, a command's from its own log
            logs = [spec / bench / corner / name for name in ("post.log", "command.log")]
            log = next((path for path in logs if path.exists()), logs[0])
            figures = read_figures(log)
            if name not in figures:
                raise SystemExit(f"{name} is missing from {log}")
            values[corner] = figures[name]
        low = min(values, key=values.get)
        high = max(values, key=values.get)
        if values[low] == values[high]:
            cells = [f"{values['tt']:.{digits}f}"] * 3
        else:
            cells = [f"{values[low]:.{digits}f} ({low})", f"{values['tt']:.{digits}f}", f"{values[high]:.{digits}f} ({high})"]
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {unit} |")
    return "\n".join(lines)


def corner_table(spec, section):
    rows = [row for row in ROWS if row[0] == section]
    lines = ["| Corner | " + " | ".join(f"{label} ({unit})" for _, _, _, label, unit, _ in rows) + " |",
             "|---" * (len(rows) + 1) + "|"]
    for corner in CORNERS:
        cells = []
        for _, bench, name, _, _, digits in rows:
            figures = read_figures(spec / bench / corner / "command.log")
            if name not in figures:
                raise SystemExit(f"{name} is missing from the {bench} run at {corner}")
            cells.append(f"{figures[name]:.{digits}f}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a signoff run of signoff/amprel.toml")
    parser.add_argument("section", choices=sorted({row[0] for row in ROWS}))
    args = parser.parse_args()
    # the model is compared corner by corner
    if args.section == "model":
        print(corner_table(pathlib.Path(args.spec), args.section))
    else:
        print(table(pathlib.Path(args.spec), args.section))


if __name__ == "__main__":
    main()
