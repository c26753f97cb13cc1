#!/usr/bin/env python3
"""Kudzu-drive settling of every step between codes, by the model"""

import argparse
import os
import shutil
import subprocess
import sys
import time as clock
from multiprocessing import Pool

import model_bench as mb
import model_measure as mm

CONFIG = "signoff/kudzu.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CHUNK = 504
RESOLUTION_PCT = 0.01


class GridError(Exception):
    pass


def progress(text):
    print(f"model_grid: {text}", flush=True)


# Card of one corner from the model bench

def read_status(path):
    """Exit status that the model bench left in its run folder."""
    if not os.path.isfile(path):
        raise GridError(f"the model bench left no exit status ({path})")
    with open(path) as handle:
        text = handle.read().strip()
    try:
        return int(text)
    except ValueError:
        raise GridError(f"unparsed exit status in {path}: {text!r}") from None


def read_loop_misses(path):
    """Count of loop levels where the model is apart from the transistors, as the model bench left it."""
    if not os.path.isfile(path):
        raise GridError(f"the model bench left no loop check ({path})")
    with open(path) as handle:
        text = handle.read().strip()
    name, _, value = text.partition("=")
    try:
        if name.strip() != "loop_misses":
            raise ValueError
        misses = int(value.strip())
    except ValueError:
        raise GridError(f"unparsed loop check in {path}: {text!r}") from None
    if misses < 0:
        raise GridError(f"unparsed loop check in {path}: {text!r}")
    return misses


def standing_card(run):
    """The card of a model bench run that exited zero and whose loop is within tolerance at every level."""
    status = read_status(os.path.join(run, mb.STATUS))
    if status != 0:
        raise GridError(f"the model bench in {run} exited with {status}")
    misses = read_loop_misses(os.path.join(run, mb.LOOP))
    if misses:
        raise GridError(f"the card in {run} does not stand, its loop is apart from the transistors' "
                        f"at {misses} level{'s' if misses > 1 else ''}")
    card_path = os.path.join(run, "card.txt")
    if not os.path.isfile(card_path):
        raise GridError(f"the model bench left no card in {run}")
    with open(card_path) as handle:
        text = handle.read()
    return text, mm.parse_card(text)


