#!/usr/bin/env python3
"""Kudzu-drive crossing runs"""

import argparse
import glob
import os
import re
import subprocess
import sys
import tomllib

CONFIG = "crossings/kudzu_crossings.toml"
BENCHES = ["loop", "boost_loop", "settle", "startup", "idd", "pd"]
EXTRA = ["overshoot_mv", "kick_mv", "i_startup_ua", "dvdd_pd_ua"]

VERDICT = re.compile(r"^row (\w+), (met|missed|not measured)[^:]*: (.*?)(?: at (\w+))?(?:;.*)?$")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class CrossingError(Exception):
    pass


# Parse what signoff sim prints

def verdicts(text):
    """Rows judged in one signoff sim run, as {row: (status, text)}."""
    found = {}
    for line in text.splitlines():
        match = VERDICT.match(line.strip())
        if match:
            name, status, detail = match.group(1), match.group(2), match.group(3)
            value = detail.split(" (")[0] if status != "not measured" else detail
            found[name] = (status, value)
    return found


def figures(paths):
    """Figures printed as 'name = number' in the given logs."""
    found = {}
    for path in paths:
        if not os.path.isfile(path):
            continue
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line.strip())
                if match:
                    found[match.group(1)] = float(match.group(2))
    return found


# Run one corner

def run_corner(corner, out, jobs):
    folder = os.path.join(out, corner)
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "-j", str(jobs), "--out", folder]
    print(f"crossings: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    with open(os.path.join(out, f"{corner}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    judged = verdicts(result.stdout)
    if not judged:
        raise CrossingError(f"{corner}: signoff sim printed no row (exit {result.returncode}), see {out}/{corner}.log")
    # read the nominal runs only; a row with its own temperature runs in pd/CORNER_temp_85
    logs = []
    for bench in BENCHES:
        for name in ("run.log", "post.log"):
            found = glob.glob(os.path.join(folder, "spec", bench, f"{corner}*", name))
            logs += sorted(path for path in found if "_sample_" not in path)
    return judged, figures(logs)


# Write the table

def commit_name():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if head.returncode != 0:
        raise CrossingError("not a git checkout")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    name = head.stdout.strip()
    return name + (" with uncommitted changes" if dirty.stdout.strip() else "")


def describe(corner):
    return (f"{corner['process']}, {corner['vdd']:.2f} V, {corner['temp']} C, "
            f"res {corner.get('res', '-')}, cap {corner.get('cap', '-')}")


def write_table(path, corners, results, commit):
    rows = []
    for judged, _ in results.values():
        rows += [name for name in judged if name not in rows]
    lines = [
        "# Crossing runs",
        "",
        "This table is written by `scripts/crossings.py` (run it with `make crossings`), and is not edited by",
        f"hand. Each block's shortest benches ({', '.join(BENCHES)}) are run with kd_core and kd_boost",
        "extracted, the other blocks as schematics and the routed sequencer in the pd bench, at the crossings",
        "of process, supply, temperature and passives that the four lock corners leave out.",
        f"The command for each corner is `signoff sim {CONFIG} {' '.join(BENCHES)} --corner CORNER`.",
        f"It was made on commit {commit}. The verdicts are signoff's, against the specification's limits and",
        "the project's own rows (headroom, booster loops, gain under mismatch). A row that the lock holds at tt alone (active_current) is printed",
        "here at every crossing as a check. pd_current runs at 85 C at each crossing, as its row asks, and",
        "dc_gain_mismatch gives the least of its 30 fixed-seed mismatch samples.",
        "",
        "| corner | process, supply, temperature, passives |",
        "|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {describe(corner)} |")
    lines += ["", "| row | " + " | ".join(results) + " |", "|---" * (len(results) + 1) + "|"]
    for row in rows:
        cells = []
        for judged, _ in results.values():
            status, value = judged.get(row, ("not run", ""))
            cells.append(f"{value} ({status})" if status in ("met", "missed") else status)
        lines.append(f"| {row} | " + " | ".join(cells) + " |")
    lines += ["", "Figures without a row:", "", "| figure | " + " | ".join(results) + " |",
              "|---" * (len(results) + 1) + "|"]
    for name in EXTRA:
        cells = []
        for _, printed in results.values():
            cells.append(f"{printed[name]:.4g}" if name in printed else "not printed")
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.md")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    args = parser.parse_args(argv)

    with open(CONFIG, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    os.makedirs(args.out, exist_ok=True)
    try:
        commit = commit_name()
        results = {}
        for corner in corners:
            results[corner["name"]] = run_corner(corner["name"], args.out, args.jobs)
            missed = [row for row, (status, _) in results[corner["name"]][0].items() if status != "met"]
            print(f"crossings: {corner['name']} done, not met: {', '.join(missed) or 'none'}", flush=True)
        write_table(args.table, corners, results, commit)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    print(f"crossings: wrote {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
