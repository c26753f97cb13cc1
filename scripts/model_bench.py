#!/usr/bin/env python3
"""Kudzu-drive model bench"""

import argparse
import math
import os
import re
import subprocess
import sys
import time as clock

import numpy as np

import model_measure as mm

ROOT = os.getcwd()
MODEL = os.path.join(ROOT, "build", "model", "kd_driver.osdi")
OPAMP = os.path.join(ROOT, "cells", "kd_opamp.spice")

LEVELS = (0.10, 0.25, 0.40)
CARD_LEVEL = 0.25
STEP = (0.10, 0.40)
SOURCE_OHM = 10e3
FRACTION = 1e-3
EDGE = 20e-9
PERIOD = 200e-9
CSV_STEP = 0.05e-9
CSV_SPAN = (-5e-9, 195e-9)

FIT_RUNS = 20
FIT_UGB = 1e-3
FIT_PM = 0.05

GRID_RANGE = (0.10, 0.40)
GRID_LEVELS = 64
CI_LEVELS = 16
CODE_EDGE = 10e-9
CODE_DELAY = 50e-9
CODE_STOP = 210e-9
CODE_STEP = 0.2e-9
CODE_LIMIT_PCT = 0.1

FAILURE = re.compile(r"error|timestep too small|simulation interrupted|singular matrix|can't find|cannot", re.IGNORECASE)
HARMLESS = re.compile(r"^\s*warning", re.IGNORECASE)


class BenchError(Exception):
    pass


def report(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def level_name(level):
    return f"p{round(level * 1000):03d}"


# Levels of the code grids

def grid_levels(count):
    """Source levels of the code grid, count of them evenly over the range."""
    return list(np.linspace(*GRID_RANGE, count))


def ci_levels():
    """The CI subset: CI_LEVELS levels picked from the full grid, both ends included."""
    full = grid_levels(GRID_LEVELS)
    picks = np.round(np.linspace(0, GRID_LEVELS - 1, CI_LEVELS)).astype(int)
    return [full[index] for index in picks]


def grid_steps(levels):
    return [(before, after) for before in levels for after in levels if before != after]


# Decks

def preamble(title, with_opamp):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.isfile(path):
            raise BenchError(f"{name} names no file ({path})")
    if not os.path.isfile(MODEL):
        raise BenchError(f"no compiled model at {MODEL}, run make model")
    lines = [
        title,
        ".control",
        f"pre_osdi {MODEL}",
        ".endc",
        f".include {header}",
        f".include {netlist}",
    ]
    if with_opamp:
        lines.append(f".include {OPAMP}")
    lines += [
        "",
        "* supplies",
        "vdd VDD 0 {vdd}",
        "vdvdd DVDD 0 {dvdd}",
    ]
    if with_opamp:
        lines += ["vref VREF 0 {vdd}", "iref VREF IREF 10u"]
    lines += [
        "",
        "* control through kit buffers",
        "vpd PDI 0 0",
        "xbpd PD PDI DVDD 0 sg13g2_buf_2",
        "vtrk TRKI 0 {dvdd}",
        "xbtrk TRK TRKI DVDD 0 sg13g2_buf_2",
        "vtrkb TRKBI 0 0",
        "xbtrkb TRKB TRKBI DVDD 0 sg13g2_buf_2",
        "",
    ]
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:.6g}n {v:.6g}" for t, v in points) + ")"


def step_source(name, node, low, high):
    """A step from low to high at EDGE and back a PERIOD later, 1 ns edges."""
    points = [(0, low), (EDGE, low), (EDGE + 1e-9, high), (EDGE + PERIOD, high), (EDGE + PERIOD + 1e-9, low)]
    return f"{name} {node} 0 {pwl(points)}"


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *lines, ".endc", ".end", ""])