def bench_corner(corner, out):
    folder = os.path.join(out, corner)

    # Remove the last run of this corner, so that a bench that leaves nothing cannot pass off an old card
    shutil.rmtree(folder, ignore_errors=True)
    if os.path.exists(folder):
        raise GridError(f"{corner}: the old run folder {folder} could not be removed")
    command = ["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", folder]
    progress(" ".join(command))
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(out, f"{corner}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    run = os.path.abspath(os.path.join(folder, "spec", "model", corner))
    try:
        _, card = standing_card(run)
    except GridError as error:
        raise GridError(f"{corner}: {error}, see {out}/{corner}.log") from None
    return run, os.path.abspath(os.path.join(folder, "spice")), card


def grid_corner(corner, out, levels):
    started = clock.time()
    run, spice, card = bench_corner(corner, out)
    os.environ["SIGNOFF_HEADER"] = os.path.join(run, "header.spice")
    os.environ["SIGNOFF_NETLIST"] = os.path.join(run, "cells.spice")
    os.environ["SPICE_USERINIT_DIR"] = spice
    steps, errors = mb.run_codes(run, card, mb.grid_levels(levels), name="grid", chunk=CHUNK)
    worst, step, above = mm.worst_code(steps, errors, mb.CODE_LIMIT_PCT)
    progress(f"{corner}: worst {worst:.3g} % on {step[0]:.4f} to {step[1]:.4f} V, {above} above "
             f"{mb.CODE_LIMIT_PCT} %, {clock.time() - started:.0f} s")
    return {"card": card, "steps": steps, "errors": errors, "worst": worst, "step": step, "above": above,
            "seconds": clock.time() - started}


def run_corner(corner, out, levels):
    """Grid of one corner, or the reason it failed."""
    try:
        return grid_corner(corner, out, levels)
    except (GridError, mb.BenchError, mm.MeasureError) as error:
        progress(f"{corner}: failed, {error}")
        return {"failure": str(error)}


# Tables

def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise GridError("not a git checkout")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def worst_text(error):
    """A worst error in %, or that it lies below the solver's resolution."""
    return f"below {RESOLUTION_PCT:g}" if abs(error) < RESOLUTION_PCT else f"{error:.3g}"


def write_tables(markdown, table, results, levels, commit, command):
    with open(table, "w") as handle:
        handle.write("corner,from_v,to_v,err_pct\n")
        for corner, result in results.items():
            for (before, after), error in zip(result.get("steps", []), result.get("errors", [])):
                handle.write(f"{corner},{before:.5f},{after:.5f},{error:.3g}\n")
    steps = levels * (levels - 1)
    lines = [
        "# Settling of every step between codes",
        "",
        f"The Verilog-A model (model/kd_driver.va) takes every step between the codes of a {levels}-level grid "
        f"from {mb.GRID_RANGE[0]:.2f} to {mb.GRID_RANGE[1]:.2f} V ({steps} steps) at each corner. Each step comes "
        "through the 10 kOhm source with a 1 ns edge and drives the transistor kd_sampler with its switch "
        "closed. The model card of each corner comes from the model bench, which fits it to block runs of "
        "the transistors at that corner with kd_core and kd_boost extracted. The error is read on CS "
        f"{mb.CODE_DELAY * 1e9:.0f} ns after the edge starts, relative to the final value as in the settling "
        "row, and the final value is the mean of the last 5 ns of a 200 ns run.",
        "",
        f"These figures come from the model, not from the transistors. This file and `{os.path.basename(table)}` "
        f"are written by `scripts/model_grid.py` on commit {commit} and are not edited by hand. To make them "
        f"again, run `{command}`. CI runs a {mb.CI_LEVELS}-level subset of the same grid in the model bench, "
        "held by the row all_code_settling.",
        "",
        f"The solver's relative tolerance of 1e-4 resolves about {RESOLUTION_PCT:g} % of a 0.1 to 0.4 V sample, "
        "so a worst error below that is given as below it. It says that every step is far inside "
        f"{mb.CODE_LIMIT_PCT} %, and its own digits are the solver's. The per-step errors in the table beside "
        "this file carry those digits as the runs printed them.",
        "",
        "| corner | gm1 (mS) | fp1 (MHz), q1 | i1 up, down (uA) | Cc (pF), Rz (Ohm) | ip2 (uA) "
        f"| worst error (%) | worst step (V) | steps above {mb.CODE_LIMIT_PCT} % | run time (s) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, result in results.items():
        if "failure" in result:
            lines.append(f"| {corner} | failed: {result['failure']} | | | | | | | | |")
            continue
        card = result["card"]
        lines.append(
            f"| {corner} | {card['gm1'] * 1e3:.3f} | {card['fp1'] / 1e6:.0f}, {card['q1']:.2f} "
            f"| {card['i1_up'] * 1e6:.0f}, {card['i1_dn'] * 1e6:.0f} | {card['cc'] * 1e12:.3f}, {card['rz']:.0f} "
            f"| {card['ip2'] * 1e6:.0f} | {worst_text(result['worst'])} "
            f"| {result['step'][0]:.4f} to {result['step'][1]:.4f} "
            f"| {result['above']} | {result['seconds']:.0f} |")
    lines += [
        "",
        "The card of each corner is in its run folder under the output folder of the grid. The model bench "
        "prints every value of it, with the loop of the model beside the transistors' at OUT = 0.10, 0.25 "
        "and 0.40 V.",
    ]
    with open(markdown, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/model_grid")
    parser.add_argument("--markdown", default="doc/model_grid.md")
    parser.add_argument("--table", default="doc/model_grid.csv")
    parser.add_argument("--levels", type=int, default=mb.GRID_LEVELS)
    parser.add_argument("--corner", nargs="+", default=CORNERS)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    os.makedirs(args.out, exist_ok=True)
    try:
        commit = commit_name()
    except GridError as error:
        progress(str(error))
        return 1

    # Run each corner in a process of its own, because the decks take the corner's files from the environment.
    with Pool(args.jobs) as pool:
        found = pool.starmap(run_corner, [(corner, args.out, args.levels) for corner in args.corner])
    results = dict(zip(args.corner, found))
    failed = [corner for corner, result in results.items() if "failure" in result]

    command = "make model_grid" if args.levels == mb.GRID_LEVELS else f"python3 scripts/model_grid.py --levels {args.levels}"
    write_tables(args.markdown, args.table, results, args.levels, commit, command)
    progress(f"wrote {args.markdown} and {args.table}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
