#!/usr/bin/env python3
# Extracted wiring of the drawn core

import argparse
import re
import sys

# Wire loads that the schematic carried, in fF (kd_core's own plus kd_opamp's on the same net)
SCHEMATIC_FF = {
    "F1": 5.0, "F2": 5.0, "CG1": 5.0, "CG2": 5.0, "G": 5.0, "O1": 20.0,
    "T": 10.0, "XP": 5.0, "XN": 5.0,
}
BUDGET_NETS = ["F1", "F2", "CG1", "CG2", "G", "O1"]

VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(f|p|n|a)?f?$", re.IGNORECASE)
SCALE_FF = {None: 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3}


def parse_value(text):
    match = VALUE.match(text.strip())
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    number = float(match.group(1))
    unit = match.group(2).lower() if match.group(2) else None
    return number * SCALE_FF[unit]


# Sum every capacitor on each net of one subcircuit, coupling included
def wiring(text, cell="kd_core"):
    totals = {}
    inside = False
    found = False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise ValueError(f"line {number}: a capacitor needs two nets and a value: {line.strip()}")
        value = parse_value(words[3])
        for net in {words[1].upper(), words[2].upper()}:
            totals[net] = totals.get(net, 0.0) + value
    if not found:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    return totals


def report(totals):
    lines = [f"{'net':6s} {'extracted fF':>13s} {'schematic fF':>13s}"]
    over = []
    for net, load in SCHEMATIC_FF.items():
        value = totals.get(net, 0.0)
        mark = ""
        if value > load:
            mark = "  over"
            if net in BUDGET_NETS:
                over.append(net)
        lines.append(f"{net:6s} {value:13.2f} {load:13.2f}{mark}")
    return lines, over


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the extracted wiring capacitance of kd_core's nets")
    parser.add_argument("netlist", nargs="?", default="build/extracted/kd_core.spice")
    parser.add_argument("--cell", default="kd_core")
    parser.add_argument("--strict", action="store_true", help="fail when a budget net exceeds its schematic load")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            totals = wiring(handle.read(), args.cell)
    except (OSError, ValueError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 2

    print(f"wiring: {args.netlist}")
    lines, over = report(totals)
    print("\n".join(lines))
    for net in BUDGET_NETS:
        print(f"wiring_{net.lower()}_ff = {totals.get(net, 0.0):.3f}")
    if over:
        print(f"wiring: over the schematic's load: {' '.join(over)}")
        if args.strict:
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
