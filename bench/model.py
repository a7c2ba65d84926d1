"""Parameters of the receive chain model from the transistors at one corner, and the model against them."""

import os
import pathlib
import resource
import string
import sys

# The fits multiply long matrices, and a threaded BLAS spins every core for them while the
# corners already run side by side. It must be set before NumPy is loaded.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from bench import records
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
# returns of the threshold search, ascending, far enough apart that each has settled from the last
# The model's ladders are finer than the transistors' and cost little, so their returns are set
# farther apart, where the tail of the return before moves the next by far less than a step.
THRESHOLD_BRACKET_UA = (0.25, 10.0)
CORE_SPACING_S = 100e-9
CORE_STEPS = (4, 5, 5)
MODEL_SPACING_S = 300e-9
MODEL_STEPS = (9, 9, 9)
# window of the fits from the start of each return, which ends after the slowest STOP
FIT_WINDOW_S = (-0.5e-9, 9.5e-9)


RunError = records.RunError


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
        """Run one deck in its own folder and read its tables, through model.read_values where values names
        the output; every output must be written anew."""
        paths = records.run_deck(self.folder / name, deck, outputs, "model")
        values = values or {}
        return [model.read_values(path, values[output]) if output in values else waves.read_table(path)
                for output, path in zip(outputs, paths)]

    def includes(self, *paths):
        cells = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
        return "\n".join(f".include {path}" for path in (self.header, *paths, ROOT / "bench" / "fixtures.spice", cells))

    def pulses(self, name, amplitudes_ua, dut, spacing=60e-9, step=0.05e-9):
        points, finish = returns(amplitudes_ua, spacing=spacing)
        if dut == "transistors":
            values = {"includes": self.includes(self.netlist, ROOT / "cells" / "amprel_rx.spice"), "load": "",
                      "dut": "xdut in ibias vdd 0 rst_n ldo_en stop_en stop mask ovl amprel_rx\n"
                             "xflag ovl vbench flag_load",
                      "shaper": "v(xdut.xafe.g2_out)", "output": "v(xdut.xafe.sh_out)"}
        else:
            values = {"includes": self.includes(dut), "load": f"pre_osdi {OSDI}",
                      "dut": "ndut in ibias vdd 0 rst_n ldo_en stop_en stop mask ovl amprel\n"
                             "xflag ovl vbench flag_load",
                      "shaper": "v(ndut#shaper)", "output": "v(ndut#shaper_out)"}
        deck = self.fill("model_pulse.sp", returns=points, step=f"{step:.6g}", finish=f"{finish:.6g}", **values)
        table, = self.run(name, deck, ["pulse.txt"])
        time = waves.scale(table)
        return time, *(np.real(waves.column(table, key)) for key in ("iin", "stop", "shaper", "output", "ovl"))


