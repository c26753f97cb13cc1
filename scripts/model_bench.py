#!/usr/bin/env python3
"""Kudzu-drive model bench"""

import argparse
import os
import re
import subprocess
import sys
import time as clock

import numpy as np

import model_measure as mm

ROOT = os.getcwd()
MODEL = os.path.join(ROOT, "build", "model", "kd_driver.osdi")
MODEL_O1 = os.path.join(ROOT, "build", "model", "kd_driver_o1.osdi")
OPAMP = os.path.join(ROOT, "cells", "kd_opamp.spice")

LEVELS = (0.10, 0.25, 0.40)
CARD_LEVEL = 0.25
SOURCE_OHM = 10e3
FRACTION = 1e-3
EDGE = 20e-9
PERIOD = 200e-9
SMALL_PERIOD = 100e-9
SMALL_STEPS = ((0.10, 0.12), (0.24, 0.26), (0.38, 0.40))
CSV_STEP = 0.05e-9
CSV_SPAN = (-5e-9, 195e-9)

PM_TOLERANCE = 3.0
UGB_TOLERANCE = 0.05

STAGE_ONE_NETS = {"INP", "INN", "O1", "F1", "F2", "CG1", "CG2"}
STAGE_TWO_NETS = {"OUT"}
PAIR_SWEEP = 0.3
PAIR_STEP = 0.2
PAIR_EDGE = 0.2e-9
PAIR_START = 5e-9
PAIR_HOLD = 40e-9
RETURN_EDGE = 1e-9
RETURN_HOLD = 55e-9
RETURN_SLOWER = 2.0
WIDE_WINDOW = (0.9, 0.1)
FIT_BAND = (0.5, 3.0)
INPUT_BAND = (1.0, 2.0)
FITS = ("point", "band")
STAGE_ONE_FIT = "point"
C1_FREQUENCY = 10e6
CAP_FREQUENCY = 10e6
MILLER_BAND = (5e6, 2e9)
LOAD_BAND = (0.0, 0.5)
LOCUS_LEVELS = (0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45)

GRID_RANGE = (0.10, 0.40)
GRID_LEVELS = 64
CI_LEVELS = 16
CODE_EDGE = 10e-9
CODE_DELAY = 50e-9
CODE_STOP = 210e-9
CODE_STEP = 0.2e-9
CODE_LIMIT_PCT = 0.1

STATUS = "exit_status.txt"
LOOP = "loop_misses.txt"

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


# Steps of the column source

def step_schedule():
    """Every source step of the step decks as (name, from, to, start, end); unnamed ones only move the level."""
    schedule = []
    start = EDGE
    for name, before, after, length in (("up", 0.10, 0.40, PERIOD), ("down", 0.40, 0.10, PERIOD)):
        schedule.append((name, before, after, start, start + length))
        start += length
    previous = 0.10
    for level, (low, high) in zip(LEVELS, SMALL_STEPS):
        if abs(previous - low) > 1e-9:
            schedule.append((None, previous, low, start, start + SMALL_PERIOD))
            start += SMALL_PERIOD
        name = level_name(level)
        schedule.append((f"small_up_{name}", low, high, start, start + SMALL_PERIOD))
        schedule.append((f"small_down_{name}", high, low, start + SMALL_PERIOD, start + 2 * SMALL_PERIOD))
        start += 2 * SMALL_PERIOD
        previous = low
    return schedule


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


# Blocks taken apart from kd_opamp

def opamp_body():
    with open(OPAMP) as handle:
        lines = handle.read().splitlines()
    body = []
    inside = False
    for line in lines:
        words = line.split()
        if words[:2] == [".subckt", "kd_opamp"]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            return body
        if inside and line.strip() and not line.startswith("*"):
            body.append(line)
    raise BenchError(f"{OPAMP} holds no kd_opamp")


def block_subckt(name, ports, leave, leave_nets):
    """kd_opamp without the instances named in leave and the wire loads on leave_nets."""
    lines = [f".subckt {name} {ports}"]
    for line in opamp_body():
        words = line.split()
        if words[0].upper() in leave:
            continue
        if "cparasitic" in words and words[1].upper() in leave_nets:
            continue
        lines.append(line)
    return "\n".join(lines + [f".ends {name}", ""])


def stage_one_subckt():
    """Stage 1 with its boosters, bias, start-up and wire loads, O1 brought out."""
    return block_subckt("kd_stage1_block", "VDD VSS INP INN O1 IREF PD", {"XS2"}, STAGE_TWO_NETS)


def stage_two_subckt():
    """Stage 2 with the bias and start-up that set VBP2."""
    return block_subckt("kd_stage2_block", "VDD VSS O1 OUT IREF PD", {"XS1", "XBST"}, STAGE_ONE_NETS)


# Decks

