#!/usr/bin/env python3
"""Kudzu-drive results tables"""

import argparse
import csv
import glob
import json
import math
import os
import re
import sys
import tomllib


class ResultsError(Exception):
    pass


VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
SIGMA_WHERE = re.compile(r"^(\w+), (\w+) of (\d+) samples$")
VIEWS = {"model": "model", "logic": "RTL", "flow": "routed"}

# Figures under the solver's resolution, which are printed as below it: the model's settling error
# after 50 ns in % of a 0.1 to 0.4 V sample, where reltol = 1e-4 resolves about 0.01 %
RESOLUTION = {"all_code_settling": 0.01}


# Configuration

def read_config(path, root="."):
    """Read a sign-off configuration with its includes into corners, rows and the configuration's name."""
    corners = []
    rows = []

    def load(name, seen):
        full = os.path.join(root, name)
        if full in seen:
            raise ResultsError(f"{name} includes itself")
        if not os.path.isfile(full):
            raise ResultsError(f"no configuration {full}")
        try:
            with open(full, "rb") as handle:
                data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise ResultsError(f"{full}: {error}") from None
        includes = data.get("include", [])
        for included in [includes] if isinstance(includes, str) else includes:
            load(included, seen | {full})
        corners.extend(data.get("corner", []))
        rows.extend(data.get("spec", []))

    load(path, set())
    if not corners:
        raise ResultsError(f"{path}: no corners")
    for row in rows:
        for key in ("name", "figure"):
            if key not in row:
                raise ResultsError(f"{path}: a row has no {key}")
        if "min" not in row and "max" not in row:
            raise ResultsError(f"{path}: row {row['name']} has no limit")
    name = os.path.splitext(os.path.basename(path))[0]
    return corners, rows, name


def row_corners(row, corners):
    """Corners of a row: its own list, the typical corner for a sampled row, or every corner."""
    if "corners" in row:
        return row["corners"]
    if "samples" in row:
        typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
        return typical[:1] or [corners[0]["name"]]
    return [corner["name"] for corner in corners]


# Values of a run

def parse_where(where):
    """Split a values.csv place into its corner, settings, sample number and statistic."""
    match = SIGMA_WHERE.match(where)
    if match:
        return {"corner": match.group(1), "settings": (), "sample": None,
                "statistic": match.group(2), "count": int(match.group(3))}
    fields = where.split()
    if not fields:
        raise ResultsError("empty place")
    corner, rest = fields[0], fields[1:]
    sample = None
    if len(rest) >= 2 and rest[-2] == "sample":
        if not rest[-1].isdigit():
            raise ResultsError(f"sample number {rest[-1]!r}")
        sample = int(rest[-1])
        rest = rest[:-2]
    settings = []
    for field in rest:
        if "=" not in field:
            raise ResultsError(f"unknown field {field!r}")
        settings.append(tuple(field.split("=", 1)))
    return {"corner": corner, "settings": tuple(settings), "sample": sample,
            "statistic": None, "count": None}


def read_values(path):
    """Read spec/values.csv into a list of entries, each a row name, its place and its value."""
    if not os.path.isfile(path):
        raise ResultsError(f"no values file {path}")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise ResultsError(f"{path}: header is not {','.join(VALUE_COLUMNS)}")
    entries = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUE_COLUMNS):
            raise ResultsError(f"{path}:{number}: {len(fields)} fields")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise ResultsError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise ResultsError(f"{path}:{number}: value {value!r}")
        try:
            place = parse_where(where)
        except ResultsError as error:
            raise ResultsError(f"{path}:{number}: {error}") from None
        entries.append({"row": row, "value": number_value, "unit": unit, "netlist": netlist, **place})
    if not entries:
        raise ResultsError(f"{path}: no values")
    return entries


def run_folders(root, bench, corner):
    """Run folders of a bench at a corner, with or without settings and samples."""
    base = os.path.join(root, "spec", bench)
    return sorted(path for path in glob.glob(os.path.join(base, corner + "*"))
                  if os.path.isdir(path)
                  and (os.path.basename(path) == corner or os.path.basename(path)[len(corner)] == "_"))


def read_figures(folder):
    """Figures printed as name = number in a run's logs, the last of each name."""
    logs = [os.path.join(folder, name) for name in ("run.log", "post.log")]
    if not os.path.isfile(logs[0]):
        # a command bench leaves its figures in command.log
        logs = [os.path.join(folder, "command.log")]
    if not os.path.isfile(logs[0]):
        raise ResultsError(f"no run log in {folder}")
    figures = {}
    for log in logs:
        if not os.path.isfile(log):
            continue
        with open(log, errors="replace") as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
    return figures


def cells_view(folder):
    """Say which drawn blocks a run simulated extracted, or that it ran the schematics."""
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise ResultsError(f"no cells.spice in {folder}")
    with open(path) as handle:
        return netlist_view(handle.read().splitlines()) or "schematic"


DRAWN = ["kd_core", "kd_boost"]