def transistor_loop_deck(levels):
    body = [
        preamble("Kudzu-drive model bench, loop-break of the transistors", True),
        "* column source",
        "vsrc SRC 0 dc 0.25 ac 0",
        f"rsrc SRC VIN {SOURCE_OHM:g}",
        "",
        "* loop broken between OUT (x) and INN (y), load current sensed",
        "xdut VDD 0 VIN Y X IREF PD kd_opamp",
        "vinj Y X dc 0 ac 1",
        "iinj 0 X dc 0 ac 0",
        "vload X XL dc 0",
        "xs VDD 0 XL CS TRK TRKB kd_sampler",
        "",
    ]
    commands = []
    for level in levels:
        name = level_name(level)
        commands += [
            "",
            f"* output at {level:g} V",
            f"alter vsrc dc = {level:g}",
            "op",
            "let offset = v(x) - v(vin)",
            f'echo "card: vos_{name} = $&offset"',
            "alter vsrc acmag = 0",
            "alter vinj acmag = 1",
            "alter iinj acmag = 0",
            "ac dec 20 10 10g",
            f"wrdata tr_loop_{name}_v.txt v(x) v(y) v(vin) i(vinj) i(vload)",
            "alter vinj acmag = 0",
            "alter iinj acmag = 1",
            "ac dec 20 10 10g",
            f"wrdata tr_loop_{name}_i.txt v(x) v(y) v(vin) i(vinj) i(vload)",
            "alter iinj acmag = 0",
            "alter vsrc acmag = 1",
            "ac dec 10 100k 10meg",
            f"wrdata tr_input_{name}.txt v(src) v(vin)",
        ]
    return "\n".join(body) + control(commands)


def transistor_step_deck():
    body = [
        preamble("Kudzu-drive model bench, step of the transistors", True),
        "* column source",
        step_source("vsrc", "SRC", *STEP),
        f"rsrc SRC VIN {SOURCE_OHM:g}",
        "",
        "* driver in unity gain into the sampler",
        "xdut VDD 0 VIN OUT OUT IREF PD kd_opamp",
        "xs VDD 0 OUT CS TRK TRKB kd_sampler",
        "",
    ]
    commands = [
        "save v(src) v(vin) v(out) v(cs)",
        f"tran 0.05n {(EDGE + 2 * PERIOD) * 1e9:g}n",
        "wrdata tr_step.txt v(src) v(vin) v(out) v(cs)",
    ]
    return "\n".join(body) + control(commands)


def model_loop_deck(card, level):
    body = [
        preamble("Kudzu-drive model bench, loop-break of the model", False),
        mm.format_card(card),
        "* column source",
        f"vsrc SRC 0 dc {level:g}",
        f"rsrc SRC VIN {SOURCE_OHM:g}",
        "",
        "* loop broken between OUT (x) and INN (y)",
        "n1 VIN Y X VDD 0 PD kdm",
        "vinj Y X dc 0 ac 1",
        "iinj 0 X dc 0 ac 0",
        "xs VDD 0 X CS TRK TRKB kd_sampler",
        "",
    ]
    commands = [
        "ac dec 20 10 10g",
        "wrdata model_loop_v.txt v(x) v(y)",
        "alter vinj acmag = 0",
        "alter iinj acmag = 1",
        "ac dec 20 10 10g",
        "wrdata model_loop_i.txt i(vinj)",
    ]
    return "\n".join(body) + control(commands)


def model_step_deck(card):
    body = [
        preamble("Kudzu-drive model bench, step of the model", False),
        mm.format_card(card),
        "* column source",
        step_source("vsrc", "SRC", *STEP),
        f"rsrc SRC VIN {SOURCE_OHM:g}",
        "",
        "* model in unity gain into the sampler",
        "n1 VIN OUT OUT VDD 0 PD kdm",
        "xs VDD 0 OUT CS TRK TRKB kd_sampler",
        "",
    ]
    commands = [
        "save v(src) v(vin) v(out) v(cs)",
        f"tran 0.05n {(EDGE + 2 * PERIOD) * 1e9:g}n",
        "wrdata model_step.txt v(src) v(vin) v(out) v(cs)",
    ]
    return "\n".join(body) + control(commands)


def code_deck(card, steps, table):
    """One model and one transistor sampler for each step, all stepping at CODE_EDGE."""
    body = [
        preamble("Kudzu-drive model bench, steps between codes", False),
        mm.format_card(card),
    ]
    saved = []
    for index, (before, after) in enumerate(steps):
        points = [(0, before), (CODE_EDGE, before), (CODE_EDGE + 1e-9, after)]
        body += [
            f"* step {index}, {before:.6f} to {after:.6f} V",
            f"vs{index} S{index} 0 {pwl(points)}",
            f"rs{index} S{index} V{index} {SOURCE_OHM:g}",
            f"n{index} V{index} O{index} O{index} VDD 0 PD kdm",
            f"xs{index} VDD 0 O{index} C{index} TRK TRKB kd_sampler",
        ]
        saved.append(f"v(c{index})")
    commands = [
        "save " + " ".join(saved),
        f"tran {CODE_STEP * 1e9:g}n {CODE_STOP * 1e9:g}n",
        f"wrdata {table} " + " ".join(saved),
    ]
    return "\n".join(body) + "\n" + control(commands)


