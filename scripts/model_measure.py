#!/usr/bin/env python3
"""Kudzu-drive model card measurements"""

import math

import numpy as np

from measure import MeasureError, column, complex_column, loop_figures, loop_gain, read_table, settle_time  # noqa: F401


# Interpolation on a logarithmic axis

def value_at(freq, values, target):
    """Complex value at a frequency, interpolated on a logarithmic frequency axis."""
    freq = np.asarray(freq, dtype=float)
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    if not freq[0] <= target <= freq[-1]:
        raise MeasureError(f"{target:.4g} Hz lies outside the analysis")
    position = np.interp(math.log10(target), np.log10(freq), np.arange(len(freq)))
    index = min(int(position), len(freq) - 2)
    share = position - index
    return values[index] + share * (values[index + 1] - values[index])


# Slew rate

def slew_rate(time, signal, start, end, rising, window=1e-9):
    """Largest slope of signal in the step's direction, averaged over window, in V/s.

    The slope is taken over a sliding window so that a single solver step does not set it.
    """
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points in the window")
    grid = np.arange(start, end - window, window / 10)
    if len(grid) < 2:
        raise MeasureError("window longer than the step")
    level = np.interp(grid, time, signal)
    later = np.interp(grid + window, time, signal)
    slope = (later - level) / window
    if not rising:
        slope = -slope
    peak = float(slope.max())
    if peak <= 0:
        raise MeasureError("signal never moves in the step's direction")
    return peak


# Settling of one step

def step_settling(time, signal, start, end, before, after, fraction=1e-3):
    """Settling time of one step to fraction of its final value, with the step's size checked."""
    settle, final = settle_time(time, signal, start, end, fraction, change=after - before)
    return settle


# Agreement of the settling times on each direction

DIRECTIONS = ("up", "down")


def direction_errors(transistors, model):
    """Error of the model's settling time on each direction, in % of the transistors' own.

    transistors and model map "up" and "down" to settling times in seconds. Returns the errors
    keyed by direction and the direction whose error is the worse.
    """
    errors = {}
    for direction in DIRECTIONS:
        times = []
        for name, part in (("transistors", transistors), ("model", model)):
            value = part.get(direction) if isinstance(part, dict) else None
            if value is None or not math.isfinite(value) or value <= 0:
                raise MeasureError(f"no settling time of the {name} on the {direction} step ({value})")
            times.append(value)
        errors[direction] = 100 * abs(times[1] - times[0]) / times[0]
    worst = max(DIRECTIONS, key=lambda direction: errors[direction])
    return errors, worst


# Loop figures over output levels

def worst_loop(figures):
    """Least A0, UGB and phase margin over levels, each with the level that set it.

    figures maps a level to its (a0_db, ugb, pm_deg).
    """
    if not figures:
        raise MeasureError("no loop figures")
    worst = []
    for index in range(3):
        level = min(figures, key=lambda key: figures[key][index])
        worst.append((figures[level][index], level))
    return worst


# Stage 1 from its block runs