def model_pulses(folder, name, card, amplitudes_ua, vdd, spacing, step=0.05e-9):
    """The model alone, with ideal sources and a capacitor for the TDC load."""
    corner = Corner(folder, None, None, vdd)
    points, finish = returns(amplitudes_ua, spacing=spacing)
    deck = corner.fill("model_alone.sp", model=f".include {card}", load=f"pre_osdi {OSDI}", returns=points,
                       step=f"{step:.6g}", finish=f"{finish:.6g}")
    table, = corner.run(name, deck, ["pulse.txt"])
    time = waves.scale(table)
    return time, *(np.real(waves.column(table, key)) for key in ("iin", "stop", "shaper", "chain", "output", "ovl"))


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

    # calibration returns, never the comparison return
    # a 0.1 ns step moves the fitted delays by about 2 ps against 0.05 ns, at half the time
    time, current, stop, shaper, output, flag = corner.pulses("calibration", CALIBRATION_UA, "transistors",
                                                              step=0.1e-9)
    starts = [start for start, _, _ in model.find_returns(time, current)]
    if len(starts) != len(CALIBRATION_UA):
        raise ValueError(f"the calibration run gave {len(starts)} returns")

    # overload flag hold after STOP, on the 300 uA return
    parameters["t_ovl_hold"] = model.flag_hold(time, current, stop, flag, corner.vdd)

    # threshold of the transistors, and the STOP width there as the model's floor
    core, parameters["t_floor"], ladders = core_threshold(corner)

    # large-signal gain, against the model's linear response to the same returns
    card_path = corner.folder / "amprel_linear.spice"
    card_path.write_text(model_card({**parameters, "kick": 0}))
    # Only the returns below gain 1's own compression are used, which begins near 10 uA.
    small = sum(amplitude <= EXPANSION_UA for amplitude in CALIBRATION_UA)
    model_time, _, _, _, linear, _, _ = model_pulses(corner.folder, "linear", card_path, CALIBRATION_UA, corner.vdd,
                                                     60e-9)
    early = time < starts[small]
    expansion = model.fit_expansion(time[early], shaper[early], model_time, linear, parameters["v_rest"], trip)
    parameters["expansion"] = float(np.clip(expansion, -0.5, 5))

    # shaper output, on the calibration returns and the last ladder, which switches the shaper only just
    top = parameters["v_top"]
    edge = ladders[-1]
    edge_starts = [start for start, _, _ in model.find_returns(edge["time"], edge["current"])]
    inputs = np.vstack([model.windows(time, shaper, starts, FIT_WINDOW_S),
                        model.windows(edge["time"], edge["shaper"], edge_starts, FIT_WINDOW_S)])
    outputs = np.vstack([model.windows(time, output, starts, FIT_WINDOW_S),
                         model.windows(edge["time"], edge["output"], edge_starts, FIT_WINDOW_S)]) / top
    switch, figures["switch_fit_error"] = model.fit_switch(inputs, outputs, trip)
    parameters.update(switch)

    # stop delay behind the model's own shaper output, driven by the transistors' shaper input,
    # so that a misfit of the output is taken up here
    # The ladders' returns that gave STOP come closer to the trip point than any calibration
    # return, and they alone tell the slewed node from the gates behind it.
    calibration = model.stop_edges(time, current, stop, corner.vdd)
    for row in calibration:
        if row["stop_rise"] is None or row["stop_fall"] is None:
            raise ValueError(f"the {row['amplitude'] * 1e6:.3g} uA calibration return gave no whole STOP pulse")
    runs = [(time, shaper, calibration)]
    for run in ladders:
        found = model.stop_edges(run["time"], run["current"], run["stop"], corner.vdd)
        runs.append((run["time"], run["shaper"],
                     [row for row in found if row["stop_rise"] is not None and row["stop_fall"] is not None]))
    rows, rises, falls = [], [], []
    for run_time, run_shaper, fired in runs:
        if fired:
            rows.append(model.windows(run_time, run_shaper, [row["start"] for row in fired], FIT_WINDOW_S))
        rises += [row["stop_rise"] - row["start"] - FIT_WINDOW_S[0] for row in fired]
        falls += [row["stop_fall"] - row["start"] - FIT_WINDOW_S[0] for row in fired]
    modelled = model.shaper_output(np.vstack(rows), **switch)
    delays, error = model.fit_stop(modelled, np.array(rises), np.array(falls), parameters["t_floor"])
    parameters.update(delays)
    figures["stop_fit_error_ns"] = error * 1e9

    # kick, the last ladder against the model's response without it
    card_path.write_text(model_card({**parameters, "kick": 0}))
    model_time, model_current, _, _, linear, _, _ = model_pulses(corner.folder, "unkicked", card_path,
                                                                 edge["amplitudes"], corner.vdd, CORE_SPACING_S)
    model_starts = [start for start, _, _ in model.find_returns(model_time, model_current)]
    unkicked = model.shaper_input(model.windows(model_time, linear, model_starts, FIT_WINDOW_S),
                                  parameters["v_rest"], top, parameters["expansion"])
    excess = model.windows(edge["time"], edge["shaper"], edge_starts, FIT_WINDOW_S) - unkicked
    parameters.update(model.fit_kick(top * (1 - outputs[len(starts):]), excess))
    return parameters, figures, core


def ladder(low, high, count, inside):
    """Geometric amplitudes from low to high, or strictly between them."""
    if inside:
        return list(np.geomspace(low, high, count + 2)[1:-1])
    return list(np.geomspace(low, high, count))


def search(run, steps):
    """Least return amplitude that gives STOP, in uA, by ladders of returns in one run each.

    run(name, amplitudes) gives, for each return in order, whether it gave STOP and the width
    of its STOP pulse. The first ladder spans THRESHOLD_BRACKET_UA, and each further ladder lies
    strictly inside the bracket of the one before. Returns the threshold, taken as the geometric
    mean of the last bracket, and the STOP width at the least amplitude that gave STOP.
    """
    low, high = THRESHOLD_BRACKET_UA
    known = {}
    for round_index, count in enumerate(steps):
        amplitudes = ladder(low, high, count, round_index > 0)
        results = run(f"{round_index}", amplitudes)
        if len(results) != len(amplitudes):
            raise ValueError(f"threshold round {round_index} lost a return")
        known.update(zip(amplitudes, results))
        ordered = sorted(known)
        low, high = model.bracket(ordered, [known[amplitude][0] for amplitude in ordered])
    return float(np.sqrt(low * high)), known[high][1]


