"""Parameters of the receive chain model from the transistors at one corner, and the model against them."""

import os
import pathlib
import resource
import string
import subprocess
import sys

import numpy as np

from meas import edges, model, settle, spectrum, waves

ROOT = pathlib.Path(__file__).resolve().parents[1]
OSDI = ROOT / "build" / "model" / "amprel.osdi"

CALIBRATION_UA = (4.0, 8.0, 20.0, 300.0)
EXPANSION_UA = 8.0
# about 1.7 dB or 11 degrees; the corners fit within 0.02
FIT_FAILED = 0.2
COMPARISON_UA = 5.0
SETTLE_TOLERANCE_V = 0.010
# nodes are judged against their values 1600 ns after LDO_EN, where the sequencer raises READY at its default count
SETTLE_REFERENCE_S = 1600e-9
WAKE_ENABLE_S = 20e-9
HOLD_S = 80e-9
BIAS_A = 10e-6
THRESHOLD_STEPS = 16
THRESHOLD_SPACING_S = 300e-9


class RunError(Exception):
    pass


def returns(amplitudes_ua, first=40e-9, spacing=60e-9):
    """PWL points of trapezoid returns, 0.5 ns edges and 2.5 ns at half height."""
    points = ["0 0"]
    for index, amplitude in enumerate(amplitudes_ua):
        start = first + index * spacing
        points.append(f"{start:.6g} 0 {start + 0.5e-9:.6g} {amplitude:.6g}u "
                      f"{start + 2.5e-9:.6g} {amplitude:.6g}u {start + 3e-9:.6g} 0")
    return "\n+ ".join(points), first + len(amplitudes_ua) * spacing


