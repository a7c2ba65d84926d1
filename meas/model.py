"""Parameters of the receive chain model from simulations of the transistors."""

import math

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
FIT_GRID_S = 10e-12
# more than twice the worst misfit of the five corners
SWITCH_FIT_FAILED = 0.1
STOP_FIT_FAILED_NS = 0.2
STOP_GATE_SHARES = (0.05, 0.2, 0.4)
# as model/amprel.va
STOP_KNEE = 0.05
LEAK = 0.02
KICK_RISE_S = np.geomspace(0.05e-9, 1e-9, 14)
KICK_DECAY_S = np.geomspace(0.5e-9, 10e-9, 14)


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


def stop_edges(time, current, stop, swing):
    """For each return: its amplitude, start and half-height time, and the rise and fall of its first STOP.

    The STOP edges are None where STOP does not cross within the return's window, which ends at
    the next return or at the end of the run.
    """
    time = np.asarray(time, dtype=float)
    stop = np.asarray(stop, dtype=float)
    found = find_returns(time, np.asarray(current, dtype=float))
    starts = [start for start, _, _ in found] + [time[-1]]
    rows = []
    for index, (start, half, peak) in enumerate(found):
        window = (time >= start) & (time <= starts[index + 1])
        span = time[window]
        rises = edges.logic_edges(span, stop[window], swing)
        falls = edges.falling_edges(span, stop[window], 0.5 * swing, 0.6 * swing)
        falls = falls[falls > rises[0]] if len(rises) else falls[:0]
        rows.append({
            "amplitude": float(peak),
            "start": float(start),
            "half": float(half),
            "stop_rise": float(rises[0]) if len(rises) else None,
            "stop_fall": float(falls[0]) if len(falls) else None,
        })
    return rows


def windows(time, wave, starts, span):
    """Rows of wave resampled on FIT_GRID_S from each start, over span relative to it."""
    grid = span[0] + FIT_GRID_S * np.arange(round((span[1] - span[0]) / FIT_GRID_S))
    time = np.asarray(time, dtype=float)
    if starts[0] + span[0] < time[0] or starts[-1] + span[1] > time[-1]:
        raise ValueError("a fitting window runs past the ends of the run")
    return np.array([np.interp(start + grid, time, np.asarray(wave, dtype=float)) for start in starts])


def shaper_input(chain, rest, top, expansion):
    """The model's shaper input without its kick, from the output of its linear chain."""
    chain = np.asarray(chain, dtype=float)
    expanded = chain * (1 + expansion * chain)
    ratio = (expanded / (top - rest)) ** 2
    above = rest + expanded / (1 + ratio ** 3) ** (1 / 6)
    return np.where(chain > 0, above, rest + rest * np.tanh(np.minimum(chain, 0) / rest))


def shaper_output(shaper, v_switch, w_switch, t_shaper, knee):
    """The model's shaper output, 1 idle and 0 active, for rows of shaper input on FIT_GRID_S.

    The same equation as the model's, taken in midpoint steps from the idle level.
    """
    pull_down = 0.5 * (1 + np.tanh((np.atleast_2d(shaper) - v_switch) / w_switch))
    step = float(FIT_GRID_S / t_shaper)
    knee = float(knee)
    tanh = math.tanh
    output = []
    # plain floats, because numpy's scalars would make this loop several times slower
    for drive in pull_down.tolist():
        level = 1.0
        previous = drive[0]
        row = []
        for present in drive:
            middle = 0.5 * (previous + present)
            half = level + 0.5 * step * ((1 - previous) * tanh((1 - level) / knee) - previous * tanh(level / knee)
                                         + LEAK * (1 - previous - level))
            level += step * ((1 - middle) * tanh((1 - half) / knee) - middle * tanh(half / knee)
                             + LEAK * (1 - middle - half))
            row.append(level)
            previous = present
        output.append(row)
    return np.array(output)


def fit_switch(shaper, output, trip):
    """Switching point, width, time constant and knee of the shaper output from rows of its input and output.

    The output is normalized to 1 idle. The fit starts from the static trip point trip and must
    come within SWITCH_FIT_FAILED rms of the output.
    """
    shaper = np.atleast_2d(shaper)
    output = np.atleast_2d(output)

    def residual(values):
        return (shaper_output(shaper, values[0], *np.exp(values[1:])) - output).ravel()

    values = least_squares(residual, [trip, np.log(0.05), np.log(0.3e-9), np.log(0.2)], iterations=40)
    error = float(np.sqrt(np.mean(residual(values) ** 2)))
    if not np.isfinite(error) or error > SWITCH_FIT_FAILED:
        raise ValueError(f"the shaper output fit failed, {error:.3f} rms of its swing")
    fitted = dict(zip(("v_switch", "w_switch", "t_shaper", "knee"), [float(values[0]), *np.exp(values[1:])]))
    return fitted, error


