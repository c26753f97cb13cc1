#!/usr/bin/env python3
"""Kudzu-drive waveform measurements"""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# Tables written by ngspice wrdata

def read_table(path):
    """Read a wrdata table (wr_singlescale, wr_vecnames) into names and columns."""
    if not os.path.isfile(path):
        raise MeasureError(f"no data file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too few lines")
    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    return names, data


def column(names, data, name, which=0):
    """Return a named column; for complex vectors which=0 is the real part, 1 the imaginary."""
    found = [index for index, entry in enumerate(names) if entry.lower() == name.lower()]
    if len(found) <= which:
        raise MeasureError(f"no column {name}")
    return data[:, found[which]]


def complex_column(names, data, name):
    return column(names, data, name, 0) + 1j * column(names, data, name, 1)


# Step detection

def edges(time, source, tolerance=1e-6):
    """Find the edges of a piecewise-constant source as (start, level before, level after)."""
    moving = np.abs(np.diff(source)) > tolerance
    found = []
    index = 0
    while index < len(moving):
        if moving[index]:
            start = index
            while index < len(moving) and moving[index]:
                index += 1
            found.append((time[start], source[start], source[index]))
        index += 1
    return found


# Settling

def settle_time(time, signal, start, end, fraction, tail=5e-9, change=None):
    """Time from start until signal last leaves a band of fraction x final value.

    The final value is the mean over the last `tail` seconds before `end`. With `change`,
    the signal must also have moved by that step within a quarter of it, so that a stuck
    node does not pass as settled.
    """
    if end - start <= 2 * tail:
        raise MeasureError("window shorter than twice the tail")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points in the window")
    window_time = time[inside]
    window_signal = signal[inside]
    last = window_time >= end - tail
    final = float(np.mean(window_signal[last]))
    if change is not None:
        earlier = signal[(time >= start - tail) & (time < start)]
        if len(earlier) == 0:
            raise MeasureError(f"no sample in the {tail:.3g} s before the edge at {start:.4g} s")
        before = float(np.mean(earlier))
        if abs((final - before) - change) > 0.25 * abs(change):
            raise MeasureError(f"moved {final - before:.4g} V for a step of {change:.4g} V")
    band = abs(final) * fraction
    if band <= 0:
        raise MeasureError("final value is zero, no relative band")
    error = np.abs(window_signal - final) - band
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0, final
    index = outside[-1]
    if index + 1 >= len(window_time):
        raise MeasureError("signal still outside the band at the end of the window")
    if window_time[index] >= end - tail:
        raise MeasureError("signal leaves the band inside the tail used for the final value")

    # interpolate the last exit
    t0, t1 = window_time[index], window_time[index + 1]
    e0, e1 = error[index], error[index + 1]
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1)
    return crossing - start, final


# Overshoot

def overshoot(time, signal, start, end, level, rising):
    """Peak excursion of signal beyond level in the step's direction, from start to end, in volts."""
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points in the window")
    beyond = signal[inside] - level if rising else level - signal[inside]
    return max(0.0, float(beyond.max()))


# Loop gain by double injection

def loop_gain(v_return, v_forward, i_probe):
    """Loop gain from a voltage-injection run and a current-injection run.

    Voltage run: v_forward is the amplifier output (x), v_return the amplifier input (y),
    with the injection source from x to y. Current run: 1 A into x, i_probe the current
    of the injection source (y to x positive).
    """
    voltage_ratio = -v_forward / v_return
    current_ratio = -(1.0 + i_probe) / i_probe
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def loop_figures(freq, gain):
    """DC gain in dB, unity-gain frequency in Hz and phase margin in degrees."""
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise MeasureError("loop gain below one at the lowest frequency")
    if gain[0].real <= 0:
        raise MeasureError(f"loop gain at the lowest frequency has a phase of {phase[0]:.1f} deg, "
                           "so the injection or the loop is reversed")
    a0_db = 20 * math.log10(magnitude[0])
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasureError("loop gain never falls below one")
    index = below[0]
    x0, x1 = math.log10(freq[index - 1]), math.log10(freq[index])
    y0, y1 = math.log10(magnitude[index - 1]), math.log10(magnitude[index])
    share = y0 / (y0 - y1)
    ugb = 10 ** (x0 + share * (x1 - x0))
    phase_at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    phase_margin = 180.0 + phase_at - 360.0 * round(phase[0] / 360.0)
    return a0_db, ugb, phase_margin


# Bench commands

def data_path(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, name)


def report(name, value):
    print(f"{name} = {value:.6g}")