# Simulation

def simulate(folder, name, deck):
    folder = os.path.abspath(folder)
    path = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(path, "w") as handle:
        handle.write(deck)
    started = clock.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    progress(f"{name} took {clock.time() - started:.1f} s")
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    for line in text.splitlines():
        if FAILURE.search(line) and not HARMLESS.search(line):
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    return text


def printed(text, prefix="card: "):
    values = {}
    for line in text.splitlines():
        if line.startswith(prefix):
            name, _, value = line[len(prefix):].partition(" = ")
            try:
                values[name.strip()] = float(value)
            except ValueError:
                raise BenchError(f"unparsed line: {line}") from None
    return values


# Transistor figures

def injection_runs(folder, name):
    """Both injection runs of the transistors, as arrays keyed by vector."""
    runs = []
    for suffix, injected in (("v", 0.0), ("i", 1.0)):
        names, data = mm.read_table(os.path.join(folder, f"tr_loop_{name}_{suffix}.txt"))
        run = {key: mm.complex_column(names, data, key) for key in ("v(x)", "v(y)", "v(vin)", "i(vinj)", "i(vload)")}
        run["frequency"] = mm.column(names, data, "frequency")
        run["injected"] = injected
        runs.append(run)
    if not np.allclose(runs[0]["frequency"], runs[1]["frequency"]):
        raise BenchError(f"{name}: the two runs have different frequencies")
    return runs


def amplifier_run(run):
    # current into the amplifier's output: injected, plus the probe's, less the load's
    into = run["injected"] + run["i(vinj)"] - run["i(vload)"]
    return run["v(x)"], run["v(y)"] - run["v(vin)"], into


def transistor_figures(folder, offsets):
    figures = {"levels": {}}
    for level in LEVELS:
        name = level_name(level)
        voltage, current = injection_runs(folder, name)
        freq = voltage["frequency"]
        gain = mm.loop_gain(voltage["v(y)"], voltage["v(x)"], current["i(vinj)"])
        try:
            figures["levels"][level] = mm.loop_figures(freq, gain)
        except mm.MeasureError as error:
            raise BenchError(f"loop at {level:g} V: {error}") from None
        if level != CARD_LEVEL:
            continue

        # output impedance, gain and nulling zero of the amplifier alone
        a0_db, ugb, pm = figures["levels"][level]
        z_out, amplifier = mm.amplifier_gain(amplifier_run(voltage), amplifier_run(current))
        figures["rout"] = abs(mm.value_at(freq, z_out, ugb))
        gbw, fz, fp = mm.lead_lag(freq, amplifier, ugb / 50, 1.5 * ugb)
        figures["fz"] = fz

        # input capacitances
        names, data = mm.read_table(os.path.join(folder, f"tr_input_{name}.txt"))
        cin = mm.input_capacitance(mm.column(names, data, "frequency"), mm.complex_column(names, data, "v(src)"),
                                   mm.complex_column(names, data, "v(vin)"), SOURCE_OHM, 1e6)
        figures["cin"] = cin
        figures["cdiff"] = mm.differential_capacitance(freq, voltage["v(vin)"], voltage["v(y)"], cin, SOURCE_OHM, 1e6)
        key = f"vos_{name}"
        if key not in offsets:
            raise BenchError(f"the loop deck printed no {key}")
        figures["vos"] = offsets[key]
    if CARD_LEVEL not in figures["levels"]:
        raise BenchError(f"no loop at the card's level {CARD_LEVEL:g} V")
    return figures


def read_step(folder, name):
    names, data = mm.read_table(os.path.join(folder, name))
    return {key: mm.column(names, data, key) for key in ("time", "v(src)", "v(vin)", "v(out)", "v(cs)")}