def level_crossing(x, y, target=0.0):
    """x where y first crosses target, interpolated linearly."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - target
    sign = np.nonzero(np.diff(np.sign(y)) != 0)[0]
    if len(sign) == 0:
        raise MeasureError(f"no crossing of {target:.4g}")
    index = sign[0]
    if y[index] == 0:
        return float(x[index])
    return float(x[index] - y[index] * (x[index + 1] - x[index]) / (y[index + 1] - y[index]))


def current_limits(vd, current, reach=0.1):
    """Largest current each way of a steered pair, from a DC sweep of its differential input.

    current is the current drawn out of the output by the stage, positive for a positive vd.
    The limits are the currents at the ends of the sweep, which must reach at least reach volts
    either side, and both must be flat there (the last 10 mV move them by under 2 %).
    Returns (up, down): the current pushed into the output at the negative end and the current
    drawn out of it at the positive end.
    """
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(vd) < 5 or np.any(np.diff(vd) <= 0):
        raise MeasureError("the differential sweep must rise")
    if vd[0] > -reach or vd[-1] < reach:
        raise MeasureError(f"the sweep from {vd[0]:.3g} to {vd[-1]:.3g} V does not steer the pair")
    up = -float(current[0])
    down = float(current[-1])
    if up <= 0 or down <= 0:
        raise MeasureError(f"the stage does not steer both ways ({up:.3g} and {down:.3g} A)")
    for end, value in ((vd[0] + 0.01, up), (vd[-1] - 0.01, down)):
        inner = abs(float(np.interp(end, vd, current)))
        if abs(inner - value) > 0.02 * value:
            raise MeasureError(f"the current still moves at the end of the sweep ({inner:.3g} against {value:.3g} A)")
    return up, down


def pole_pair(freq, transconductance, frequency):
    """DC value, natural frequency and quality factor of a transconductance with a pole pair.

    The pair 1 / (1 - (f / fn)^2 + j f / (fn q)) is placed so that it has the measured magnitude
    and phase, against the lowest frequency, at frequency. The sign of the stage does not matter.
    """
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(transconductance, dtype=complex)
    inverse = 1 / (value_at(freq, values, frequency) / values[0])
    if not 0 < inverse.real < 1 or inverse.imag <= 0:
        raise MeasureError(f"transconductance at {frequency:.4g} Hz ({1 / inverse:.3g} of its DC value) "
                           "is no lagging pole pair")
    natural = frequency / math.sqrt(1 - inverse.real)
    quality = (frequency / natural) / inverse.imag
    return float(abs(values[0])), natural, quality


def pair_phase_point(lag, quality, iterations=80):
    """f / fn at which the pair 1 / (1 - x^2 + j x / q) lags by lag radians, by bisection."""
    if not 0 < lag < math.pi:
        raise MeasureError(f"a lag of {math.degrees(lag):.3g} deg is out of a pole pair's reach")
    low, high = 0.0, 1.0
    while math.atan2(high / quality, 1 - high * high) < lag:
        high *= 2
        if high > 1e6:
            raise MeasureError(f"no pole pair of quality {quality:.3g} lags by {math.degrees(lag):.3g} deg")
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        if math.atan2(middle / quality, 1 - middle * middle) < lag:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def band_fit(freq, transconductance, frequency, quality, band=(0.5, 3.0)):
    """A pole pair of the given quality factor through the measured magnitude and phase at frequency.

    The natural frequency is set by the phase at frequency and a scale on the DC value by the
    magnitude there. Returns the relative rms error over the band, the scale and the natural frequency.
    """
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(transconductance, dtype=complex)
    target = value_at(freq, values, frequency) / values[0]
    inside = (freq >= band[0] * frequency) & (freq <= band[1] * frequency)
    if np.count_nonzero(inside) < 5:
        raise MeasureError(f"too few points between {band[0]:g} and {band[1]:g} times {frequency:.4g} Hz")
    natural = frequency / pair_phase_point(-math.atan2(target.imag, target.real), quality)
    x = freq[inside] / natural
    pair = 1 / (1 - x * x + 1j * x / quality)
    at = frequency / natural
    scale = abs(target) * abs(1 - at * at + 1j * at / quality)
    error = float(np.sqrt(np.mean(np.abs(scale * pair / (values[inside] / values[0]) - 1) ** 2)))
    return error, scale, natural


def pole_pair_band(freq, transconductance, frequency, band=(0.5, 3.0), qualities=(0.3, 3.0), count=200):
    """Scale, natural frequency and quality factor of a pole pair fitted over a band around frequency.

    Every candidate holds the measured magnitude and phase at frequency exactly (band_fit), and the
    quality factor with the least relative error over the band is kept. Returns the scale, natural
    frequency, quality factor and the band's rms error of that fit.
    """
    best = None
    for quality in np.geomspace(*qualities, count):
        error, scale, natural = band_fit(freq, transconductance, frequency, float(quality), band)
        if best is None or error < best[0]:
            best = (error, scale, natural, float(quality))
    error, scale, natural, quality = best
    if quality in (float(qualities[0]), float(qualities[-1])) or math.isclose(quality, qualities[0]) \
            or math.isclose(quality, qualities[-1]):
        raise MeasureError(f"the band fit ends at the edge of its quality range ({quality:.3g})")
    return scale, natural, quality, error


def replay_error(time, transistors, model_time, model, scale):
    """rms difference of a model's waveform from the transistors' on the transistors' time points, over scale."""
    time = np.asarray(time, dtype=float)
    model_time = np.asarray(model_time, dtype=float)
    if len(time) < 10 or len(model_time) < 10:
        raise MeasureError("too few points to compare")
    if model_time[0] > time[0] + 1e-15 or model_time[-1] < time[-1] - 1e-15:
        raise MeasureError("the model's run does not cover the transistors'")
    if scale <= 0 or not math.isfinite(scale):
        raise MeasureError(f"scale {scale:.3g} is not positive")
    weights = np.gradient(time)
    difference = np.interp(time, model_time, np.asarray(model, dtype=float)) - np.asarray(transistors, dtype=float)
    if not np.all(np.isfinite(difference)):
        raise MeasureError("a waveform holds a value that is not a number")
    return float(np.sqrt(np.sum(weights * difference ** 2) / np.sum(weights)) / scale)


