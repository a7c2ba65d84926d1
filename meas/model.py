"""Parameters of the receive chain model from simulations of the transistors."""

import numpy as np

from meas import edges, pulse, spectrum, waves

FIT_BAND_HZ = (3e5, 1e9)
NOISE_BAND_HZ = (1e6, 1e9)
MIDBAND_HZ = 30e6
FLICKER_HZ = 1e6
RISE_HZ = 1e9
# the source current of a return, with no dark current under it
ACTIVE_A = 20e-9
EXPANSION_GRID_S = 10e-12


def transfer(frequency, tz, f_low1, f_low2, f_zero, f_pair1, q_pair1, f_pair2, q_pair2, f_pole):
    """Transimpedance of the model: two low cut-offs, a complex pair with a zero, a second pair and a real pole."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    w1 = 2 * np.pi * f_pair1
    w2 = 2 * np.pi * f_pair2
    high_pass = s * s / ((s + 2 * np.pi * f_low1) * (s + 2 * np.pi * f_low2))
    pair1 = (1 + s / (2 * np.pi * f_zero)) / (1 + s / (w1 * q_pair1) + (s / w1) ** 2)
    pair2 = 1 / (1 + s / (w2 * q_pair2) + (s / w2) ** 2)
    return tz * high_pass * pair1 * pair2 / (1 + s / (2 * np.pi * f_pole))


TRANSFER_NAMES = ("tz", "f_low1", "f_low2", "f_zero", "f_pair1", "q_pair1", "f_pair2", "q_pair2", "f_pole")


def fit_transfer(frequency, response, starts=12):
    """Fit of transfer() to a complex response over FIT_BAND_HZ, in log magnitude and phase, from several starts."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    inside = (frequency >= FIT_BAND_HZ[0]) & (frequency <= FIT_BAND_HZ[1])
    if np.count_nonzero(inside) < 20:
        raise ValueError("too few points in the fitting band")
    frequency, response = frequency[inside], response[inside]

    midband = abs(spectrum.at_frequency(frequency, response, MIDBAND_HZ))
    lower, upper = spectrum.band_edges(frequency, response, MIDBAND_HZ)

    def residual(values):
        ratio = np.log(transfer(frequency, *np.exp(values)) / response)
        return np.concatenate((ratio.real, ratio.imag))

    # fixed seed, so every run fits from the same starts
    generator = np.random.default_rng(1)
    best = None
    for _ in range(starts):
        scale = generator.uniform(0.3, 3, 4)
        start = np.log([midband, 0.6 * lower, 0.6 * lower, 0.3 * upper * scale[0], 0.7 * upper * scale[1],
                        generator.uniform(0.5, 1.5), 3 * upper * scale[2], generator.uniform(0.5, 1.5),
                        0.5 * upper * scale[3]])
        with np.errstate(over="ignore", invalid="ignore", divide="ignore"):
            values = least_squares(residual, start)
            error = float(np.sqrt(np.mean(residual(values) ** 2)))
        if np.isfinite(error) and (best is None or error < best[0]):
            best = (error, values)
    if best is None:
        raise ValueError("the transimpedance fit failed from every start")
    return dict(zip(TRANSFER_NAMES, np.exp(best[1]))), best[0]