def step_figures(wave):
    """Slew rate of OUT and settling time of CS on each edge of the step."""
    time = wave["time"]
    rise = (EDGE, EDGE + PERIOD)
    fall = (EDGE + PERIOD, time[-1])
    low, high = STEP
    return {
        "sr_rise": mm.slew_rate(time, wave["v(out)"], *rise, rising=True),
        "sr_fall": mm.slew_rate(time, wave["v(out)"], *fall, rising=False),
        "t_up": mm.step_settling(time, wave["v(cs)"], *rise, low, high, FRACTION),
        "t_down": mm.step_settling(time, wave["v(cs)"], *fall, high, low, FRACTION),
    }


# Model card

def model_loop(folder, card, level):
    simulate(folder, "model_loop", model_loop_deck(card, level))
    names, data = mm.read_table(os.path.join(folder, "model_loop_v.txt"))
    current_names, current = mm.read_table(os.path.join(folder, "model_loop_i.txt"))
    gain = mm.loop_gain(mm.complex_column(names, data, "v(y)"), mm.complex_column(names, data, "v(x)"),
                        mm.complex_column(current_names, current, "i(vinj)"))
    return mm.loop_figures(mm.column(names, data, "frequency"), gain)


def fit_card(folder, figures, slopes):
    """The card whose loop with the real sampler crosses over where the transistors' does."""
    a0_db, ugb, pm = figures["levels"][CARD_LEVEL]
    card = {
        "a0_db": a0_db, "fz": figures["fz"], "rout": figures["rout"], "vos": figures["vos"],
        "cin": figures["cin"], "cdiff": figures["cdiff"], "sr_rise": slopes["sr_rise"], "sr_fall": slopes["sr_fall"],
        "ugb": ugb, "pm": pm + math.degrees(math.atan(ugb / figures["fz"])),
    }
    jacobian = np.eye(2)
    previous = None
    for run in range(FIT_RUNS):
        model = model_loop(folder, card, CARD_LEVEL)
        progress(f"fit {run}: ugb {card['ugb'] / 1e6:.2f} MHz, pm {card['pm']:.2f} deg give "
                 f"{model[1] / 1e6:.2f} MHz, {model[2]:.2f} deg")
        if abs(model[1] / ugb - 1) < FIT_UGB and abs(model[2] - pm) < FIT_PM:
            return card, model
        if previous:
            jacobian = mm.update_jacobian(jacobian, previous[0], card, previous[1][1:], model[1:])
        previous = (card, model)
        card = mm.next_card(card, model[1:], (ugb, pm), jacobian)
    raise BenchError(f"the model's loop did not reach {ugb / 1e6:.2f} MHz and {pm:.2f} deg in {FIT_RUNS} runs")


def write_card(folder, card, model):
    a0_db, ugb, pm = model
    text = [
        f"* kd_driver card at {os.environ.get('SIGNOFF_CORNER', 'unknown')}, from the transistors' loop at "
        f"OUT = {CARD_LEVEL:g} V and their 0.10 to 0.40 V step",
        f"* the model's own loop with the kd_sampler: a0 {a0_db:.2f} dB, ugb {ugb / 1e6:.2f} MHz, pm {pm:.2f} deg",
        mm.format_card(card),
    ]
    with open(os.path.join(folder, "card.txt"), "w") as handle:
        handle.write("\n".join(text))


# Waveforms for the datasheet

def write_steps(folder, transistors, model):
    for name, start in (("step_up.csv", EDGE), ("step_down.csv", EDGE + PERIOD)):
        first, last = start + CSV_SPAN[0], start + CSV_SPAN[1]
        time, cs_transistors = mm.resample(transistors["time"], transistors["v(cs)"], first, last, CSV_STEP)
        _, cs_model = mm.resample(model["time"], model["v(cs)"], first, last, CSV_STEP)
        with open(os.path.join(folder, name), "w") as handle:
            handle.write("time_ns,cs_transistors_v,cs_model_v\n")
            for row in zip(time + CSV_SPAN[0], cs_transistors, cs_model):
                handle.write(f"{row[0] * 1e9:.4f},{row[1]:.7f},{row[2]:.7f}\n")


# Steps between codes