def netlist_view(lines):
    """The view of the drawn blocks in a netlist's lines, or None where it holds no kd_core."""
    extracted = []
    found = False
    for number, line in enumerate(lines):
        words = line.lower().split()
        if len(words) < 2 or words[0] != ".subckt" or words[1] not in DRAWN:
            continue
        found = found or words[1] == "kd_core"
        before = lines[number - 1].lower() if number else ""
        if "extracted" in before:
            extracted.append(words[1])
    if not found:
        return None
    if not extracted:
        return "schematic"
    return "extracted " + " and ".join(cell for cell in DRAWN if cell in extracted)


def row_view(root, row, corners):
    bench = row["figure"].split(".")[0]
    views = set()
    for corner in corners:
        for folder in run_folders(root, bench, corner):
            if bench not in VIEWS or os.path.isfile(os.path.join(folder, "cells.spice")):
                views.add(cells_view(folder))
    if bench in VIEWS:
        # Name the transistors that the model was compared with, where its run folder holds them
        if bench == "model" and views:
            return f"model (against {' and '.join(sorted(views))})"
        return VIEWS[bench]
    if not views:
        raise ResultsError(f"row {row['name']} has values but no run folder of bench {bench}")
    return " and ".join(sorted(views))


# Verdicts of the sign-off report

STATUS_WORDS = {"pass": "met", "fail": "unmet", "error": "error"}
STRETCH_NOTE = re.compile(r"^stretch row (\S+), (met|missed)\b[^:]*: (.*)$")


def read_report(path, config_name):
    """Verdict and text of every row that signoff's report.json judged, by row name."""
    if not os.path.isfile(path):
        raise ResultsError(f"no sign-off report {path}")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ResultsError(f"{path}: {error}") from None
    if not isinstance(report, dict) or report.get("name") != config_name:
        raise ResultsError(f"{path} is not a report of {config_name}")
    spec = report.get("checks", {}).get("spec") if isinstance(report.get("checks"), dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ResultsError(f"{path}: no spec check with items")

    # Collect the items, a row's own and its sub-items (ROW/schematic)
    items = {}
    for item in spec["items"]:
        if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
            raise ResultsError(f"{path}: a spec item lacks its name, status or text")
        if item["status"] not in STATUS_WORDS:
            raise ResultsError(f"{path}: item {item['name']} has status {item['status']!r}")
        if item["name"] in items:
            raise ResultsError(f"{path}: item {item['name']} appears twice")
        items[item["name"]] = item

    verdicts = {}
    for name, item in items.items():
        if "/" in name:
            continue
        texts = [item["text"]] + [other["text"] for other_name, other in items.items()
                                  if other_name.startswith(name + "/")]
        verdicts[name] = {"verdict": STATUS_WORDS[item["status"]], "text": "; ".join(texts),
                          "pending": "pending" in item, "stretch": False}

    # Take stretch rows from the check's notes, where signoff lists them
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note) if isinstance(note, str) else None
        if match:
            if match.group(1) in verdicts:
                raise ResultsError(f"{path}: row {match.group(1)} is both an item and a stretch note")
            verdicts[match.group(1)] = {"verdict": "met" if match.group(2) == "met" else "unmet",
                                        "text": match.group(3), "pending": False, "stretch": True}
    return verdicts


def verdict_text(row, verdicts):
    """The verdict cell and signoff's own text for a row."""
    if row["name"] not in verdicts:
        raise ResultsError(f"the sign-off report holds no verdict for row {row['name']}")
    found = verdicts[row["name"]]
    if found["stretch"] != bool(row.get("stretch")):
        raise ResultsError(f"row {row['name']} is judged as {'stretch' if found['stretch'] else 'binding'} "
                           "in the report but not in the configuration")
    verdict = found["verdict"]
    if found["stretch"]:
        verdict += ", gates nothing"
    if found["pending"]:
        verdict += ", pending"
    return verdict, found["text"].replace("|", "\\|")


# Text of figures

def number_text(value, digits=3):
    """Significant figures, with the trailing zeros that carry them."""
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    if magnitude < -4 or magnitude > 5:
        return f"{value:.{digits}g}"
    decimals = max(0, digits - 1 - magnitude)
    return f"{round(value, decimals):.{decimals}f}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return with_unit(f"{row['min']:g} to {row['max']:g}", unit)
    if "min" in row:
        return with_unit(f"at least {row['min']:g}", unit)
    return with_unit(f"at most {row['max']:g}", unit)


def settings_text(settings):
    words = []
    for name, value in settings:
        if name == "temp":
            words.append(f"{value} C")
        elif name in ("vdd", "dvdd"):
            words.append(f"{name.upper()} {value} V")
        else:
            words.append(f"{name} {value}")
    return ", ".join(words)


def row_label(row):
    label = row["name"]
    at = row.get("at", {})
    if at:
        order = ["temp", "vdd", "dvdd"]
        keys = sorted(at, key=lambda key: (order.index(key) if key in order else len(order), key))
        label += " (" + settings_text([(key, f"{at[key]:g}") for key in keys]) + ")"
    if row.get("stretch"):
        label += " (stretch)"
    return label