def least_squares(residual, start, iterations=200):
    """Levenberg-Marquardt with a forward-difference Jacobian."""
    values = np.array(start, dtype=float)
    error = residual(values)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(values)))
        for index in range(len(values)):
            step = np.zeros(len(values))
            step[index] = 1e-6
            jacobian[:, index] = (residual(values + step) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = residual(values + change)
            if np.all(np.isfinite(trial)) and trial @ trial < error @ error:
                values, error = values + change, trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return values
        if np.max(np.abs(change)) < 1e-7:
            break
    return values


def read_values(path, names):
    """Values printed by ngspice as "name = value", one a line; every name must be there once."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise waves.WaveError(f"cannot read {path}: {error}") from error
    values = {}
    for words in lines:
        if len(words) != 3 or words[1] != "=":
            raise waves.WaveError(f"{path}: unparsed line {' '.join(words)}")
        try:
            values[words[0]] = float(words[2])
        except ValueError as error:
            raise waves.WaveError(f"{path}: unparsed value {words[2]}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise waves.WaveError(f"{path}: no value for {', '.join(missing)}")
    return {name: values[name] for name in names}


def fit_input(frequency, voltage, current):
    """Resistance and parallel capacitance of the input from its admittance over NOISE_BAND_HZ."""
    frequency = np.asarray(frequency, dtype=float)
    inside = (frequency >= NOISE_BAND_HZ[0]) & (frequency <= NOISE_BAND_HZ[1])
    if np.count_nonzero(inside) < 5:
        raise ValueError("too few points for the input impedance")
    admittance = np.asarray(current, dtype=complex)[inside] / np.asarray(voltage, dtype=complex)[inside]
    conductance = float(np.mean(admittance.real))
    if conductance <= 0:
        raise ValueError("the input has no positive resistance")
    omega = 2 * np.pi * frequency[inside]
    capacitance = float(np.sum(admittance.imag * omega) / np.sum(omega * omega))
    return 1 / conductance, max(capacitance, 0.0)


def noise_rms(frequency, density, gain_frequency, gain):
    """Output noise over NOISE_BAND_HZ referred to the input through the gain at MIDBAND_HZ, in A rms."""
    output = spectrum.integrate_noise(frequency, density, *NOISE_BAND_HZ)
    return output / abs(spectrum.at_frequency(gain_frequency, gain, MIDBAND_HZ))


def fit_noise(frequency, density, gain_frequency, gain):
    """White, flicker and rising input noise currents (A per root hertz) that give the same output noise.

    The density is referred to the input through the gain at each frequency, fitted as
    white + flicker * FLICKER_HZ / f + rise * (f / RISE_HZ)^2 in power, and then scaled so that the
    noise over NOISE_BAND_HZ through the gain equals that of the density.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= NOISE_BAND_HZ[0]) & (frequency <= NOISE_BAND_HZ[1])
    if np.count_nonzero(inside) < 10:
        raise ValueError("too few points in the noise band")
    if np.any(density[inside] <= 0):
        raise ValueError("noise density is not positive")
    points = frequency[inside]
    magnitude = np.abs(np.interp(np.log(points), np.log(gain_frequency), np.abs(np.asarray(gain, dtype=complex))))
    referred = (density[inside] / magnitude) ** 2
    basis = np.vstack([np.ones_like(points), FLICKER_HZ / points, (points / RISE_HZ) ** 2]).T

    # relative error at every point, dropping a term that comes out negative
    keep = [0, 1, 2]
    while True:
        weighted = basis[:, keep] / referred[:, None]
        solution, *_ = np.linalg.lstsq(weighted, np.ones_like(points), rcond=None)
        if np.all(solution >= 0) or len(keep) == 1:
            break
        keep.pop(int(np.argmin(solution)))
    power = np.zeros(3)
    power[keep] = np.maximum(solution, 0)

    target = noise_rms(frequency, density, gain_frequency, gain)
    fitted = np.sqrt(basis @ power) * magnitude
    scale = target / noise_rms(points, fitted, gain_frequency, gain)
    white, flicker, rise = np.sqrt(power) * scale
    return {"in_white": float(white), "in_flicker": float(flicker), "in_rise": float(rise)}


def fit_expansion(time, shaper, model_time, linear, rest, limit):
    """Coefficient k of y = x + k x^2 that maps the model's linear response x onto the shaper input y.

    Both are taken above their rest level on the rising edges, up to limit, where the shaper has
    not yet begun to switch and kick its own input. The waves are compared on a 10 ps grid, and
    the rising edges must span at least 20 mV there.
    """
    time = np.asarray(time, dtype=float)
    grid = np.arange(time[0], time[-1], EXPANSION_GRID_S)
    shaper = np.interp(grid, time, np.asarray(shaper, dtype=float)) - rest
    linear = np.interp(grid, np.asarray(model_time, dtype=float), np.asarray(linear, dtype=float))
    rising = np.gradient(shaper, grid) > 0
    used = rising & (shaper > 0.02) & (shaper < limit - rest) & (linear > 0.01) & (linear < 1.5 * (limit - rest))
    if np.count_nonzero(used) < 10 or np.ptp(shaper[used]) < 0.02:
        raise ValueError("the rising edges span too little below the trip point to fit the expansion")
    x, y = linear[used], shaper[used]
    return float(np.sum((y - x) * x * x) / np.sum(x ** 4))


def find_returns(time, current):
    """Start, half-height time and peak of each return, in order; none may be cut by an end of the run."""
    found = pulse.find_pulses(time, current, ACTIVE_A)
    if not found:
        raise waves.WaveError("no whole return in the run")
    return [(float(start), float(half), float(peak)) for start, half, peak in found]


