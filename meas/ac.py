"""Small-signal figures of the receive chain: transimpedance, band, noise, stage gains."""

import numpy as np

from meas import spectrum, waves

MIDBAND_HZ = 30e6
HIGH_HZ = 150e6
NOISE_BAND_HZ = (1e6, 1e9)


def measure(table, noise):
    frequency = waves.scale(table)
    shaper_in = waves.column(table, "g2_out")
    midband = spectrum.at_frequency(frequency, shaper_in, MIDBAND_HZ)
    lower, upper = spectrum.band_edges(frequency, shaper_in, MIDBAND_HZ)

    def gain_db(output, source):
        ratio = spectrum.at_frequency(frequency, waves.column(table, output) / waves.column(table, source), MIDBAND_HZ)
        return float(spectrum.decibels(ratio))

    impedance = spectrum.at_frequency(frequency, waves.column(table, "vin") / waves.column(table, "iin"), HIGH_HZ)
    output_noise = spectrum.integrate_noise(waves.scale(noise), np.real(waves.column(noise, "onoise")), *NOISE_BAND_HZ)
    return {
        "tz_150mhz_dbohm": float(spectrum.decibels(spectrum.at_frequency(frequency, shaper_in, HIGH_HZ))),
        "tz_midband_dbohm": float(spectrum.decibels(midband)),
        "noise_in_rms_na": output_noise / abs(midband) * 1e9,
        "f_low_mhz": lower / 1e6,
        "f_high_mhz": upper / 1e6,
        "zin_150mhz_ohm": abs(impedance),
        "rgc_dbohm": float(spectrum.decibels(spectrum.at_frequency(frequency, waves.column(table, "rgc_out"), MIDBAND_HZ))),
        "gain1_db": gain_db("g1_out", "rgc_out"),
        "gain2_db": gain_db("g2_out", "g1_out"),
    }


if __name__ == "__main__":
    waves.post(measure, "ac.txt", "noise.txt")