def band_pass(wave, rise, decay):
    """First-order low-pass of rows of wave on FIT_GRID_S at rise, less its own low-pass at decay.

    rise and decay may be arrays of equal shape, which become leading axes of the result.
    """
    wave = np.atleast_2d(wave)
    rise = np.asarray(rise, dtype=float)[..., None]
    decay = np.asarray(decay, dtype=float)[..., None]
    first = np.exp(-FIT_GRID_S / rise)
    second = np.exp(-FIT_GRID_S / decay)
    fast = np.zeros(rise.shape[:-1] + wave.shape[:1])
    slow = np.zeros_like(fast)
    result = np.empty(rise.shape[:-1] + wave.shape)
    for index in range(wave.shape[1]):
        fast = first * fast + (1 - first) * wave[:, index]
        slow = second * slow + (1 - second) * fast
        result[..., index] = fast - slow
    return result


def fit_kick(fallen, excess):
    """Gain and time constants of the kick from rows of the shaper output's fall and the input's excess.

    fallen is how far the transistors' shaper output has fallen from its rest, in volts, and excess
    is their shaper input less the model's without a kick. The time constants are taken from a fixed
    logarithmic grid, the gain by least squares at each point of it, and never below zero.
    """
    rises, decays = np.meshgrid(KICK_RISE_S, KICK_DECAY_S, indexing="ij")
    rises, decays = rises[decays > 2 * rises], decays[decays > 2 * rises]
    filtered = band_pass(fallen, rises, decays).reshape(len(rises), -1)
    excess = np.atleast_2d(excess).ravel()
    power = np.sum(filtered * filtered, axis=1)
    if np.max(power) <= 0:
        raise ValueError("the shaper output never fell, so the kick cannot be fitted")
    # The kick is regenerative, so a gain that comes out negative is taken as none.
    gain = np.maximum(filtered @ excess / power, 0)
    error = np.sum((excess[None, :] - gain[:, None] * filtered) ** 2, axis=1)
    best = int(np.argmin(error))
    if gain[best] >= 1:
        raise ValueError(f"the kick fitted a gain of {gain[best]:.3g}")
    return {"kick": float(gain[best]), "t_kick": float(rises[best]), "t_kick_decay": float(decays[best])}


def stop_lag(output, t_rise, t_fall, t_gates):
    """The model's stop delay for rows of shaper output on FIT_GRID_S, from rest: its slewed node, then its lag."""
    charge = float(0.5 * FIT_GRID_S / t_rise)
    discharge = float(0.5 * FIT_GRID_S / t_fall)
    settle = float(np.exp(-np.log(2) * FIT_GRID_S / t_gates))
    tanh = math.tanh
    knee = STOP_KNEE
    lag = []
    # plain floats and the slope written out twice, because this loop is most of the fit's time
    for drive in np.atleast_2d(output).tolist():
        level = 0.0
        gates = 0.0
        previous = drive[0]
        row = []
        for present in drive:
            half = level + 0.5 * (((1 - previous) * tanh((1 - level) / knee) + LEAK * (1 - previous - level)) * charge
                                  - previous * tanh(level / knee) * discharge)
            middle = 0.5 * (previous + present)
            level += ((1 - middle) * tanh((1 - half) / knee) + LEAK * (1 - middle - half)) * charge \
                - middle * tanh(half / knee) * discharge
            restored = 0.5 * (1 + tanh((level - 0.5) / 0.02))
            gates = restored + (gates - restored) * settle
            row.append(gates)
            previous = present
        lag.append(row)
    return np.array(lag)


def crossings(lag):
    """First rise of each row through 0.5 and the fall after it, in seconds from the row's first sample, or NaN."""
    found = []
    for row in np.atleast_2d(lag):
        above = row >= 0.5
        ups = np.nonzero(above[1:] & ~above[:-1])[0]
        if len(ups) == 0:
            found.append((np.nan, np.nan))
            continue
        up = ups[0]
        downs = np.nonzero(~above[up + 2:] & above[up + 1:-1])[0]
        rise = up + (0.5 - row[up]) / (row[up + 1] - row[up])
        if len(downs) == 0:
            found.append((rise, np.nan))
            continue
        down = up + 1 + downs[0]
        found.append((rise, down + (row[down] - 0.5) / (row[down] - row[down + 1])))
    return np.array(found) * FIT_GRID_S