def corner_cell(row, entries):
    """Text of one row's values at one corner."""
    unit = row.get("unit", "")
    statistic = [entry for entry in entries if entry["statistic"]]
    samples = [entry for entry in entries if entry["sample"] is not None]
    nominal = [entry for entry in entries if entry["sample"] is None and not entry["statistic"]]
    if statistic:
        if len(statistic) > 1 or samples or nominal:
            raise ResultsError(f"row {row['name']}: a statistic mixed with other values")
        entry = statistic[0]
        return f"{with_unit(number_text(entry['value']), unit)} ({entry['statistic']} of {entry['count']})"
    if samples:
        if nominal:
            raise ResultsError(f"row {row['name']}: samples mixed with a nominal value")
        numbers = sorted({entry["sample"] for entry in samples})
        if len(numbers) != len(samples):
            raise ResultsError(f"row {row['name']}: a sample appears twice")
        values = [entry["value"] for entry in samples]
        return f"{number_text(min(values))} to {with_unit(number_text(max(values)), unit)} ({len(samples)})"
    if len(nominal) != 1:
        raise ResultsError(f"row {row['name']}: {len(nominal)} nominal values at one corner")
    value = nominal[0]["value"]
    floor = RESOLUTION.get(row["name"])
    if floor is not None and abs(value) < floor:
        return f"below {with_unit(number_text(floor, 1), unit)}"
    return with_unit(number_text(value), unit)


def spec_table(root, config, run_label=None, project=".", report=None):
    corner_list, rows, config_name = read_config(config, project)
    corners = [corner["name"] for corner in corner_list]
    entries = read_values(os.path.join(root, "spec", "values.csv"))
    verdicts = read_report(report or os.path.join(root, "report.json"), config_name)

    # Check that every value belongs to a row and a corner of the configuration
    names = {row["name"] for row in rows}
    for entry in entries:
        if entry["row"] not in names:
            raise ResultsError(f"values.csv holds row {entry['row']}, which the configuration lacks")
        if entry["corner"] not in corners:
            raise ResultsError(f"values.csv holds corner {entry['corner']}, which the configuration lacks")

    lines = []
    if run_label:
        lines += [f"Figures from {run_label}.", ""]
    lines.append("| row | view | limit | " + " | ".join(corners) + " | verdict | sign-off report |")
    lines.append("|---" * (len(corners) + 5) + "|")
    for row in rows:
        where = row_corners(row, corner_list)
        cells = []
        found = False
        for corner in corners:
            here = [entry for entry in entries if entry["row"] == row["name"] and entry["corner"] == corner]
            if corner not in where:
                if here:
                    raise ResultsError(f"row {row['name']} has values at {corner}, outside its corners")
                cells.append("")
            elif not here:
                cells.append("not run")
            else:
                found = True
                cells.append(corner_cell(row, here))
        if found:
            view = row_view(root, row, where)
        else:
            view = VIEWS.get(row["figure"].split(".")[0], "")
        verdict, text = verdict_text(row, verdicts)
        lines.append(f"| {row_label(row)} | {view} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {verdict} | {text} |")
    return "\n".join(lines)


def figure_table(root, config, bench, names, run_label=None, project=".", digits=3):
    corners = [corner["name"] for corner in read_config(config, project)[0]]
    lines = []
    if run_label:
        lines += [f"Figures from {run_label}.", ""]
    lines.append("| figure | " + " | ".join(corners) + " |")
    lines.append("|---" * (len(corners) + 1) + "|")
    columns = {}
    ran = False
    for corner in corners:
        folder = os.path.join(root, "spec", bench, corner)
        if not os.path.isdir(folder):
            columns[corner] = None
            continue
        ran = True
        columns[corner] = read_figures(folder)
        for name in names:
            if name not in columns[corner]:
                raise ResultsError(f"{folder}: no figure {name}")
    if not ran:
        raise ResultsError(f"no run folder of bench {bench} under {os.path.join(root, 'spec')}")
    for name in names:
        cells = ["not run" if columns[corner] is None else number_text(columns[corner][name], digits)
                 for corner in corners]
        lines.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/kudzu.toml")
    parser.add_argument("--run", help="name of the run, printed above the table")
    commands = parser.add_subparsers(dest="command", required=True)

    spec = commands.add_parser("spec", help="every row of the specification at every corner")
    spec.add_argument("root", help="run folder, such as build/signoff/kudzu")
    spec.add_argument("--report", help="signoff's report.json, by default the one in the run folder")

    figures = commands.add_parser("figures", help="figures that a bench prints, at every corner")
    figures.add_argument("root")
    figures.add_argument("bench")
    figures.add_argument("names", nargs="+")
    figures.add_argument("--digits", type=int, default=3, help="significant figures")

    args = parser.parse_args(argv)
    try:
        if args.command == "spec":
            report = args.report or os.path.join(args.root, "report.json")
            print(f"results: reading {os.path.join(args.root, 'spec', 'values.csv')} and {report}", file=sys.stderr)
            print(spec_table(args.root, args.config, args.run, report=report))
        else:
            print(f"results: reading the logs of {args.bench} under {args.root}", file=sys.stderr)
            print(figure_table(args.root, args.config, args.bench, args.names, args.run, digits=args.digits))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