def run_codes(folder, card, levels, name="codes", chunk=300):
    """Error of the model at CODE_DELAY after the edge for every step between levels."""
    steps = grid_steps(levels)
    errors = []
    for first in range(0, len(steps), chunk):
        part = steps[first:first + chunk]
        label = f"{name}_{first // chunk}"
        table = f"{label}.txt"
        simulate(folder, label, code_deck(card, part, table))
        names, data = mm.read_table(os.path.join(folder, table))
        time = mm.column(names, data, "time")
        columns = [mm.column(names, data, f"v(c{index})") for index in range(len(part))]
        errors += mm.code_errors(time, columns, CODE_EDGE, CODE_DELAY, part)
        os.remove(os.path.join(folder, table))
    return steps, errors


def write_codes(path, corner, steps, errors, mode="w"):
    with open(path, mode) as handle:
        if mode == "w":
            handle.write("corner,from_v,to_v,err_pct\n")
        for (before, after), error in zip(steps, errors):
            handle.write(f"{corner},{before:.6f},{after:.6f},{error:.6g}\n")


# Bench

def bench(folder):
    started = clock.time()
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")

    # transistor blocks
    text = simulate(folder, "tr_loop", transistor_loop_deck(LEVELS))
    figures = transistor_figures(folder, printed(text))
    simulate(folder, "tr_step", transistor_step_deck())
    transistors = read_step(folder, "tr_step.txt")
    measured = step_figures(transistors)

    # model card and the model's own step
    card, model = fit_card(folder, figures, measured)
    write_card(folder, card, model)
    simulate(folder, "model_step", model_step_deck(card))
    model_wave = read_step(folder, "model_step.txt")
    modelled = step_figures(model_wave)
    write_steps(folder, transistors, model_wave)
    agreement, worst_direction = mm.direction_errors({"up": measured["t_up"], "down": measured["t_down"]},
                                                     {"up": modelled["t_up"], "down": modelled["t_down"]})

    # steps between codes
    steps, errors = run_codes(folder, card, ci_levels())
    write_codes(os.path.join(folder, "codes.csv"), corner, steps, errors)
    worst, worst_step, above = mm.worst_code(steps, errors, CODE_LIMIT_PCT)
    progress(f"worst code step {worst_step[0]:.4f} to {worst_step[1]:.4f} V")

    # figures
    for level, (a0_db, ugb, pm) in figures["levels"].items():
        name = level_name(level)
        report(f"a0_{name}_db", a0_db)
        report(f"ugb_{name}_mhz", ugb / 1e6)
        report(f"pm_{name}_deg", pm)
    a0_db, ugb, pm = figures["levels"][CARD_LEVEL]
    report("a0_db", a0_db)
    report("ugb_mhz", ugb / 1e6)
    report("pm_deg", pm)
    report("fz_mhz", figures["fz"] / 1e6)
    report("sr_rise_v_us", measured["sr_rise"] / 1e6)
    report("sr_fall_v_us", measured["sr_fall"] / 1e6)
    report("rout_ohm", figures["rout"])
    report("vos_mv", figures["vos"] * 1e3)
    report("cin_ff", figures["cin"] * 1e15)
    report("cdiff_ff", figures["cdiff"] * 1e15)
    report("model_ugb_mhz", model[1] / 1e6)
    report("model_pm_deg", model[2])
    report("model_sr_rise_v_us", modelled["sr_rise"] / 1e6)
    report("model_sr_fall_v_us", modelled["sr_fall"] / 1e6)
    report("t_tr_up_ns", measured["t_up"] * 1e9)
    report("t_tr_down_ns", measured["t_down"] * 1e9)
    report("t_model_up_ns", modelled["t_up"] * 1e9)
    report("t_model_down_ns", modelled["t_down"] * 1e9)
    report("t_err_up_pct", agreement["up"])
    report("t_err_down_pct", agreement["down"])
    report("t_tr_ns", measured[f"t_{worst_direction}"] * 1e9)
    report("t_model_ns", modelled[f"t_{worst_direction}"] * 1e9)
    report("t_err_pct", agreement[worst_direction])
    report("code_err_pct", worst)
    report("code_steps", len(steps))
    report("code_above", above)
    progress(f"worse agreement on the {worst_direction} step")
    progress(f"bench took {clock.time() - started:.1f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("model: SIGNOFF_DIR names no folder", file=sys.stderr)
        return 1
    try:
        bench(folder)
    except (BenchError, mm.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
