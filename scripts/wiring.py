#!/usr/bin/env python3
# Extracted wiring of the drawn blocks

import argparse
import re
import sys

# Wire loads that each schematic carried, in fF (the block's own plus kd_opamp's on the same net)
SCHEMATIC_FF = {
    "kd_core": {
        "F1": 5.0, "F2": 5.0, "CG1": 5.0, "CG2": 5.0, "G": 5.0, "O1": 20.0,
        "T": 10.0, "XP": 5.0, "XN": 5.0,
    },
    "kd_boost": {
        "F1": 5.0, "F2": 5.0, "CG1": 5.0, "CG2": 5.0,
        "BT1": 3.0, "BT2": 3.0, "BD1": 3.0, "BD2": 3.0, "RG": 3.0, "REF": 5.0,
    },
}
BUDGET_NETS = {
    "kd_core": ["F1", "F2", "CG1", "CG2", "G", "O1"],
    "kd_boost": ["F1", "F2", "CG1", "CG2", "BD1", "BD2", "REF"],
}

# Nets that join the two blocks, where kd_opamp carried one 5 fF load for both sides
SHARED_NETS = ["F1", "F2", "CG1", "CG2"]
SHARED_FF = 5.0

VALUE = re.compile(r"^([0-9.]+(?:e[-+]?[0-9]+)?)(f|p|n|a)?f?$", re.IGNORECASE)
SCALE_FF = {None: 1e15, "f": 1.0, "p": 1e3, "n": 1e6, "a": 1e-3}


def parse_value(text):
    match = VALUE.match(text.strip())
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    number = float(match.group(1))
    unit = match.group(2).lower() if match.group(2) else None
    return number * SCALE_FF[unit]


# Name the drawn block that a netlist holds
def find_cell(text):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] in SCHEMATIC_FF:
            return words[1]
    raise ValueError(f"no subcircuit of a drawn block ({', '.join(SCHEMATIC_FF)}) in the netlist")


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


def report(totals, cell="kd_core"):
    lines = [f"{'net':6s} {'extracted fF':>13s} {'schematic fF':>13s}"]
    over = []
    for net, load in SCHEMATIC_FF[cell].items():
        value = totals.get(net, 0.0)
        mark = ""
        if value > load:
            mark = "  over"
            if net in BUDGET_NETS[cell]:
                over.append(net)
        lines.append(f"{net:6s} {value:13.2f} {load:13.2f}{mark}")
    return lines, over


# Add both blocks' wiring on the nets that join them
def shared(blocks):
    lines = [f"{'net':6s} {'both blocks fF':>15s} {'kd_opamp fF':>12s}"]
    sums = {}
    for net in SHARED_NETS:
        sums[net] = sum(totals.get(net, 0.0) for totals in blocks.values())
        lines.append(f"{net:6s} {sums[net]:15.2f} {SHARED_FF:12.2f}")
    return lines, sums


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the extracted wiring capacitance of the drawn blocks' nets")
    parser.add_argument("netlists", nargs="*", default=["build/extracted/kd_core.spice"])
    parser.add_argument("--strict", action="store_true", help="fail when a budget net exceeds its schematic load")
    args = parser.parse_args(argv)

    blocks = {}
    failed = False
    for path in args.netlists:
        try:
            with open(path) as handle:
                text = handle.read()
            cell = find_cell(text)
            if cell in blocks:
                raise ValueError(f"{cell} given twice")
            blocks[cell] = wiring(text, cell)
        except (OSError, ValueError) as error:
            print(f"wiring: {path}: {error}", file=sys.stderr)
            return 2

        print(f"wiring: {cell} in {path}")
        lines, over = report(blocks[cell], cell)
        print("\n".join(lines))
        prefix = "wiring_" if cell == "kd_core" else f"wiring_{cell[3:]}_"
        for net in BUDGET_NETS[cell]:
            print(f"{prefix}{net.lower()}_ff = {blocks[cell].get(net, 0.0):.3f}")
        if over:
            print(f"wiring: {cell} over the schematic's load: {' '.join(over)}")
            failed = True

    if len(blocks) > 1:
        print("wiring: nets between the blocks")
        lines, sums = shared(blocks)
        print("\n".join(lines))
        for net, value in sums.items():
            print(f"wiring_shared_{net.lower()}_ff = {value:.3f}")
    if failed and args.strict:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
