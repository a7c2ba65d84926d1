"""Phase margins of the feedback loops, each broken by a Tian probe."""

from meas import loop, spectrum, waves
from meas.ac import MIDBAND_HZ

LOOPS = {"ldo": ["ldo"], "booster": ["booster"], "gain": ["gain1", "gain2"]}


def measure(table):
    frequency = waves.scale(table)
    figures = {}
    for figure, probes in LOOPS.items():
        margins = []
        for probe in probes:
            ratio = loop.return_ratio(waves.column(table, f"{probe}_va"),
                                      waves.column(table, f"{probe}_vb"),
                                      waves.column(table, f"{probe}_ip"))
            margins.append(loop.phase_margin(frequency, ratio))
            figures[f"{probe}_unity_mhz"] = loop.unity_frequency(frequency, ratio) / 1e6
            figures[f"{probe}_loop_gain_30mhz"] = abs(spectrum.at_frequency(frequency, ratio, MIDBAND_HZ))
        figures[f"{figure}_pm_deg"] = min(margins)
    return figures


if __name__ == "__main__":
    waves.post(measure, "loops.txt")