class Corner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = pathlib.Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd

    def fill(self, template, **values):
        text = (ROOT / "bench" / template).read_text()
        common = {"header": self.header, "netlist": self.netlist, "root": str(ROOT),
                  "pdk_root": os.environ.get("PDK_ROOT", "/opt/pdk"), "vdd": f"{self.vdd:g}"}
        return string.Template(text).substitute(common, **values)

    def run(self, name, deck, outputs, values=None):
        """Run one deck in its own folder; every output must be written anew."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        (folder / "run.sp").write_text(deck)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"model: {name} took {seconds:.1f} s of CPU", file=sys.stderr)
        text = (folder / "run.log").read_text(errors="replace")
        failed = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
        if result.returncode != 0 or failed:
            raise RunError(f"{name}: ngspice failed ({result.returncode}) {' '.join(failed[:3])}")
        tables = []
        for output in outputs:
            if not (folder / output).exists():
                raise RunError(f"{name}: ngspice wrote no {output}")
            if values and output in values:
                tables.append(model.read_values(folder / output, values[output]))
            else:
                tables.append(waves.read_table(folder / output))
        return tables

    def includes(self, *paths):
        cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        return "\n".join(f".include {path}" for path in (self.header, *paths, ROOT / "bench" / "fixtures.spice", cells))

    def pulses(self, name, amplitudes_ua, dut, spacing=60e-9, step=0.05e-9):
        points, finish = returns(amplitudes_ua, spacing=spacing)
        if dut == "transistors":
            values = {"includes": self.includes(self.netlist, ROOT / "cells" / "amprel_rx.spice"), "load": "",
                      "dut": "xdut in ibias vdd 0 rst_n ldo_en stop_en stop mask amprel_rx",
                      "shaper": "v(xdut.xafe.g2_out)"}
        else:
            values = {"includes": self.includes(dut), "load": f"pre_osdi {OSDI}",
                      "dut": "ndut in ibias vdd 0 rst_n ldo_en stop_en stop mask amprel",
                      "shaper": "v(ndut#shaper)"}
        deck = self.fill("model_pulse.sp", returns=points, step=f"{step:.6g}", finish=f"{finish:.6g}", **values)
        table, = self.run(name, deck, ["pulse.txt"])
        time = waves.scale(table)
        return time, *(np.real(waves.column(table, key)) for key in ("iin", "stop", "shaper"))


def model_pulses(folder, name, card, amplitudes_ua, vdd, spacing, step=0.05e-9):
    """The model alone, with ideal sources and a capacitor for the TDC load."""
    corner = Corner(folder, None, None, vdd)
    points, finish = returns(amplitudes_ua, spacing=spacing)
    deck = corner.fill("model_alone.sp", model=f".include {card}", load=f"pre_osdi {OSDI}", returns=points,
                       step=f"{step:.6g}", finish=f"{finish:.6g}")
    table, = corner.run(name, deck, ["pulse.txt"])
    time = waves.scale(table)
    return time, *(np.real(waves.column(table, key)) for key in ("iin", "stop", "shaper", "chain"))


def model_card(parameters):
    lines = [".model amprel amprel_rx_model"]
    lines += [f"+ {name}={value:.6g}" for name, value in parameters.items()]
    return "\n".join(lines) + "\n"


def characterise(corner):
    figures = {}
    parameters = {}

    # small signal, noise and operating point
    operating, ac, noise = corner.run("ac", corner.fill("model_ac.sp"), ["op.txt", "ac.txt", "noise.txt"],
                                      {"op.txt": ("vin", "g2_out", "g2_sum", "vldo", "vbias")})
    frequency = waves.scale(ac)
    response = waves.column(ac, "g2_out") / waves.column(ac, "iin")
    fitted, error = model.fit_transfer(frequency, response)
    if error > FIT_FAILED:
        raise ValueError(f"the transimpedance fit failed, {error:.3f} rms in log magnitude and phase")
    parameters.update(fitted)
    parameters["rin"], parameters["cin"] = model.fit_input(frequency, waves.column(ac, "vin"), waves.column(ac, "iin"))
    noise_frequency = waves.scale(noise)
    density = np.real(waves.column(noise, "onoise"))
    parameters.update(model.fit_noise(noise_frequency, density, frequency, waves.column(ac, "g2_out")))
    parameters["vin_rest"] = operating["vin"]
    parameters["v_rest"] = operating["g2_out"]
    parameters["v_top"] = operating["vldo"]
    parameters["r_bias"] = operating["vbias"] / BIAS_A
    trip = operating["g2_sum"]
    lower, upper = spectrum.band_edges(frequency, response, model.MIDBAND_HZ)
    figures["tz_midband_dbohm"] = float(spectrum.decibels(spectrum.at_frequency(frequency, response, model.MIDBAND_HZ)))
    figures["f_low_mhz"] = lower / 1e6
    figures["f_high_mhz"] = upper / 1e6
    figures["fit_error"] = error
    figures["noise_in_rms_na"] = model.noise_rms(noise_frequency, density, frequency, waves.column(ac, "g2_out")) * 1e9
    figures["trip_static_v"] = trip

    # wake from LDO_EN
    reference = WAKE_ENABLE_S + SETTLE_REFERENCE_S
    timeline = {"enable": WAKE_ENABLE_S, "stop_on": reference + 10e-9, "hold": reference + 40e-9,
                "stop_off": reference + 50e-9}
    timeline.update({f"{name}_end": value + 0.1e-9 for name, value in list(timeline.items())})
    timeline.update(hold_top=timeline["hold"] + 0.5e-9, hold_end=timeline["hold"] + HOLD_S,
                    hold_off=timeline["hold"] + HOLD_S + 0.5e-9, finish=timeline["hold"] + HOLD_S + 20e-9)
    deck = corner.fill("model_wake.sp", **{name: f"{value:.6g}" for name, value in timeline.items()})
    wake, = corner.run("wake", deck, ["wake.txt"])
    time = waves.scale(wake)
    signal = {name: np.real(waves.column(wake, name)) for name in
              ("ldo_en", "stop_en", "mask", "ivdd", "vldo", "rgc_out", "g1_out", "g2_out", "sh_out")}
    rises = edges.logic_edges(time, signal["ldo_en"], corner.vdd)
    if len(rises) != 1:
        raise ValueError(f"LDO_EN rises {len(rises)} times in the wake run")
    enable = float(rises[0])
    nodes = [signal[name] for name in ("vldo", "rgc_out", "g1_out", "g2_out")]
    parameters["t_settle"] = settle.settle_time(time, nodes, enable, enable + SETTLE_REFERENCE_S, SETTLE_TOLERANCE_V)
    active = (time >= enable + SETTLE_REFERENCE_S - 20e-9) & (time <= enable + SETTLE_REFERENCE_S)
    parameters["i_active"] = float(np.mean(signal["ivdd"][active]))
    parameters["t_clear"] = model.forced_close(time, signal, corner.vdd)

    # gain 1 saturated by the long return, referred to the shaper input by the midband gain of gain 2
    swing = model.saturated_swing(time, signal["g1_out"], (enable + SETTLE_REFERENCE_S - 20e-9, enable + SETTLE_REFERENCE_S),
                                  (timeline["hold"], timeline["hold_off"]))
    gain2 = spectrum.at_frequency(frequency, waves.column(ac, "g2_out") / waves.column(ac, "g1_out"), model.MIDBAND_HZ)
    parameters["v_limit"] = swing * abs(gain2)

    # shaper from the calibration returns, never the comparison return
    # a 0.1 ns step moves the fitted delays by about 2 ps against 0.05 ns, at half the time
    time, current, stop, shaper = corner.pulses("calibration", CALIBRATION_UA, "transistors", step=0.1e-9)
    shaper_fit = model.fit_shaper(time, current, stop, shaper, corner.vdd, trip)
    parameters["v_trip"] = shaper_fit["v_trip"]
    parameters["t_rise"] = shaper_fit["t_rise"]
    parameters["t_fall"] = shaper_fit["t_fall"]
    figures["shaper_returns"] = shaper_fit["returns"]
    figures["shaper_spread_ns"] = shaper_fit["rise_spread"] * 1e9

    # large-signal gain, the model's linear response against the same returns
    card_path = corner.folder / "amprel_linear.spice"
    card_path.write_text(model_card(parameters))
    # Only the returns below gain 1's own compression are used, which begins near 10 uA.
    small = time < 40e-9 + 60e-9 * sum(amplitude <= EXPANSION_UA for amplitude in CALIBRATION_UA)
    model_time, _, _, _, linear = model_pulses(corner.folder, "linear", card_path, CALIBRATION_UA, corner.vdd, 60e-9)
    expansion = model.fit_expansion(time[small], shaper[small], model_time, linear, parameters["v_rest"], trip)
    parameters["expansion"] = float(np.clip(expansion, -0.5, 5))
    return parameters, figures


def threshold(corner, card):
    """Least return amplitude that gives STOP in the model, by two rounds of geometric steps."""
    low, high = 0.1, 20.0
    for round_index in range(2):
        amplitudes = list(np.geomspace(low, high, THRESHOLD_STEPS))
        time, current, stop, _, _ = model_pulses(corner.folder, f"threshold{round_index}", card, amplitudes,
                                                 corner.vdd, THRESHOLD_SPACING_S, step=0.1e-9)
        fired = [taken for _, taken in model.first_firing(time, current, stop, corner.vdd)]
        if len(fired) != len(amplitudes):
            raise ValueError("the threshold run lost a return")
        if fired[0] or not fired[-1] or any(fired[index] and not fired[index + 1] for index in range(len(fired) - 1)):
            raise ValueError(f"STOP is not monotonic in amplitude between {low:.3g} and {high:.3g} uA")
        index = fired.index(True)
        low, high = amplitudes[index - 1], amplitudes[index]
    return float(np.sqrt(low * high))


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        sys.exit("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    if not OSDI.exists():
        sys.exit(f"{OSDI.relative_to(ROOT)} is missing: run make model")
    corner = Corner(folder, header, netlist, float(os.environ.get("SIGNOFF_VDD", "1.8")))

    try:
        parameters, figures = characterise(corner)
        card_path = corner.folder / "amprel_model.spice"
        card_path.write_text(model_card(parameters))

        # the comparison return, transistors and model
        time, current, stop, _ = corner.pulses("transistors", [COMPARISON_UA], "transistors")
        transistor_delay, transistor_width = model.stop_delay(time, current, stop, corner.vdd)
        time, current, stop, _ = corner.pulses("model", [COMPARISON_UA], str(card_path))
        model_delay, model_width = model.stop_delay(time, current, stop, corner.vdd)

        # the model's own small signal and noise, and its threshold
        deck = corner.fill("model_noise.sp", model=f".include {card_path}", load=f"pre_osdi {OSDI}")
        ac, noise = corner.run("model_noise", deck, ["ac.txt", "noise.txt"])
        frequency = waves.scale(ac)
        noise_frequency = waves.scale(noise)
        ratio = np.abs(waves.column(ac, "g2_out") / waves.column(ac, "vin"))
        density = np.real(waves.column(noise, "onoise")) * np.interp(np.log(noise_frequency), np.log(frequency), ratio)
        model_noise = model.noise_rms(noise_frequency, density, frequency, waves.column(ac, "g2_out"))
        model_threshold = threshold(corner, str(card_path))
    except (RunError, waves.WaveError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

    printed = {
        "delay_error_ns": abs(model_delay - transistor_delay) * 1e9,
        "stop_delay_ns": transistor_delay * 1e9,
        "model_stop_delay_ns": model_delay * 1e9,
        "stop_width_ns": transistor_width * 1e9,
        "model_stop_width_ns": model_width * 1e9,
        "threshold_ua": model_threshold,
        "settle_ns": parameters["t_settle"] * 1e9,
        "model_noise_in_rms_na": model_noise * 1e9,
        **figures,
        "tz_dbohm": 20 * np.log10(parameters["tz"]),
        "f_low1_mhz": parameters["f_low1"] / 1e6,
        "f_low2_mhz": parameters["f_low2"] / 1e6,
        "f_zero_mhz": parameters["f_zero"] / 1e6,
        "f_pair1_mhz": parameters["f_pair1"] / 1e6,
        "q_pair1": parameters["q_pair1"],
        "f_pair2_mhz": parameters["f_pair2"] / 1e6,
        "q_pair2": parameters["q_pair2"],
        "f_pole_mhz": parameters["f_pole"] / 1e6,
        "rin_ohm": parameters["rin"],
        "cin_ff": parameters["cin"] * 1e15,
        "vin_rest_v": parameters["vin_rest"],
        "in_white_pa": parameters["in_white"] * 1e12,
        "in_flicker_pa": parameters["in_flicker"] * 1e12,
        "in_rise_pa": parameters["in_rise"] * 1e12,
        "v_rest_v": parameters["v_rest"],
        "v_top_v": parameters["v_top"],
        "v_limit_v": parameters["v_limit"],
        "expansion_per_v": parameters["expansion"],
        "v_trip_v": parameters["v_trip"],
        "t_rise_ns": parameters["t_rise"] * 1e9,
        "t_fall_ns": parameters["t_fall"] * 1e9,
        "i_active_ma": parameters["i_active"] * 1e3,
        "t_clear_ns": parameters["t_clear"] * 1e9,
        "r_bias_kohm": parameters["r_bias"] / 1e3,
    }
    for name, value in printed.items():
        waves.report(name, value)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: ngspice took {usage.ru_utime + usage.ru_stime:.1f} s of CPU", file=sys.stderr)


if __name__ == "__main__":
    main()