def firing(time, current, stop, swing):
    """For each return, whether it gave STOP and the width of its first STOP pulse (None without one)."""
    results = []
    for row in model.stop_edges(time, current, stop, swing):
        fired = row["stop_rise"] is not None
        width = row["stop_fall"] - row["stop_rise"] if fired and row["stop_fall"] is not None else None
        results.append((fired, width))
    return results


def core_threshold(corner):
    """Threshold of the transistors, their STOP width there, and the waves of every ladder."""
    ladders = []

    def run(name, amplitudes):
        time, current, stop, shaper, output, _ = corner.pulses(f"core_threshold{name}", amplitudes, "transistors",
                                                               spacing=CORE_SPACING_S, step=0.1e-9)
        ladders.append({"time": time, "current": current, "stop": stop, "shaper": shaper, "output": output,
                        "amplitudes": amplitudes})
        return firing(time, current, stop, corner.vdd)

    threshold, width = search(run, CORE_STEPS)
    if width is None:
        raise ValueError("the least return that gave STOP gave no whole STOP pulse")
    return threshold, width, ladders


def model_threshold(corner, card):
    def run(name, amplitudes):
        time, current, stop, _, _, _, _ = model_pulses(corner.folder, f"threshold{name}", card, amplitudes,
                                                       corner.vdd, MODEL_SPACING_S, step=0.05e-9)
        return firing(time, current, stop, corner.vdd)

    return search(run, MODEL_STEPS)[0]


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
        parameters, figures, core = characterise(corner)
        card_path = corner.folder / "amprel_model.spice"
        card_path.write_text(model_card(parameters))

        # the comparison return, transistors and model
        time, current, stop, _, _, _ = corner.pulses("transistors", [COMPARISON_UA], "transistors")
        transistor_delay, transistor_width = model.stop_delay(time, current, stop, corner.vdd)
        time, current, stop, _, _, _ = corner.pulses("model", [COMPARISON_UA], str(card_path))
        model_delay, model_width = model.stop_delay(time, current, stop, corner.vdd)

        # the model's own small signal and noise, and its threshold
        deck = corner.fill("model_noise.sp", model=f".include {card_path}", load=f"pre_osdi {OSDI}")
        ac, noise = corner.run("model_noise", deck, ["ac.txt", "noise.txt"])
        frequency = waves.scale(ac)
        noise_frequency = waves.scale(noise)
        ratio = np.abs(waves.column(ac, "g2_out") / waves.column(ac, "vin"))
        density = np.real(waves.column(noise, "onoise")) * np.interp(np.log(noise_frequency), np.log(frequency), ratio)
        model_noise = model.noise_rms(noise_frequency, density, frequency, waves.column(ac, "g2_out"))
        threshold = model_threshold(corner, str(card_path))
    except (RunError, waves.WaveError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)

    printed = {
        "delay_error_ns": abs(model_delay - transistor_delay) * 1e9,
        "stop_delay_ns": transistor_delay * 1e9,
        "model_stop_delay_ns": model_delay * 1e9,
        "stop_width_ns": transistor_width * 1e9,
        "model_stop_width_ns": model_width * 1e9,
        "threshold_ua": threshold,
        "core_threshold_ua": core,
        "threshold_error_pct": 100 * (threshold - core) / core,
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
        "v_switch_v": parameters["v_switch"],
        "w_switch_mv": parameters["w_switch"] * 1e3,
        "t_shaper_ns": parameters["t_shaper"] * 1e9,
        "knee": parameters["knee"],
        "kick": parameters["kick"],
        "t_kick_ns": parameters["t_kick"] * 1e9,
        "t_kick_decay_ns": parameters["t_kick_decay"] * 1e9,
        "t_rise_ns": parameters["t_rise"] * 1e9,
        "t_fall_ns": parameters["t_fall"] * 1e9,
        "t_gates_ns": parameters["t_gates"] * 1e9,
        "t_floor_ns": parameters["t_floor"] * 1e9,
        "i_active_ma": parameters["i_active"] * 1e3,
        "t_clear_ns": parameters["t_clear"] * 1e9,
        "t_ovl_hold_ns": parameters["t_ovl_hold"] * 1e9,
        "r_bias_kohm": parameters["r_bias"] / 1e3,
    }
    for name, value in printed.items():
        waves.report(name, value)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: ngspice took {usage.ru_utime + usage.ru_stime:.1f} s of CPU", file=sys.stderr)


if __name__ == "__main__":
    main()
