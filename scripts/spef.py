#!/usr/bin/env python3
"""Net capacitances from a SPEF file"""

import re
import sys

UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}
SECTIONS = ("*NAME_MAP", "*PORTS", "*POWER_NETS", "*GROUND_NETS", "*D_NET", "*R_NET", "*DEFINE", "*PDEFINE")


class SpefError(Exception):
    pass


def unescape(name):
    """A SPEF name as the netlist writes it: hold_count\\[0\\] is hold_count[0]."""
    return re.sub(r"\\(.)", r"\1", name)


def capacitance_unit(lines):
    for number, line in lines:
        if line.startswith("*C_UNIT"):
            fields = line.split()
            if len(fields) != 3 or fields[2].upper() not in UNITS:
                raise SpefError(f"line {number}: capacitance unit not understood: {line}")
            try:
                scale = float(fields[1])
            except ValueError:
                raise SpefError(f"line {number}: capacitance unit not understood: {line}") from None
            if not scale > 0:
                raise SpefError(f"line {number}: capacitance unit not understood: {line}")
            return scale * UNITS[fields[2].upper()]
    raise SpefError("no *C_UNIT line")


def name_map(lines):
    """{'*12': name} from the *NAME_MAP section."""
    names = {}
    inside = False
    for number, line in lines:
        if line.startswith("*NAME_MAP"):
            inside = True
            continue
        if not inside:
            continue
        if line.startswith(SECTIONS):
            break
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"\*\d+", fields[0]):
            raise SpefError(f"line {number}: name map entry not understood: {line}")
        if fields[0] in names:
            raise SpefError(f"line {number}: {fields[0]} is mapped twice")
        names[fields[0]] = unescape(fields[1])
    return names


def net_capacitances(text):
    """{net: total capacitance in F} from every *D_NET line, with names through the *NAME_MAP."""
    lines = [(number, line.strip()) for number, line in enumerate(text.splitlines(), start=1)]
    lines = [(number, line) for number, line in lines if line and not line.startswith("//")]
    if not lines or not lines[0][1].startswith("*SPEF"):
        raise SpefError("not a SPEF file (no *SPEF line first)")
    unit = capacitance_unit(lines)
    names = name_map(lines)

    # Read each net's total from its *D_NET line
    totals = {}
    for number, line in lines:
        if not line.startswith("*D_NET"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise SpefError(f"line {number}: net line not understood: {line}")
        reference, value = fields[1], fields[2]
        if reference.startswith("*") and reference[1:].isdigit():
            if reference not in names:
                raise SpefError(f"line {number}: {reference} is not in the name map")
            net = names[reference]
        else:
            net = unescape(reference)
        try:
            capacitance = float(value)
        except ValueError:
            raise SpefError(f"line {number}: capacitance {value!r} is not a number") from None
        if not capacitance >= 0 or capacitance == float("inf"):
            raise SpefError(f"line {number}: capacitance {value} of {net} is not a finite positive value")
        if net in totals:
            raise SpefError(f"line {number}: net {net} is given twice")
        totals[net] = capacitance * unit
    if not totals:
        raise SpefError("no *D_NET line")
    return totals


def main(argv):
    if len(argv) != 1:
        print("usage: spef.py FILE", file=sys.stderr)
        return 2
    try:
        with open(argv[0]) as handle:
            totals = net_capacitances(handle.read())
    except (OSError, SpefError) as error:
        print(f"spef: error: {error}", file=sys.stderr)
        return 1
    for net, capacitance in sorted(totals.items()):
        print(f"{net} {capacitance * 1e15:.3f} fF")
    print(f"spef: {len(totals)} nets, {sum(totals.values()) * 1e15:.1f} fF in all")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
