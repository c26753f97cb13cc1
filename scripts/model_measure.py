#!/usr/bin/env python3
"""Kudzu-drive model card measurements"""

import math

import numpy as np

from measure import MeasureError, column, complex_column, loop_figures, loop_gain, read_table, settle_time  # noqa: F401


# Output impedance from the two injection runs

def output_impedance(voltage_run, current_run):
    """Open-loop output impedance of the amplifier, from both runs of a double injection.

    Each run is a tuple (v_forward, v_return, i_into_amplifier) of complex arrays: the amplifier's
    output node, its inverting input, and the current flowing into its output from that node. The
    amplifier obeys v_forward = z_out * i - gain * v_return in both runs, and the two runs give two
    equations for z_out and gain at each frequency.
    """
    v1, y1, i1 = (np.asarray(part, dtype=complex) for part in voltage_run)
    v2, y2, i2 = (np.asarray(part, dtype=complex) for part in current_run)
    determinant = -i1 * y2 + i2 * y1
    if np.any(np.abs(determinant) < 1e-30):
        raise MeasureError("the two injection runs do not separate output impedance from gain")
    return (-v1 * y2 + v2 * y1) / determinant


def amplifier_gain(voltage_run, current_run):
    """Output impedance and differential gain of the amplifier from both injection runs.

    Each run is (v_forward, v_difference, i_into_amplifier), where v_difference is the inverting
    input less the non-inverting one. The amplifier obeys v_forward = z_out * i - gain * v_difference.
    """
    z_out = output_impedance(voltage_run, current_run)
    v1, d1, i1 = (np.asarray(part, dtype=complex) for part in voltage_run)
    return z_out, (z_out * i1 - v1) / d1


def lead_lag(freq, gain, low, high):
    """Fit gain = gbw / (j f) * (1 + j f / fz) / (1 + j f / fp) from low to high.

    Returns gbw, fz and fp in Hz. The fit is linear in gbw, gbw / fz and 1 / fp.
    """
    freq = np.asarray(freq, dtype=float)
    band = (freq >= low) & (freq <= high)
    if np.count_nonzero(band) < 4:
        raise MeasureError("too few points to fit the zero and the pole")
    f = freq[band]
    g = np.asarray(gain)[band]
    jf = 1j * f
    target = g * jf
    matrix = np.stack([np.ones_like(jf), jf, -g * jf * jf], axis=1)
    rows = np.concatenate([matrix.real, matrix.imag])
    values = np.concatenate([target.real, target.imag])
    scale = np.abs(rows).max(axis=0)
    solution, *_ = np.linalg.lstsq(rows / scale, values, rcond=None)
    gbw, gbw_over_fz, inverse_fp = solution / scale
    if gbw <= 0 or gbw_over_fz <= 0 or inverse_fp <= 0:
        raise MeasureError(f"gain from {low:.3g} to {high:.3g} Hz is no lead-lag: {gbw:.3g}, {gbw_over_fz:.3g}, {inverse_fp:.3g}")
    return float(gbw), float(gbw / gbw_over_fz), float(1 / inverse_fp)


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


def input_capacitance(freq, v_source, v_input, resistance, target):
    """Capacitance seen at the input through a series resistance, from an AC run on the source."""
    current = (np.asarray(v_source) - np.asarray(v_input)) / resistance
    admittance = value_at(freq, current / np.asarray(v_input), target)
    capacitance = admittance.imag / (2 * math.pi * target)
    if capacitance <= 0:
        raise MeasureError(f"input admittance at {target:.4g} Hz is not capacitive")
    return capacitance


def differential_capacitance(freq, v_input, v_inverting, capacitance, resistance, target):
    """Capacitance between the inputs, from the voltage-injection run with the source at AC ground.

    The source resistance carries the current of both the input's own capacitance to ground and
    the capacitance to the inverting input, which the injection drives.
    """
    v_input = np.asarray(v_input)
    current = -v_input / resistance
    omega = 2 * math.pi * target
    charge = value_at(freq, current, target) / (1j * omega) - capacitance * value_at(freq, v_input, target)
    value = (charge / value_at(freq, v_input - np.asarray(v_inverting), target)).real
    if value <= 0:
        raise MeasureError(f"capacitance between the inputs at {target:.4g} Hz is {value:.3g} F")
    return float(value)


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


# Fit of the model's own loop to the transistors'

def next_card(card, measured, target, jacobian=None):
    """Move the model's ugb and pm so that its loop with the real load lands on the target.

    measured and target are (ugb in Hz, pm in degrees) of the loop-break with the load. The step
    is taken in log(ugb) and pm, through jacobian (the identity when None), the change of the
    loop's log(ugb) and pm per unit change of the card's.
    """
    if jacobian is None:
        jacobian = np.eye(2)
    miss = np.array([math.log(target[0] / measured[0]), target[1] - measured[1]])
    step = np.linalg.solve(jacobian, miss)
    ugb = card["ugb"] * math.exp(step[0])
    pm = card["pm"] + step[1]
    lead = math.degrees(math.atan(ugb / card["fz"]))
    if not lead < pm < 90 + lead:
        raise MeasureError(f"the model needs a phase margin of {pm:.1f} deg of its own, "
                           f"outside {lead:.1f} to {90 + lead:.1f} with its zero")
    updated = dict(card)
    updated["ugb"] = ugb
    updated["pm"] = pm
    return updated


def update_jacobian(jacobian, before, after, measured_before, measured_after):
    """Broyden's update of the fit's jacobian from one step of the card and the loop's answer."""
    step = np.array([math.log(after["ugb"] / before["ugb"]), after["pm"] - before["pm"]])
    change = np.array([math.log(measured_after[0] / measured_before[0]), measured_after[1] - measured_before[1]])
    size = float(step @ step)
    if size == 0:
        return jacobian
    return jacobian + np.outer(change - jacobian @ step, step) / size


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

CARD_KEYS = ["a0_db", "ugb", "pm", "fz", "sr_rise", "sr_fall", "rout", "vos", "cin", "cdiff"]


def format_card(card, name="kdm"):
    """The .model line of the card, one parameter a continuation line."""
    missing = [key for key in CARD_KEYS if key not in card]
    if missing:
        raise MeasureError(f"card lacks {', '.join(missing)}")
    lines = [f".model {name} kd_driver"]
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