def run_settle(args):
    names, data = read_table(data_path(args.file))
    time = column(names, data, "time")
    source = column(names, data, args.source)
    sample = column(names, data, args.node)
    line = column(names, data, args.input)
    found = edges(time, source)
    if len(found) != args.steps:
        raise MeasureError(f"found {len(found)} steps, expected {args.steps}")
    worst = {"settle": 0.0, "overshoot": 0.0, "kick": 0.0}
    for number, (start, before, after) in enumerate(found):
        end = found[number + 1][0] if number + 1 < len(found) else time[-1]
        settle, final = settle_time(time, sample, start, end, args.fraction, change=after - before)
        rising = after > before
        peak = overshoot(time, sample, start, end, final, rising)
        kick = overshoot(time, line, start, end, after, rising)
        label = f"{before:.2f}_{after:.2f}".replace(".", "p")
        report(f"t_{label}_ns", settle * 1e9)
        report(f"os_{label}_mv", peak * 1e3)
        report(f"kick_{label}_mv", kick * 1e3)
        worst["settle"] = max(worst["settle"], settle)
        worst["overshoot"] = max(worst["overshoot"], peak)
        worst["kick"] = max(worst["kick"], kick)
    report("t_settle_ns", worst["settle"] * 1e9)
    report("overshoot_mv", worst["overshoot"] * 1e3)
    report("kick_mv", worst["kick"] * 1e3)


def run_wake(args):
    worst = 0.0
    for name in args.file:
        names, data = read_table(data_path(name))
        time = column(names, data, "time")
        request = column(names, data, args.request)
        sample = column(names, data, args.node)
        threshold = 0.5 * (request.max() + request.min())
        falls = np.nonzero((request[:-1] >= threshold) & (request[1:] < threshold))[0]
        if len(falls) != 1:
            raise MeasureError(f"{name}: {len(falls)} falling edges of {args.request}, expected 1")
        index = falls[0]
        t0, t1 = time[index], time[index + 1]
        start = t0 + (t1 - t0) * (request[index] - threshold) / (request[index] - request[index + 1])
        settle, final = settle_time(time, sample, start, time[-1], args.fraction)
        target = column(names, data, args.source)[-1]
        if abs(final - target) > 0.1 * abs(target):
            raise MeasureError(f"{name}: sample settles at {final:.4g} V, source at {target:.4g} V")
        report(f"t_wake_{os.path.splitext(name)[0]}_ns", settle * 1e9)
        worst = max(worst, settle)
    report("t_wake_ns", worst * 1e9)


def read_loop(name, args):
    voltage_names, voltage = read_table(data_path(name + "_v.txt"))
    current_names, current = read_table(data_path(name + "_i.txt"))
    freq = column(voltage_names, voltage, "frequency")
    if not np.allclose(freq, column(current_names, current, "frequency")):
        raise MeasureError(f"{name}: the two runs have different frequencies")
    gain = loop_gain(complex_column(voltage_names, voltage, args.ret),
                     complex_column(voltage_names, voltage, args.fwd),
                     complex_column(current_names, current, args.probe))
    try:
        return loop_figures(freq, gain)
    except MeasureError as error:
        raise MeasureError(f"{name}: {error}") from None


def report_loop(name, figures):
    a0_db, ugb, phase_margin = figures
    report(f"a0_{name}_db", a0_db)
    report(f"ugb_{name}_mhz", ugb / 1e6)
    report(f"pm_{name}_deg", phase_margin)


def run_loop(args):
    if args.reference and len(args.reference) != len(args.file):
        raise MeasureError(f"{len(args.reference)} reference runs for {len(args.file)} runs")

    # figures of each run and the worst of them
    runs = {}
    for name in args.file:
        runs[name] = read_loop(name, args)
        report_loop(name, runs[name])
    worst = tuple(min(column) for column in zip(*runs.values()))
    report(f"{args.prefix}a0_db", worst[0])
    report(f"{args.prefix}ugb_mhz", worst[1] / 1e6)
    report(f"{args.prefix}pm_deg", worst[2])
    if not args.reference:
        return

    # crossover of each run over that of its reference loop
    references = {}
    for name in args.reference:
        if name not in references:
            references[name] = read_loop(name, args)
            report_loop(name, references[name])
    ratios = []
    for name, reference in zip(args.file, args.reference):
        ratio = runs[name][1] / references[reference][1]
        report(f"ratio_{name}", ratio)
        ratios.append(ratio)
    report(f"{args.prefix}ugb_ratio", min(ratios))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    settle = commands.add_parser("settle")
    settle.add_argument("--file", default="settle.txt")
    settle.add_argument("--source", default="v(src)")
    settle.add_argument("--node", default="v(cs)")
    settle.add_argument("--input", default="v(vin)")
    settle.add_argument("--steps", type=int, required=True)
    settle.add_argument("--fraction", type=float, default=1e-3)
    settle.set_defaults(run=run_settle)

    wake = commands.add_parser("wake")
    wake.add_argument("file", nargs="+")
    wake.add_argument("--request", default="v(pd_req)")
    wake.add_argument("--node", default="v(cs)")
    wake.add_argument("--source", default="v(src)")
    wake.add_argument("--fraction", type=float, default=1e-2)
    wake.set_defaults(run=run_wake)

    loop = commands.add_parser("loop")
    loop.add_argument("file", nargs="+", help="run names; NAME_v.txt and NAME_i.txt are read")
    loop.add_argument("--ret", default="v(y)")
    loop.add_argument("--fwd", default="v(x)")
    loop.add_argument("--probe", default="i(vinj)")
    loop.add_argument("--prefix", default="", help="put before the names of the worst figures")
    loop.add_argument("--reference", nargs="+", default=[],
                      help="one run for each run, whose crossover divides that run's")
    loop.set_defaults(run=run_loop)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