def output_admittance(freq, admittance, frequency):
    """Resistance and capacitance of an output from its admittance: R at the lowest frequency, C at frequency."""
    low = np.asarray(admittance, dtype=complex)[0]
    if low.real <= 0:
        raise MeasureError(f"output conductance {low.real:.3g} S is not positive")
    capacitance = value_at(freq, np.asarray(admittance, dtype=complex), frequency).imag / (2 * math.pi * frequency)
    if capacitance <= 0:
        raise MeasureError(f"output admittance at {frequency:.4g} Hz is not capacitive")
    return 1 / float(low.real), float(capacitance)


def input_lead(freq, admittance, frequency):
    """Capacitance and lead time of an input admittance j w C (1 + j w tin) at a frequency."""
    value = value_at(freq, np.asarray(admittance, dtype=complex), frequency)
    omega = 2 * math.pi * frequency
    if value.imag <= 0:
        raise MeasureError(f"input admittance at {frequency:.4g} Hz is not capacitive")
    lead = -value.real / (omega * value.imag)
    if lead < 0:
        raise MeasureError(f"input current lags its voltage at {frequency:.4g} Hz ({lead:.3g} s)")
    return float(value.imag / omega), float(lead)


def band_points(freq, admittance, low, high):
    """Angular frequencies and admittances of the analysis points from low to high."""
    freq = np.asarray(freq, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if len(freq) != len(admittance):
        raise MeasureError("frequencies and admittances differ in length")
    if not 0 < low < high:
        raise MeasureError(f"band {low:.4g} to {high:.4g} Hz is empty")
    if not (freq[0] <= low and high <= freq[-1]):
        raise MeasureError(f"band {low:.4g} to {high:.4g} Hz lies outside the analysis")
    inside = (freq >= low) & (freq <= high)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three points from {low:.4g} to {high:.4g} Hz")
    values = admittance[inside]
    if not np.all(np.isfinite(values)) or np.any(values.imag <= 0):
        raise MeasureError(f"admittance from {low:.4g} to {high:.4g} Hz is not capacitive")
    return 2 * math.pi * freq[inside], values


def input_lead_band(freq, admittance, low, high):
    """Capacitance and lead time of an input admittance j w C (1 + j w tin), fitted from low to high.

    C is fitted to the imaginary part and C tin to the real part, each by least squares of the error
    relative to the admittance's magnitude.
    """
    omega, values = band_points(freq, admittance, low, high)
    weight = 1 / np.abs(values) ** 2
    capacitance = np.sum(weight * omega * values.imag) / np.sum(weight * omega ** 2)
    product = -np.sum(weight * omega ** 2 * values.real) / np.sum(weight * omega ** 4)
    lead = product / capacitance
    if lead < 0:
        raise MeasureError(f"input current lags its voltage from {low:.4g} to {high:.4g} Hz ({lead:.3g} s)")
    return float(capacitance), float(lead)


def node_capacitance_band(freq, admittance, low, high):
    """Capacitance of an admittance, fitted to its imaginary part from low to high."""
    omega, values = band_points(freq, admittance, low, high)
    weight = 1 / np.abs(values) ** 2
    return float(np.sum(weight * omega * values.imag) / np.sum(weight * omega ** 2))


def level_ratios(freq, base, other, frequency, span=(0.5, 2.0)):
    """gm1, cin and cdiff of stage 1 at another input level over those at the card's level, at one frequency.

    base and other map i(vo1), i(vinp) and i(vinn) of the AC run with INP driven to complex arrays.
    """
    def figures(run):
        gm = abs(value_at(freq, np.asarray(run["i(vo1)"], dtype=complex), frequency))
        inputs, _ = input_lead(freq, -np.asarray(run["i(vinp)"], dtype=complex), frequency)
        between = node_capacitance(freq, run["i(vinn)"], frequency)
        if inputs <= between:
            raise MeasureError(f"input capacitance {inputs:.3g} F is no more than the one between the inputs")
        return {"gm1": gm, "cin": inputs - between, "cdiff": between}

    first, second = figures(base), figures(other)
    ratios = {}
    for key in first:
        ratio = second[key] / first[key] if first[key] > 0 else math.nan
        if not span[0] <= ratio <= span[1]:
            raise MeasureError(f"{key} moves by a ratio of {ratio:.3g} between the input levels")
        ratios[key] = float(ratio)
    return ratios


def current_slew(time, current, start, end, rising, window=0.5e-9):
    """Largest rate of change of a current in one direction, in A/s."""
    return slew_rate(time, current, start, end, rising, window)


def return_slew(time, current, start, end, high=0.8, low=0.2):
    """Rate at which a current falls back towards zero after start, between high and low of its value there, in A/s.

    The value at start sets the side, so the figure is positive on either side.
    """
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points after the ramp")
    begin = float(np.interp(start, time, current))
    if not math.isfinite(begin) or begin == 0:
        raise MeasureError("no current left at the end of the ramp")
    t = time[inside]
    magnitude = current[inside] / begin
    crossings = []
    for fraction in (high, low):
        below = np.nonzero(magnitude <= fraction)[0]
        if len(below) == 0 or below[0] == 0:
            raise MeasureError(f"the current never falls to {fraction:g} of its value at the end of the ramp")
        k = below[0]
        crossings.append(level_crossing(t[k - 1:k + 1], magnitude[k - 1:k + 1], fraction))
    if crossings[1] <= crossings[0]:
        raise MeasureError("the current does not fall back in order")
    return abs(begin) * (high - low) / (crossings[1] - crossings[0])


# Stage 2 from its block runs

BOLTZMANN_OVER_CHARGE = 8.617333e-5
LOCUS_WEIGHT = 1.0


def thermal_voltage(celsius):
    return BOLTZMANN_OVER_CHARGE * (celsius + 273.15)


def softplus(x):
    return np.where(x > 40, x, np.log1p(np.exp(np.minimum(x, 40))))


def output_device(params, vg, vd, ut):
    """Drain current of the model's output device, as in kd_driver.va."""
    is2, vt2, n2, lambda2, sigma2 = params
    vd = np.asarray(vd)
    vp = (np.asarray(vg) - vt2 + sigma2 * vd) / n2
    forward = softplus(vp / (2 * ut)) ** 2
    reverse = softplus((vp - vd) / (2 * ut)) ** 2
    return is2 * (forward - reverse) * (1 + lambda2 * 2 * ut * softplus(vd / (2 * ut)))


def fit_load(vout, current, low, high):
    """Current and conductance of a current-source load, i = ip - gp * vout, from low to high."""
    vout = np.asarray(vout, dtype=float)
    band = (vout >= low) & (vout <= high)
    if np.count_nonzero(band) < 3:
        raise MeasureError("too few points on the load line")
    slope, intercept = np.polyfit(vout[band], np.asarray(current, dtype=float)[band], 1)
    if intercept <= 0:
        raise MeasureError(f"load current {intercept:.3g} A is not positive")
    return float(intercept), float(max(-slope, 0.0))


def device_locus(vg, vd, current, load, levels, step=5e-3):
    """Gate voltage, gm and gds of the device where it carries the load's current, at each drain level.

    vg and vd are a full grid, current the device's current there, and load(vd) the load's
    current. gds is taken across the neighbouring drain rows, gm along the row.
    """
    vg = np.asarray(vg, dtype=float)
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    drains = np.unique(np.round(vd, 9))
    points = []
    for level in levels:
        index = int(np.argmin(np.abs(drains - level)))
        if abs(drains[index] - level) > 1e-6 or index == 0 or index == len(drains) - 1:
            raise MeasureError(f"the grid has no inner row at {level:g} V")
        rows = [np.abs(vd - drains[index + shift]) < 1e-9 for shift in (-1, 0, 1)]
        gate = level_crossing(vg[rows[1]], current[rows[1]] - load(level))
        gm = (np.interp(gate + step, vg[rows[1]], current[rows[1]])
              - np.interp(gate - step, vg[rows[1]], current[rows[1]])) / (2 * step)
        gds = (np.interp(gate, vg[rows[2]], current[rows[2]])
               - np.interp(gate, vg[rows[0]], current[rows[0]])) / (drains[index + 1] - drains[index - 1])
        if gm <= 0 or gds <= 0:
            raise MeasureError(f"the device at {level:g} V has gm {gm:.3g} S and gds {gds:.3g} S")
        points.append((gate, float(level), load(level), gm, gds))
    return points


def fit_output_device(vg, vd, current, scale, ut, locus, runs=80):
    """is2, vt2, n2, lambda2 and sigma2 of the output device from a DC grid, by Levenberg-Marquardt.

    Points above three times scale (the load current) are left out. The error of each point is
    taken against its current plus a tenth of scale. The locus points (gate, drain, current, gm,
    gds) from device_locus add their relative errors of current, gm and gds, LOCUS_WEIGHT times
    over, because there stage 2 sits in the loop. Returns the parameters and the rms error of
    the grid.
    """
    vg = np.asarray(vg, dtype=float)
    vd = np.asarray(vd, dtype=float)
    current = np.asarray(current, dtype=float)
    keep = current < 3 * scale
    if np.count_nonzero(keep) < 20:
        raise MeasureError("too few points on the output device's grid")
    vg, vd, current = vg[keep], vd[keep], current[keep]
    relative = 1 / (np.abs(current) + 0.1 * scale)
    gates, drains, currents, gms, gdss = (np.array(values) for values in zip(*locus))
    step = 1e-4

    def unpack(x):
        return (math.exp(x[0]), x[1], math.exp(x[2]), x[3] ** 2, x[4] ** 2)

    def residual(x):
        params = unpack(x)
        grid = (output_device(params, vg, vd, ut) - current) * relative
        at = output_device(params, gates, drains, ut)
        gm = (output_device(params, gates + step, drains, ut) - output_device(params, gates - step, drains, ut)) / (2 * step)
        gds = (output_device(params, gates, drains + step, ut) - output_device(params, gates, drains - step, ut)) / (2 * step)
        weight = LOCUS_WEIGHT * math.sqrt(len(grid) / len(gates))
        return np.concatenate([grid, weight * (at / currents - 1), weight * (gm / gms - 1), weight * (gds / gdss - 1)])

    # Start from the gate voltage where the current at the largest drain voltage is a tenth of the load's.
    top = vd >= vd.max() - 1e-9
    order = np.argsort(vg[top])
    if not np.any(current[top] > 0.1 * scale):
        raise MeasureError("the output device never carries a tenth of the load current")
    vt_guess = float(np.interp(0.1 * scale, current[top][order], vg[top][order]))
    x = np.array([math.log(scale), vt_guess, math.log(1.3), 0.5, 0.2])
    damping = 1e-3
    cost = float(residual(x) @ residual(x))
    for _ in range(runs):
        base = residual(x)
        jacobian = np.empty((len(base), len(x)))
        for index in range(len(x)):
            shifted = x.copy()
            shifted[index] += 1e-6
            jacobian[:, index] = (residual(shifted) - base) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ base
        step_x = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
        trial = x + step_x
        trial_cost = float(residual(trial) @ residual(trial))
        if trial_cost < cost:
            converged = cost - trial_cost < 1e-10 * cost
            x, cost, damping = trial, trial_cost, damping / 3
            if converged:
                break
        else:
            damping *= 5
    params = unpack(x)
    error = (output_device(params, vg, vd, ut) - current) * relative
    rms = math.sqrt(float(error @ error) / len(current))
    if not math.isfinite(rms) or rms > 0.05:
        raise MeasureError(f"output device fit leaves {100 * rms:.1f} % rms error")
    return params, rms


def miller_branch(freq, y_feedback, low, high):
    """Cc, Rz and the device's own Cgd from the feedback admittance of the output stage.

    y_feedback is the current into O1 per volt on OUT, negated: j w Cgd + j w Cc / (1 + j w Rz Cc).
    Multiplied out, y = j w (Cgd + Cc) - j w a y - w^2 c with a = Rz Cc and c = Cgd Rz Cc,
    which is linear in a, Cgd + Cc and c.
    """
    freq = np.asarray(freq, dtype=float)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 4:
        raise MeasureError("too few points to fit the Miller branch")
    omega = 2 * math.pi * freq[band]
    y = np.asarray(y_feedback, dtype=complex)[band]
    matrix = np.stack([-1j * omega * y, 1j * omega, -omega ** 2 + 0j], axis=1)
    rows = np.concatenate([matrix.real, matrix.imag])
    values = np.concatenate([y.real, y.imag])
    scale = np.abs(rows).max(axis=0)
    solution, *_ = np.linalg.lstsq(rows / scale, values, rcond=None)
    a, total, c = solution / scale
    if a <= 0 or total <= 0 or c <= 0:
        raise MeasureError(f"feedback admittance is no series RC beside a capacitor ({a:.3g}, {total:.3g}, {c:.3g})")
    cgd = c / a
    cc = total - cgd
    if cc <= 0:
        raise MeasureError(f"Miller capacitor {cc:.3g} F is not positive")
    return float(cc), float(a / cc), float(cgd)


def node_capacitance(freq, admittance, frequency):
    """Capacitance of an admittance at a frequency."""
    value = value_at(freq, np.asarray(admittance, dtype=complex), frequency).imag / (2 * math.pi * frequency)
    if value <= 0:
        raise MeasureError(f"node capacitance {value:.3g} F at {frequency:.4g} Hz is not positive")
    return float(value)


# Loop of the model against the transistors'

def loop_misses(transistors, model, pm_tolerance=3.0, ugb_tolerance=0.05):
    """Levels where the model's loop is apart from the transistors', with the reason.

    Both map a level to (a0_db, ugb, pm_deg). A level missing from the model is a miss.
    """
    if not transistors:
        raise MeasureError("no loop figures of the transistors")
    misses = []
    for level, (_, ugb, pm) in sorted(transistors.items()):
        if level not in model:
            misses.append((level, "no loop of the model"))
            continue
        _, model_ugb, model_pm = model[level]
        reasons = []
        if not abs(model_ugb / ugb - 1) <= ugb_tolerance:
            reasons.append(f"crossover {model_ugb / 1e6:.2f} against {ugb / 1e6:.2f} MHz")
        if not abs(model_pm - pm) <= pm_tolerance:
            reasons.append(f"margin {model_pm:.2f} against {pm:.2f} deg")
        if reasons:
            misses.append((level, ", ".join(reasons)))
    return misses


def loop_deviation(transistors, model, pm_tolerance=3.0, ugb_tolerance=0.05):
    """Signed deviations of the model's loop at the level furthest apart, as (level, ugb in %, pm in deg).

    The level furthest apart is the one whose larger deviation, in units of its tolerance, is largest.
    """
    if not transistors:
        raise MeasureError("no loop figures of the transistors")
    worst = None
    for level, (_, ugb, pm) in sorted(transistors.items()):
        if level not in model:
            raise MeasureError(f"no loop of the model at {level:g} V")
        _, model_ugb, model_pm = model[level]
        ugb_dev = 100 * (model_ugb / ugb - 1)
        pm_dev = model_pm - pm
        if not (np.isfinite(ugb_dev) and np.isfinite(pm_dev)):
            raise MeasureError(f"loop figures at {level:g} V are not numbers")
        size = max(abs(ugb_dev) / (100 * ugb_tolerance), abs(pm_dev) / pm_tolerance)
        if worst is None or size > worst[0]:
            worst = (size, level, ugb_dev, pm_dev)
    return worst[1:]


# Agreement on several steps

def worst_step_error(transistors, model):
    """Worst error of the model's settling time over named steps, in % of the transistors'.

    Returns the error and the name of the step that set it.
    """
    if not transistors or set(transistors) != set(model):
        raise MeasureError("the model and the transistors do not take the same steps")
    errors = {}
    for name in transistors:
        before, after = transistors[name], model[name]
        for value in (before, after):
            if value is None or not math.isfinite(value) or value <= 0:
                raise MeasureError(f"no settling time on step {name} ({value})")
        errors[name] = 100 * abs(after - before) / before
    name = max(errors, key=lambda key: errors[key])
    return errors[name], name

# Settling error of every step on a grid

def code_errors(time, columns, start, delay, steps, tail=5e-9):
    """Error at start + delay of each step, in % of its final value.

    columns holds one sample waveform per step, steps the (from, to) source levels. The final value
    is the mean over the last tail seconds of the run.
    """
    if len(columns) != len(steps):
        raise MeasureError(f"{len(columns)} waveforms for {len(steps)} steps")
    if time[-1] - tail <= start + delay:
        raise MeasureError("run ends before the final value can be taken")
    last = time >= time[-1] - tail
    errors = []
    for signal, (before, after) in zip(columns, steps):
        final = float(np.mean(signal[last]))
        initial = float(signal[0])
        if abs((final - initial) - (after - before)) > 0.25 * abs(after - before):
            raise MeasureError(f"step {before:.4f} to {after:.4f} V moved {final - initial:.4g} V")
        value = float(np.interp(start + delay, time, signal))
        errors.append(100 * abs(value - final) / abs(final))
    return errors


def worst_code(steps, errors, limit):
    """Worst error with its step, and the count of steps above limit."""
    if not errors or len(steps) != len(errors):
        raise MeasureError("no code errors")
    index = int(np.argmax(errors))
    above = sum(1 for error in errors if error > limit)
    return errors[index], steps[index], above


# Waveforms on a common time grid

def resample(time, signal, start, stop, step):
    """Signal on a uniform grid from start to stop, time returned from start."""
    if time[0] > start or time[-1] < stop:
        raise MeasureError("waveform does not cover the grid")
    grid = np.arange(start, stop + step / 2, step)
    return grid - start, np.interp(grid, time, signal)


# Model card

CARD_KEYS = ["gm1", "i1_up", "i1_dn", "fp1", "q1", "sr1_up", "sr1_dn", "sr1_return_up", "sr1_return_dn", "r1", "c1", "vo1",
             "is2", "vt2", "n2", "lambda2", "sigma2", "ut2", "ip2", "gp2", "cc", "rz", "cgd2", "cout", "cb2", "rb2",
             "vos", "cin", "cdiff", "tin", "vcm_low", "vcm_high", "gm1_low", "gm1_high", "cin_low", "cin_high",
             "cdiff_low", "cdiff_high"]


def format_card(card, name="kdm", module="kd_driver"):
    """The .model line of the card, one parameter a continuation line."""
    missing = [key for key in CARD_KEYS if key not in card]
    if missing:
        raise MeasureError(f"card lacks {', '.join(missing)}")
    lines = [f".model {name} {module}"]
    for key in CARD_KEYS:
        value = card[key]
        if not math.isfinite(value):
            raise MeasureError(f"card value {key} is not a number")
        lines.append(f"+ {key}={value:.6g}")
    return "\n".join(lines) + "\n"


def parse_card(text):
    """The parameters of a card written by format_card."""
    card = {}
    inside = False
    for line in text.splitlines():
        if line.startswith(".model"):
            inside = line.split()[2:3] == ["kd_driver"]
            continue
        if inside and line.startswith("+"):
            name, _, value = line[1:].strip().partition("=")
            try:
                card[name] = float(value)
            except ValueError:
                raise MeasureError(f"unparsed card line: {line}") from None
    missing = [key for key in CARD_KEYS if key not in card]
    if missing:
        raise MeasureError(f"card lacks {', '.join(missing)}")
    return card