def fit_stop(output, rises, falls, floor):
    """Slew and gate times of the stop delay from rows of shaper output and their STOP edges.

    rises and falls are the times of STOP's edges from the start of each row, and STOP is held
    high for at least floor from its rise. The fit starts from the mean delays of STOP behind the
    output's half swing, shared between the slewed node and the gates in STOP_GATE_SHARES.
    """
    output = np.atleast_2d(output)
    measured = np.concatenate([rises, falls])
    if not np.all(np.isfinite(measured)):
        raise ValueError("a return of the stop delay fit gave no whole STOP pulse")
    halves = crossings(1 - output)
    if not np.all(np.isfinite(halves)):
        raise ValueError("the shaper output of a return of the stop delay fit did not switch and return")
    rise, fall = np.mean(rises - halves[:, 0]), np.mean(falls - halves[:, 1])
    if min(rise, fall) <= 0:
        raise ValueError("STOP moved before the shaper output")

    # A row whose delay node never reaches half way is placed at its peak, with a penalty of
    # 10 ns for each unit it falls short, so the misfit stays continuous where the row first fires.
    def residual(values):
        lag = stop_lag(output, *np.exp(values))
        predicted = crossings(lag)
        short = np.isnan(predicted[:, 0])
        peaks = np.argmax(lag, axis=1) * FIT_GRID_S
        rising = np.where(short, peaks, predicted[:, 0])
        held = rising + floor
        falling = np.where(short | np.isnan(predicted[:, 1]), held, np.maximum(predicted[:, 1], held))
        shortfall = np.maximum(0.5 - lag.max(axis=1), 0) * 10e-9
        return np.concatenate([rising + shortfall, falling + shortfall]) / 1e-9 - measured / 1e-9

    # The gates take little of the delay or much of it, so the fit starts from both and between.
    best = None
    for share in STOP_GATE_SHARES:
        values = least_squares(residual, np.log([(1 - share) * rise, (1 - share) * fall, share * rise]), iterations=30)
        error = float(np.sqrt(np.mean(residual(values) ** 2)))
        if best is None or error < best[0]:
            best = (error, values)
    error, values = best
    if error > STOP_FIT_FAILED_NS:
        raise ValueError(f"the stop delay fit missed STOP by {error:.3f} ns rms")
    return dict(zip(("t_rise", "t_fall", "t_gates"), np.exp(values).tolist())), error * 1e-9


def stop_delay(time, current, stop, swing):
    """STOP delay and width of a run with one return, from the return's half height."""
    rows = stop_edges(time, current, stop, swing)
    if len(rows) != 1:
        raise ValueError(f"expected one return, found {len(rows)}")
    row = rows[0]
    if row["stop_rise"] is None or row["stop_fall"] is None:
        raise ValueError("the return gave no whole STOP pulse")
    return row["stop_rise"] - row["half"], row["stop_fall"] - row["stop_rise"]


def bracket(amplitudes, fired):
    """The greatest of ascending amplitudes that gave no STOP and the least that gave one.

    Every amplitude above the least that gave STOP must give STOP too, and the lowest must give none.
    """
    if len(amplitudes) != len(fired) or len(amplitudes) < 2:
        raise ValueError("a threshold ladder needs two returns or more, each with its outcome")
    if any(later <= earlier for earlier, later in zip(amplitudes, amplitudes[1:])):
        raise ValueError("the amplitudes of a threshold ladder must ascend")
    if fired[0]:
        raise ValueError(f"the least return, {amplitudes[0]:.3g} uA, gave STOP, so the threshold lies below the search")
    if not fired[-1]:
        raise ValueError(f"the greatest return, {amplitudes[-1]:.3g} uA, gave no STOP, "
                         "so the threshold lies above the search")
    first = fired.index(True)
    if not all(fired[first:]):
        raise ValueError(f"STOP is not monotonic in amplitude above {amplitudes[first]:.3g} uA")
    return amplitudes[first - 1], amplitudes[first]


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


def flag_hold(time, current, stop, flag, swing):
    """From the fall of STOP to the fall of OVL on the largest return of a run.

    OVL must be low before the first return and through every other return, and must rise once
    in the window of the largest return and fall there after STOP has fallen.
    """
    time = np.asarray(time, dtype=float)
    flag = np.asarray(flag, dtype=float)
    rows = stop_edges(time, current, stop, swing)
    largest = max(range(len(rows)), key=lambda index: rows[index]["amplitude"])
    bounds = [row["start"] for row in rows[1:]] + [time[-1]]
    if np.any(flag[time < rows[0]["start"]] > 0.5 * swing):
        raise ValueError("OVL was high before the first return")
    for index, (row, end) in enumerate(zip(rows, bounds)):
        window = (time >= row["start"]) & (time <= end)
        rises = edges.logic_edges(time[window], flag[window], swing)
        if index != largest:
            if np.any(flag[window] > 0.5 * swing):
                raise ValueError(f"the {row['amplitude'] * 1e6:.3g} uA return set OVL")
            continue
        if len(rises) != 1:
            raise ValueError(f"OVL rose {len(rises)} times on the {row['amplitude'] * 1e6:.3g} uA return")
        if row["stop_fall"] is None:
            raise ValueError(f"the {row['amplitude'] * 1e6:.3g} uA return gave no whole STOP pulse")
        falls = edges.falling_edges(time[window], flag[window], 0.5 * swing, 0.6 * swing)
        falls = falls[falls > rises[0]]
        if len(falls) == 0:
            raise ValueError(f"OVL did not fall after the {row['amplitude'] * 1e6:.3g} uA return")
        if falls[0] < row["stop_fall"]:
            raise ValueError("OVL fell before STOP")
        return float(falls[0] - row["stop_fall"])