def return_edges(time, current, stop, shaper, swing, level):
    """For each return: half-height time, STOP rise and fall, and where the shaper input crosses level.

    Entries are None where STOP or the shaper input does not cross within the return's window,
    which ends at the next return or at the end of the run.
    """
    time = np.asarray(time, dtype=float)
    found = find_returns(time, np.asarray(current, dtype=float))
    starts = [start for start, _, _ in found] + [time[-1]]
    rows = []
    for index, (start, half, peak) in enumerate(found):
        window = (time >= start) & (time <= starts[index + 1])
        span = time[window]
        rises = edges.logic_edges(span, stop[window], swing)
        falls = edges.falling_edges(span, stop[window], 0.5 * swing, 0.6 * swing)
        falls = falls[falls > rises[0]] if len(rises) else falls[:0]
        up = edges.rising_edges(span, shaper[window], level, level - 0.01)
        down = edges.falling_edges(span, shaper[window], level, level + 0.01)
        down = down[down > up[0]] if len(up) else down[:0]
        slope = None
        if len(up):
            index_up = int(np.searchsorted(span, up[0]))
            low, high = max(index_up - 2, 0), min(index_up + 2, len(span) - 1)
            slope = float((shaper[window][high] - shaper[window][low]) / (span[high] - span[low]))
        rows.append({
            "amplitude": float(peak),
            "half": float(half),
            "stop_rise": float(rises[0]) if len(rises) else None,
            "stop_fall": float(falls[0]) if len(falls) else None,
            "cross_up": float(up[0]) if len(up) else None,
            "cross_down": float(down[0]) if len(down) else None,
            "slope": slope,
        })
    return rows


def fit_shaper(time, current, stop, shaper, swing, trip):
    """Trip point and rise and fall delays of a comparator that stands for the shaper and STOP.

    The delay from the shaper input crossing trip to the STOP edge is fitted as d0 + dv / slope over
    the returns that gave STOP, which places the comparator's trip dv above trip. The rise and fall
    delays are then the mean delays from crossing trip + dv.
    """
    first = return_edges(time, current, stop, shaper, swing, trip)
    usable = [row for row in first if row["stop_rise"] is not None and row["cross_up"] is not None
              and row["slope"] and row["slope"] > 0]
    if len(usable) < 2:
        raise ValueError(f"only {len(usable)} returns gave STOP and crossed the trip point")
    slope = np.array([row["slope"] for row in usable])
    delay = np.array([row["stop_rise"] - row["cross_up"] for row in usable])
    basis = np.vstack([np.ones_like(slope), 1 / slope]).T
    (_, offset), *_ = np.linalg.lstsq(basis, delay, rcond=None)

    level = trip + offset
    second = return_edges(time, current, stop, shaper, swing, level)
    rises = [row["stop_rise"] - row["cross_up"] for row in second
             if row["stop_rise"] is not None and row["cross_up"] is not None]
    falls = [row["stop_fall"] - row["cross_down"] for row in second
             if row["stop_fall"] is not None and row["cross_down"] is not None]
    if len(rises) < 2 or len(falls) < 2:
        raise ValueError("too few returns cross the fitted trip point")
    return {"v_trip": float(level), "t_rise": float(np.mean(rises)), "t_fall": float(np.mean(falls)),
            "rise_spread": float(np.ptp(rises)), "returns": len(rises)}


def stop_delay(time, current, stop, swing):
    """STOP delay and width of a run with one return, from the return's half height."""
    rows = return_edges(time, current, stop, np.zeros_like(np.asarray(time, dtype=float)), swing, 1.0)
    if len(rows) != 1:
        raise ValueError(f"expected one return, found {len(rows)}")
    row = rows[0]
    if row["stop_rise"] is None or row["stop_fall"] is None:
        raise ValueError("the return gave no whole STOP pulse")
    return row["stop_rise"] - row["half"], row["stop_fall"] - row["stop_rise"]


def first_firing(time, current, stop, swing):
    """Amplitude of each return and whether it gave a STOP edge."""
    rows = return_edges(time, current, stop, np.zeros_like(np.asarray(time, dtype=float)), swing, 1.0)
    return [(row["amplitude"], row["stop_rise"] is not None) for row in rows]


def saturated_swing(time, wave, rest, window):
    """Largest departure of wave from its mean over the rest interval, within the window interval."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    quiet = (time >= rest[0]) & (time <= rest[1])
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(quiet) < 2 or np.count_nonzero(inside) < 2:
        raise ValueError("the rest or the window holds too few samples")
    return float(np.max(np.abs(wave[inside] - wave[quiet].mean())))


def forced_close(time, signal, vdd):
    """From the fall of STOP_EN to the fall of MASK, which must come while the shaper is still active."""
    level = 0.5 * vdd
    falls = edges.falling_edges(time, signal["stop_en"], level, 0.6 * vdd)
    opened = edges.logic_edges(time, signal["mask"], vdd)
    if len(falls) != 1 or len(opened) != 1 or opened[0] > falls[0]:
        raise ValueError("the mask did not open once before STOP_EN fell")
    closes = edges.falling_edges(time, signal["mask"], level, 0.6 * vdd)
    closes = closes[closes > falls[0]]
    if len(closes) == 0:
        raise ValueError("the mask never closed after STOP_EN fell")
    vldo = float(np.interp(closes[0], time, signal["vldo"]))
    if np.interp(closes[0], time, signal["sh_out"]) > 0.5 * vldo:
        raise ValueError("the shaper was idle when the mask closed, so the clear was not measured")
    return float(closes[0] - falls[0])