def preamble(title, with_opamp=False, with_bias=False, with_model=True, model=MODEL):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    for name, path in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.isfile(path):
            raise BenchError(f"{name} names no file ({path})")
    lines = [title]
    if with_model:
        if not os.path.isfile(model):
            raise BenchError(f"no compiled model at {model}, run make model")
        lines += [".control", f"pre_osdi {model}", ".endc"]
    lines += [f".include {header}", f".include {netlist}"]
    if with_opamp:
        lines.append(f".include {OPAMP}")
    lines += [
        "",
        "* supplies",
        "vdd VDD 0 {vdd}",
        "vdvdd DVDD 0 {dvdd}",
    ]
    if with_opamp or with_bias:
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


def schedule_source(name, node):
    """The column source through every step of the schedule, 1 ns edges."""
    schedule = step_schedule()
    points = [(0, schedule[0][1])]
    for _, before, after, start, _ in schedule:
        points += [(start, before), (start + 1e-9, after)]
    points.append((schedule[-1][4], schedule[-1][2]))
    return f"{name} {node} 0 {pwl(points)}"


def control(lines):
    return "\n".join([".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      *lines, ".endc", ".end", ""])


def loop_deck(heading, amplifier, prefix, levels, offsets=False):
    """Loop-break between OUT (x) and INN (y) at each level, by voltage and by current injection."""
    body = [
        *heading,
        "* column source",
        "vsrc SRC 0 dc 0.25 ac 0",
        f"rsrc SRC VIN {SOURCE_OHM:g}",
        "",
        "* loop broken between OUT (x) and INN (y)",
        amplifier,
        "vinj Y X dc 0 ac 1",
        "iinj 0 X dc 0 ac 0",
        "xs VDD 0 X CS TRK TRKB kd_sampler",
        "",
    ]
    commands = []
    for level in levels:
        name = level_name(level)
        commands += ["", f"* output at {level:g} V", f"alter vsrc dc = {level:g}"]
        if offsets:
            commands += ["op", "let offset = v(x) - v(vin)", f'echo "card: vos_{name} = $&offset"']
        commands += [
            "alter vinj acmag = 1",
            "alter iinj acmag = 0",
            "ac dec 20 10 10g",
            f"wrdata {prefix}_{name}_v.txt v(x) v(y) v(vin)",
            "alter vinj acmag = 0",
            "alter iinj acmag = 1",
            "ac dec 20 10 10g",
            f"wrdata {prefix}_{name}_i.txt i(vinj)",
            "alter iinj acmag = 0",
        ]
    return "\n".join(body) + control(commands)


def transistor_loop_deck(levels):
    heading = [preamble("Kudzu-drive model bench, loop-break of the transistors", with_opamp=True, with_model=False)]
    return loop_deck(heading, "xdut VDD 0 VIN Y X IREF PD kd_opamp", "tr_loop", levels, offsets=True)


def step_deck(title, amplifier, table, extra=""):
    body = [
        title,
        extra,
        "* column source",
        schedule_source("vsrc", "SRC"),
        f"rsrc SRC VIN {SOURCE_OHM:g}",
        "",
        "* driver in unity gain into the sampler",
        amplifier,
        "xs VDD 0 OUT CS TRK TRKB kd_sampler",
        "",
    ]
    commands = [
        "save v(src) v(vin) v(out) v(cs)",
        f"tran 0.05n {step_schedule()[-1][4] * 1e9:g}n",
        f"wrdata {table} v(src) v(vin) v(out) v(cs)",
    ]
    return "\n".join(body) + control(commands)


def transistor_step_deck():
    return step_deck(preamble("Kudzu-drive model bench, steps of the transistors", with_opamp=True, with_model=False),
                     "xdut VDD 0 VIN OUT OUT IREF PD kd_opamp", "tr_step.txt")


def model_step_deck(card):
    return step_deck(preamble("Kudzu-drive model bench, steps of the model"), "n1 VIN OUT OUT VDD 0 PD kdm",
                     "model_step.txt", mm.format_card(card))


def stage_two_dc_deck():
    body = [
        preamble("Kudzu-drive model bench, DC sweep of stage 2", with_bias=True, with_model=False),
        stage_two_subckt(),
        "* stage 2 with O1 and OUT held",
        "xblock VDD 0 O1 OUT IREF PD kd_stage2_block",
        "vo1 O1 0 dc 0.35",
        "vout OUT 0 dc 0.25",
        "",
    ]
    commands = [
        "dc vo1 0.15 0.65 0.005 vout 0 0.6 0.01",
        "wrdata s2_grid.txt v(o1) v(out) i(vout)",
        "alter vo1 dc = 0",
        "dc vout 0 0.6 0.01",
        "wrdata s2_load.txt v(out) i(vout)",
    ]
    return "\n".join(body) + control(commands)


def stage_two_ac_deck(o1, out):
    body = [
        preamble("Kudzu-drive model bench, AC run of stage 2", with_bias=True, with_model=False),
        stage_two_subckt(),
        f"* stage 2 held at its operating point with OUT = {out:g} V",
        "xblock VDD 0 O1 OUT IREF PD kd_stage2_block",
        f"vo1 O1 0 dc {o1:.6g} ac 1",
        f"vout OUT 0 dc {out:g} ac 0",
        "",
    ]
    commands = [
        "ac dec 20 1meg 10g",
        "wrdata s2_ac_o1.txt i(vo1) i(vout)",
        "alter vo1 acmag = 0",
        "alter vout acmag = 1",
        "ac dec 20 1meg 10g",
        "wrdata s2_ac_out.txt i(vo1) i(vout)",
    ]
    return "\n".join(body) + control(commands)


def stage_one_body(o1, level, source=""):
    return [
        preamble("Kudzu-drive model bench, stage 1 alone", with_bias=True, with_model=False),
        stage_one_subckt(),
        f"* stage 1 with O1 held where stage 2 puts it at OUT = {level:g} V",
        "xblock VDD 0 INP INN O1 IREF PD kd_stage1_block",
        f"vinp INP 0 dc {level:g} ac 0 {source}",
        f"vinn INN 0 dc {level:g} ac 0",
        f"vo1 O1 0 dc {o1:.6g} ac 0",
        "",
    ]


def stage_one_level_deck(o1, level):
    """The AC run of stage 1 alone at another input level."""
    commands = [
        "alter vinp acmag = 1",
        "ac dec 20 10 10g",
        f"wrdata s1_gm_{level_name(level)}.txt i(vo1) i(vinp) i(vinn)",
    ]
    return "\n".join(stage_one_body(o1, level)) + control(commands)


def pair_steps(level):
    """INP's steps of the stage-1 run: from the inputs equal up by PAIR_STEP, back, then down by PAIR_STEP.

    Each outward step starts from zero output current, so that no return slew acts on it.
    """
    points = [(0, level)]
    for index, target in enumerate((level + PAIR_STEP, level, level - PAIR_STEP)):
        start = PAIR_START + index * PAIR_HOLD
        points += [(start, points[-1][1]), (start + PAIR_EDGE, target)]
    return points


def stage_one_deck(o1, level):
    body = stage_one_body(o1, level, pwl(pair_steps(level)))
    commands = [
        f"dc vinp {level - PAIR_SWEEP:g} {level + PAIR_SWEEP:g} 0.002",
        "wrdata s1_dc.txt v(inp) i(vo1)",
        "alter vinp acmag = 1",
        "ac dec 20 10 10g",
        "wrdata s1_gm.txt i(vo1) i(vinp) i(vinn)",
        "alter vinp acmag = 0.5",
        "alter vinn acmag = 0.5",
        "alter vinn acphase = 180",
        "ac dec 20 10 10g",
        "wrdata s1_gmd.txt i(vo1)",
        "alter vinp acmag = 0",
        "alter vinn acmag = 0",
        "alter vo1 acmag = 1",
        "ac dec 20 10 10g",
        "wrdata s1_y.txt i(vo1)",
        "save i(vo1)",
        f"tran 0.05n {(PAIR_START + 3 * PAIR_HOLD) * 1e9:g}n",
        "wrdata s1_tran.txt i(vo1)",
    ]
    return "\n".join(body) + control(commands)


def return_ramps(first, cc, slower=1.0):
    """INP and INN of the ramped run, with the ends of INN's two ramps.

    INN stands for OUT in unity gain and follows INP at the slew that Cc allows, or slower times
    slower, so that the pair is steered and then brought back as in the closed loop.
    """
    low, high = LEVELS[0], LEVELS[-1]
    rise = slower * (high - low) * cc / first["i1_dn"]
    fall = slower * (high - low) * cc / first["i1_up"]
    second = PAIR_START + RETURN_HOLD
    inp = [(0, low), (PAIR_START, low), (PAIR_START + RETURN_EDGE, high), (second, high),
           (second + RETURN_EDGE, low), (second + RETURN_HOLD, low)]
    inn = [(0, low), (PAIR_START, low), (PAIR_START + rise, high), (second, high),
           (second + fall, low), (second + RETURN_HOLD, low)]
    return inp, inn, PAIR_START + rise, second + fall


def stage_one_return_deck(o1, inp, inn, table):
    """Stage 1 on the ramped inputs; the current's return to zero shows how slowly the booster nodes recover."""
    body = stage_one_body(o1, CARD_LEVEL)
    body = [line for line in body if not line.startswith(("vinp ", "vinn "))]
    body += [f"vinp INP 0 dc {inp[0][1]:g} {pwl(inp)}", f"vinn INN 0 dc {inn[0][1]:g} {pwl(inn)}", ""]
    commands = [
        "save i(vo1)",
        f"tran 0.05n {inp[-1][0] * 1e9:g}n",
        f"wrdata {table} i(vo1)",
    ]
    return "\n".join(body) + control(commands)


def replay_deck(card, runs):
    """Stage 1 of the model with O1 and OUT held, one instance for each stage-1 block run.

    runs maps a name to the PWL points of INP and INN.
    """
    body = [preamble("Kudzu-drive model bench, stage 1 of the model on the block runs' inputs", model=MODEL_O1),
            mm.format_card(card, "kdm1", "kd_driver_o1"),
            f"vout OUT 0 dc {CARD_LEVEL:g}", ""]
    saved = []
    stop = 0.0
    for name, (inp, inn) in runs.items():
        body += [f"* {name}",
                 f"vinp_{name} INP_{name} 0 dc {inp[0][1]:g} {pwl(inp)}",
                 f"vinn_{name} INN_{name} 0 dc {inn[0][1]:g} {pwl(inn)}",
                 f"vo1_{name} O1_{name} 0 dc {card['vo1']:.6g}",
                 f"n_{name} INP_{name} INN_{name} OUT VDD 0 PD O1_{name} kdm1", ""]
        saved.append(f"i(vo1_{name})")
        stop = max(stop, inp[-1][0], inn[-1][0])
    commands = ["save " + " ".join(saved), f"tran 0.05n {stop * 1e9:g}n", "wrdata replay.txt " + " ".join(saved)]
    return "\n".join(body) + control(commands)


def model_loop_deck(card, levels):
    heading = [preamble("Kudzu-drive model bench, loop-break of the model"), mm.format_card(card)]
    return loop_deck(heading, "n1 VIN Y X VDD 0 PD kdm", "model_loop", levels)


def code_deck(card, steps, table):
    """One model and one transistor sampler for each step, all stepping at CODE_EDGE."""
    body = [
        preamble("Kudzu-drive model bench, steps between codes"),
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

def write_deck(folder, name, deck):
    folder = os.path.abspath(folder)
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck)
    return os.path.join(folder, name + ".sp"), os.path.join(folder, name + ".log")


def check_log(name, log, returncode):
    with open(log) as handle:
        text = handle.read()
    if returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {returncode}, see {log}")
    for line in text.splitlines():
        if FAILURE.search(line) and not HARMLESS.search(line):
            raise BenchError(f"{name}: {line.strip()} (see {log})")
    return text


def simulate(folder, name, deck):
    path, log = write_deck(folder, name, deck)
    started = clock.time()
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=os.path.abspath(folder), stdout=handle,
                                stderr=subprocess.STDOUT)
    progress(f"{name} took {clock.time() - started:.1f} s")
    return check_log(name, log, result.returncode)


class Background:
    """One ngspice run beside the bench's own, waited for when its result is needed."""

    def __init__(self, folder, name, deck):
        self.name = name
        path, self.log = write_deck(folder, name, deck)
        self.started = clock.time()
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen(["ngspice", "-b", path], cwd=os.path.abspath(folder), stdout=self.handle,
                                        stderr=subprocess.STDOUT)

    def wait(self):
        returncode = self.process.wait()
        self.handle.close()
        progress(f"{self.name} took {clock.time() - self.started:.1f} s")
        return check_log(self.name, self.log, returncode)

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.handle.close()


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


# Loop figures

def loop_levels(folder, prefix, levels, forward="v(x)"):
    """Loop figures at each level from the two injection runs written under prefix."""
    figures = {}
    for level in levels:
        name = level_name(level)
        names, data = mm.read_table(os.path.join(folder, f"{prefix}_{name}_v.txt"))
        current_names, current = mm.read_table(os.path.join(folder, f"{prefix}_{name}_i.txt"))
        freq = mm.column(names, data, "frequency")
        if not np.allclose(freq, mm.column(current_names, current, "frequency")):
            raise BenchError(f"{prefix} at {level:g} V: the two runs have different frequencies")
        gain = mm.loop_gain(mm.complex_column(names, data, "v(y)"), mm.complex_column(names, data, forward),
                            mm.complex_column(current_names, current, "i(vinj)"))
        try:
            figures[level] = mm.loop_figures(freq, gain)
        except mm.MeasureError as error:
            raise BenchError(f"{prefix} at {level:g} V: {error}") from None
    return figures


# Stage 2 from its block runs

def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise BenchError(f"SIGNOFF_TEMP gives no temperature ({text})") from None


def stage_two_dc(folder):
    """Output device, load and O1 at each level from the DC sweeps of stage 2."""
    names, data = mm.read_table(os.path.join(folder, "s2_load.txt"))
    ip2, gp2 = mm.fit_load(mm.column(names, data, "v(out)"), mm.column(names, data, "i(vout)"), *LOAD_BAND)
    names, data = mm.read_table(os.path.join(folder, "s2_grid.txt"))
    o1 = mm.column(names, data, "v(o1)")
    out = mm.column(names, data, "v(out)")
    into = mm.column(names, data, "i(vout)")

    # Take the device's current as the load's less what flows into the held OUT.
    device = ip2 - gp2 * out - into
    ut2 = mm.thermal_voltage(corner_temperature())
    locus = mm.device_locus(o1, out, device, lambda level: ip2 - gp2 * level, LOCUS_LEVELS)
    params, rms = mm.fit_output_device(o1, out, device, ip2, ut2, locus)
    progress(f"output device fit: {100 * rms:.2f} % rms")
    levels = {}
    for level in LEVELS:
        row = np.abs(out - level) < 1e-6
        if np.count_nonzero(row) < 5:
            raise BenchError(f"the stage 2 grid has no row at OUT = {level:g} V")
        levels[level] = mm.level_crossing(o1[row], into[row])
    card = dict(zip(("is2", "vt2", "n2", "lambda2", "sigma2"), params))
    card.update(ip2=ip2, gp2=gp2, ut2=ut2)
    return card, levels, rms


def stage_two_ac(folder):
    """Miller branch, node capacitances and the load's gate branch from the AC runs of stage 2.

    The admittance of a node to VSS is its own admittance plus the transfer one from the other node.
    """
    names, data = mm.read_table(os.path.join(folder, "s2_ac_o1.txt"))
    freq = mm.column(names, data, "frequency")
    y_gate = -mm.complex_column(names, data, "i(vo1)")
    names, data = mm.read_table(os.path.join(folder, "s2_ac_out.txt"))
    if not np.allclose(freq, mm.column(names, data, "frequency")):
        raise BenchError("the AC runs of stage 2 have different frequencies")
    y_feedback = mm.complex_column(names, data, "i(vo1)")
    y_out = -mm.complex_column(names, data, "i(vout)")
    cc, rz, cgd2 = mm.miller_branch(freq, y_feedback, *MILLER_BAND)
    gate = mm.node_capacitance(freq, y_gate - y_feedback, CAP_FREQUENCY)

    # Take the output's conductance out first, then split a plain capacitance from the series branch.
    to_ground = y_out - y_feedback
    cb2, rb2, cout = mm.miller_branch(freq, to_ground - to_ground[0].real, *MILLER_BAND)
    return {"cc": cc, "rz": rz, "cgd2": cgd2, "cout": cout, "cb2": cb2, "rb2": rb2}, gate


# Stage 1 from its block runs

def stage_one(folder, crossover):
    names, data = mm.read_table(os.path.join(folder, "s1_dc.txt"))
    vd = mm.column(names, data, "v(inp)") - CARD_LEVEL
    i1_up, i1_dn = mm.current_limits(vd, -mm.column(names, data, "i(vo1)"))

    # Take the transconductance from the run that drives the inputs apart, because the loop drives INN,
    # and INP alone adds a common-mode share that lifts the transconductance by 4 % at twice the crossover.
    names, data = mm.read_table(os.path.join(folder, "s1_gmd.txt"))
    freq = mm.column(names, data, "frequency")
    transconductance = mm.complex_column(names, data, "i(vo1)")
    gm1, fp1, q1 = mm.pole_pair(freq, transconductance, crossover)
    scale, fp1_band, q1_band, band_error = mm.pole_pair_band(freq, transconductance, crossover, FIT_BAND)
    point_error, _, _ = mm.band_fit(freq, transconductance, crossover, q1, FIT_BAND)
    fits = {"point": {"gm1": gm1, "fp1": fp1, "q1": q1, "scale": 1.0, "band_error": point_error},
            "band": {"gm1": gm1 * scale, "fp1": fp1_band, "q1": q1_band, "scale": scale, "band_error": band_error}}
    # The pair's input admittance is fitted from the crossover to twice it, because the column line's
    # 10 kOhm source makes the loop at the crossover hang on it, and a step rings near twice the
    # crossover, where the loop's sensitivity peaks and the capacitance between the inputs has grown.
    names, data = mm.read_table(os.path.join(folder, "s1_gm.txt"))
    if not np.allclose(freq, mm.column(names, data, "frequency")):
        raise BenchError("the AC runs of stage 1 have different frequencies")
    low, high = INPUT_BAND[0] * crossover, INPUT_BAND[1] * crossover
    inputs, tin = mm.input_lead_band(freq, -mm.complex_column(names, data, "i(vinp)"), low, high)
    cdiff = mm.node_capacitance_band(freq, mm.complex_column(names, data, "i(vinn)"), low, high)
    if inputs <= cdiff:
        raise BenchError(f"input capacitance {inputs:.3g} F is no more than the one between the inputs {cdiff:.3g} F")

    names, data = mm.read_table(os.path.join(folder, "s1_y.txt"))
    r1, c1 = mm.output_admittance(mm.column(names, data, "frequency"), -mm.complex_column(names, data, "i(vo1)"),
                                  C1_FREQUENCY)

    # Take each outward slew from its own step out of zero current.
    names, data = mm.read_table(os.path.join(folder, "s1_tran.txt"))
    time = mm.column(names, data, "time")
    drawn = -mm.column(names, data, "i(vo1)")
    sr1_dn = mm.current_slew(time, drawn, PAIR_START, PAIR_START + PAIR_HOLD, rising=True)
    third = PAIR_START + 2 * PAIR_HOLD
    sr1_up = mm.current_slew(time, drawn, third, third + PAIR_HOLD, rising=False)

    # The band fit keeps gm1 x |pair| at the crossover, so R1 is scaled down with gm1 to keep the DC gain.
    fit = fits[STAGE_ONE_FIT]
    card = {"gm1": fit["gm1"], "i1_up": i1_up, "i1_dn": i1_dn, "fp1": fit["fp1"], "q1": fit["q1"],
            "sr1_up": sr1_up, "sr1_dn": sr1_dn, "r1": r1 / fit["scale"], "cin": inputs - cdiff, "cdiff": cdiff,
            "tin": tin}
    return card, c1, fits


def stage_one_return(folder, table, rise_end, fall_end, window=(0.8, 0.2)):
    names, data = mm.read_table(os.path.join(folder, table))
    time = mm.column(names, data, "time")
    drawn = -mm.column(names, data, "i(vo1)")
    second = PAIR_START + RETURN_HOLD
    return {"sr1_return_dn": mm.return_slew(time, drawn, rise_end, second, *window),
            "sr1_return_up": mm.return_slew(time, drawn, fall_end, second + RETURN_HOLD, *window)}


def replay(folder, card, o1):
    """rms error of the model's stage 1 against each stage-1 block run, over the larger current limit."""
    end = PAIR_START + 3 * PAIR_HOLD
    runs = {"steps": (pair_steps(CARD_LEVEL) + [(end, CARD_LEVEL - PAIR_STEP)], [(0, CARD_LEVEL), (end, CARD_LEVEL)]),
            "ramped": return_ramps(card, card["cc"])[:2],
            "ramped_slower": return_ramps(card, card["cc"], RETURN_SLOWER)[:2]}
    simulate(folder, "replay", replay_deck(card, runs))
    names, data = mm.read_table(os.path.join(folder, "replay.txt"))
    model_time = mm.column(names, data, "time")
    scale = max(card["i1_up"], card["i1_dn"])
    errors = {}
    for name, table in (("steps", "s1_tran.txt"), ("ramped", "s1_return.txt"),
                        ("ramped_slower", "s1_return_slower.txt")):
        tr_names, tr_data = mm.read_table(os.path.join(folder, table))
        errors[name] = mm.replay_error(mm.column(tr_names, tr_data, "time"), mm.column(tr_names, tr_data, "i(vo1)"),
                                       model_time, mm.column(names, data, f"i(vo1_{name})"), scale)
    return errors


def stage_one_levels(folder, transistor_loop):
    """Ratios of gm1, cin and cdiff at the lowest and highest level to those at the card's level.

    Each ratio is taken at the transistors' crossover at its own level, where the loop check reads it.
    """
    def run(name):
        names, data = mm.read_table(os.path.join(folder, name))
        return mm.column(names, data, "frequency"), {key: mm.complex_column(names, data, key)
                                                     for key in ("i(vo1)", "i(vinp)", "i(vinn)")}

    freq, base = run("s1_gm.txt")
    card = {"vcm_low": LEVELS[0], "vcm_high": LEVELS[-1]}
    for level, suffix in ((LEVELS[0], "low"), (LEVELS[-1], "high")):
        other_freq, other = run(f"s1_gm_{level_name(level)}.txt")
        if not np.allclose(freq, other_freq):
            raise BenchError(f"the AC runs of stage 1 at {CARD_LEVEL:g} and {level:g} V have different frequencies")
        ratios = mm.level_ratios(freq, base, other, transistor_loop[level][1])
        for key, ratio in ratios.items():
            card[f"{key}_{suffix}"] = ratio
    return card


# Card

def make_card(folder, transistor_loop, offsets):
    simulate(folder, "s2_dc", stage_two_dc_deck())
    device, o1_levels, rms = stage_two_dc(folder)
    o1 = o1_levels[CARD_LEVEL]
    simulate(folder, "s2_ac", stage_two_ac_deck(o1, CARD_LEVEL))
    passives, gate = stage_two_ac(folder)
    simulate(folder, "s1", stage_one_deck(o1, CARD_LEVEL))
    first, c1_own, fits = stage_one(folder, transistor_loop[CARD_LEVEL][1])
    inp, inn, rise_end, fall_end = return_ramps(first, passives["cc"])
    simulate(folder, "s1_return", stage_one_return_deck(o1, inp, inn, "s1_return.txt"))
    first.update(stage_one_return(folder, "s1_return.txt", rise_end, fall_end))

    # Read the return slews again with a wider window and on a run ramped more slowly, as a record of how
    # much they depend on the ramp; neither goes into the card.
    inp, inn, slow_rise_end, slow_fall_end = return_ramps(first, passives["cc"], RETURN_SLOWER)
    simulate(folder, "s1_return_slower", stage_one_return_deck(o1, inp, inn, "s1_return_slower.txt"))
    returns = {"wide": stage_one_return(folder, "s1_return.txt", rise_end, fall_end, WIDE_WINDOW),
               "slower": stage_one_return(folder, "s1_return_slower.txt", slow_rise_end, slow_fall_end)}

    # stage 1 at the lowest and highest level
    for level in (LEVELS[0], LEVELS[-1]):
        simulate(folder, f"s1_{level_name(level)}", stage_one_level_deck(o1_levels[level], level))
    first.update(stage_one_levels(folder, transistor_loop))
    key = f"vos_{level_name(CARD_LEVEL)}"
    if key not in offsets:
        raise BenchError(f"the loop deck printed no {key}")
    card = {**first, **device, **passives}
    card["c1"] = c1_own + gate
    card["vo1"] = o1
    card["vos"] = offsets[key]
    extra = {"c1_stage1": c1_own, "c1_gate": gate, "device_fit_rms": rms, "fits": fits, "returns": returns,
             "replay": replay(folder, card, o1)}
    return card, extra


def write_card(folder, card, transistor_loop, model_loop):
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    text = [f"* kd_driver card at {corner}, from block runs of the transistors (model bench)"]
    for level in LEVELS:
        _, ugb, pm = transistor_loop[level]
        _, model_ugb, model_pm = model_loop[level]
        text.append(f"* loop at OUT = {level:.2f} V: transistors {ugb / 1e6:.2f} MHz, {pm:.2f} deg, "
                    f"model {model_ugb / 1e6:.2f} MHz, {model_pm:.2f} deg")
    text.append(mm.format_card(card))
    with open(os.path.join(folder, "card.txt"), "w") as handle:
        handle.write("\n".join(text))


def write_loop(folder, misses):
    """Leave the count of loop levels apart beside the card, for make model_grid and make model_card."""
    with open(os.path.join(folder, LOOP), "w") as handle:
        handle.write(f"loop_misses = {misses}\n")


# Steps

def read_step(folder, name):
    names, data = mm.read_table(os.path.join(folder, name))
    return {key: mm.column(names, data, key) for key in ("time", "v(src)", "v(vin)", "v(out)", "v(cs)")}


def step_figures(wave):
    """Slew rate of OUT on the large step and settling time of CS on every named step."""
    time = wave["time"]
    schedule = step_schedule()
    figures = {}
    for name, before, after, start, end in schedule:
        if name is None:
            continue
        figures[f"t_{name}"] = mm.step_settling(time, wave["v(cs)"], start, end, before, after, FRACTION)
    up, down = schedule[0], schedule[1]
    figures["sr_rise"] = mm.slew_rate(time, wave["v(out)"], up[3], up[4], rising=True)
    figures["sr_fall"] = mm.slew_rate(time, wave["v(out)"], down[3], down[4], rising=False)
    return figures


def small_steps():
    return [name for name, *_ in step_schedule() if name and name.startswith("small_")]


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

    # Run the transistors' steps beside the loop and the block runs, because they take longest.
    steps_run = Background(folder, "tr_step", transistor_step_deck())
    try:
        text = simulate(folder, "tr_loop", transistor_loop_deck(LEVELS))
        transistor_loop = loop_levels(folder, "tr_loop", LEVELS)

        # card from the block runs
        card, extra = make_card(folder, transistor_loop, printed(text))
        progress("card: " + ", ".join(f"{key} {card[key]:.4g}" for key in mm.CARD_KEYS))

        # model's own loop beside the transistors'
        simulate(folder, "model_loop", model_loop_deck(card, LEVELS))
        model_loop = loop_levels(folder, "model_loop", LEVELS)
        write_card(folder, card, transistor_loop, model_loop)
        misses = mm.loop_misses(transistor_loop, model_loop, PM_TOLERANCE, UGB_TOLERANCE)
        for level in LEVELS:
            name = level_name(level)
            for owner, figures in (("", transistor_loop), ("model_", model_loop)):
                a0_db, ugb, pm = figures[level]
                report(f"{owner}a0_{name}_db", a0_db)
                report(f"{owner}ugb_{name}_mhz", ugb / 1e6)
                report(f"{owner}pm_{name}_deg", pm)
        for level, reason in misses:
            progress(f"the model's loop at OUT = {level:g} V is apart from the transistors': {reason}")
        worst_level, ugb_dev, pm_dev = mm.loop_deviation(transistor_loop, model_loop, PM_TOLERANCE, UGB_TOLERANCE)
        write_loop(folder, len(misses))

        # both step kinds, and the steps between codes while the transistors still run
        simulate(folder, "model_step", model_step_deck(card))
        model_wave = read_step(folder, "model_step.txt")
        modelled = step_figures(model_wave)
        steps, errors = run_codes(folder, card, ci_levels())
        steps_run.wait()
    finally:
        steps_run.stop()
    transistors = read_step(folder, "tr_step.txt")
    measured = step_figures(transistors)
    write_steps(folder, transistors, model_wave)
    agreement, worst_direction = mm.direction_errors({"up": measured["t_up"], "down": measured["t_down"]},
                                                     {"up": modelled["t_up"], "down": modelled["t_down"]})
    small = small_steps()
    small_error, small_worst = mm.worst_step_error({name: measured[f"t_{name}"] for name in small},
                                                   {name: modelled[f"t_{name}"] for name in small})

    # steps between codes
    write_codes(os.path.join(folder, "codes.csv"), corner, steps, errors)
    worst, worst_step, above = mm.worst_code(steps, errors, CODE_LIMIT_PCT)
    progress(f"worst code step {worst_step[0]:.4f} to {worst_step[1]:.4f} V")

    # figures
    report("gm1_ms", card["gm1"] * 1e3)
    report("i1_up_ua", card["i1_up"] * 1e6)
    report("i1_dn_ua", card["i1_dn"] * 1e6)
    report("fp1_mhz", card["fp1"] / 1e6)
    report("q1", card["q1"])
    for name, fit in extra["fits"].items():
        report(f"q1_{name}", fit["q1"])
        report(f"fp1_{name}_mhz", fit["fp1"] / 1e6)
        report(f"gm1_scale_{name}", fit["scale"])
        report(f"pair_band_err_{name}_pct", 100 * fit["band_error"])
    report("sr1_up_ua_ns", card["sr1_up"] * 1e-3)
    report("sr1_dn_ua_ns", card["sr1_dn"] * 1e-3)
    report("sr1_return_up_ua_ns", card["sr1_return_up"] * 1e-3)
    report("sr1_return_dn_ua_ns", card["sr1_return_dn"] * 1e-3)
    for name, slews in extra["returns"].items():
        for key in ("sr1_return_up", "sr1_return_dn"):
            report(f"{key}_{name}_ua_ns", slews[key] * 1e-3)
    for name, error in extra["replay"].items():
        report(f"replay_{name}_rms_pct", 100 * error)
    report("r1_mohm", card["r1"] / 1e6)
    report("c1_ff", card["c1"] * 1e15)
    report("c1_gate_ff", extra["c1_gate"] * 1e15)
    report("vo1_v", card["vo1"])
    report("ip2_ua", card["ip2"] * 1e6)
    report("device_fit_rms_pct", 100 * extra["device_fit_rms"])
    report("cc_pf", card["cc"] * 1e12)
    report("rz_ohm", card["rz"])
    report("cgd2_ff", card["cgd2"] * 1e15)
    report("cout_ff", card["cout"] * 1e15)
    report("vos_mv", card["vos"] * 1e3)
    report("cin_ff", card["cin"] * 1e15)
    report("cdiff_ff", card["cdiff"] * 1e15)
    report("tin_ps", card["tin"] * 1e12)
    for key in ("gm1", "cin", "cdiff"):
        report(f"{key}_low", card[f"{key}_low"])
        report(f"{key}_high", card[f"{key}_high"])
    report("sr_rise_v_us", measured["sr_rise"] / 1e6)
    report("sr_fall_v_us", measured["sr_fall"] / 1e6)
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
    for name in small:
        report(f"t_tr_{name}_ns", measured[f"t_{name}"] * 1e9)
        report(f"t_model_{name}_ns", modelled[f"t_{name}"] * 1e9)
    report("t_err_small_pct", small_error)
    report("code_err_pct", worst)
    report("code_steps", len(steps))
    report("code_above", above)
    for level in LEVELS:
        _, ugb, pm = transistor_loop[level]
        _, model_ugb, model_pm = model_loop[level]
        report(f"loop_ugb_dev_{level_name(level)}_pct", 100 * (model_ugb / ugb - 1))
        report(f"loop_pm_dev_{level_name(level)}_deg", model_pm - pm)
    report("loop_ugb_dev_pct", ugb_dev)
    report("loop_pm_dev_deg", pm_dev)
    report("loop_misses", len(misses))
    progress(f"worse agreement on the {worst_direction} step, worst small step {small_worst}")
    if misses:
        progress("the card does not stand, its loop is apart from the transistors' at "
                 + ", ".join(f"{level:g} V" for level, _ in misses))
    progress(f"loop furthest apart at OUT = {worst_level:g} V")
    progress(f"bench took {clock.time() - started:.1f} s")


def main(argv=None):
    global STAGE_ONE_FIT
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", choices=FITS, default=STAGE_ONE_FIT,
                        help="stage 1's pole pair: through its magnitude and phase at the crossover (point), "
                             "or with its quality factor fitted over 0.5 to 3 times the crossover as well (band)")
    STAGE_ONE_FIT = parser.parse_args(argv).fit
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        print("model: SIGNOFF_DIR names no folder", file=sys.stderr)
        return 1
    status = 1
    try:
        bench(folder)
        status = 0
    except (BenchError, mm.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
    finally:
        # Leave the exit status beside the card, because signoff sim reports a missed row and a
        # failed bench with the same status and make model_grid must tell them apart.
        with open(os.path.join(folder, STATUS), "w") as handle:
            handle.write(f"{status}\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
