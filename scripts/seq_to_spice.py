#!/usr/bin/env python3
# Yosys JSON to SPICE netlist writer

import argparse
import json
import os
import re
import sys
import tempfile

import spef

SUPPLY_PINS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    with open(path) as handle:
        text = handle.read()

    # Join continuation lines
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 2 or fields[0].lower() != ".subckt":
            continue
        pins = [field for field in fields[2:] if "=" not in field and field.lower() != "params:"]
        cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))


def pick_top(design, top):
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("no modules in the JSON netlist")
    if top is None:
        tops = [name for name, module in modules.items()
                if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
        if len(tops) != 1:
            raise NetlistError(f"cannot tell the top module among {sorted(modules)}")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"top module {top} not in the JSON netlist")
    return top, modules[top]


def order_ports(module, order):
    ports = list(module["ports"])
    if order is None:
        return ports
    if sorted(order) != sorted(ports):
        raise NetlistError(f"port list {order} does not match the netlist ports {ports}")
    return order


def name_nets(module, order=None):
    """Map every bit number to a SPICE node name, ports first."""
    names = {}
    ports = []
    for port in order_ports(module, order):
        info = module["ports"][port]
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} is tied to constant {bit!r}")
            node = spice_name(port if len(bits) == 1 else f"{port}_{index}")
            if bit in names:
                raise NetlistError(f"ports {names[bit]} and {node} share one net")
            names[bit] = node
            ports.append(node)
    if {port.lower() for port in ports} & {pin.lower() for pin in SUPPLY_PINS}:
        raise NetlistError("a logic port is named like a supply")

    # Prefer public wire names, then numbered nets. SPICE node names ignore case.
    used = {name.lower() for name in [*names.values(), *SUPPLY_PINS]}
    for wire, info in sorted(module.get("netnames", {}).items()):
        if info.get("hide_name", 0):
            continue
        bits = info["bits"]
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            node = spice_name(wire if len(bits) == 1 else f"{wire}_{index}")
            if node.lower() in used:
                continue
            names[bit] = node
            used.add(node.lower())
    return ports, names, used


def net_of(names, used, bit, where):
    if not isinstance(bit, int):
        raise NetlistError(f"{where} is tied to constant {bit!r}, tie cells missing")
    if bit not in names:
        node = f"n{bit}"
        while node.lower() in used:
            node += "_"
        names[bit] = node
        used.add(node.lower())
    return names[bit]


def wire_loads(module, names, used_bits, capacitances):
    """One capacitor to VSS for each net, from the totals of a SPEF keyed by the netlist's wire names."""
    bits_of = {}
    for wire, info in module.get("netnames", {}).items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            bits_of[wire if len(bits) == 1 else f"{wire}[{index}]"] = bit

    # Sum the nets of one bit, and refuse a net that the netlist does not have
    loads = {}
    for net, capacitance in capacitances.items():
        if net not in bits_of:
            raise NetlistError(f"SPEF net {net} is not in the netlist")
        bit = bits_of[net]
        if not isinstance(bit, int):
            raise NetlistError(f"SPEF net {net} is tied to constant {bit!r}")
        loads[bit] = loads.get(bit, 0.0) + capacitance

    # Require a capacitance on every connected net
    missing = sorted(names[bit] for bit in used_bits if bit not in loads)
    if missing:
        raise NetlistError(f"no SPEF capacitance for net {', '.join(missing)}")
    lines = []
    for bit in sorted(used_bits, key=lambda bit: names[bit].lower()):
        lines.append(f"XC{names[bit]} {names[bit]} VSS cparasitic c={loads[bit] * 1e15:.4g}f")
    return lines


def convert(design, cell_pins, top=None, source="rtl/kd_seq.sv", order=None, capacitances=None, name=None):
    top, module = pick_top(design, top)
    ports, names, used = name_nets(module, order)
    port_bits = {bit for info in module["ports"].values() for bit in info["bits"]}

    instances = []
    used_instances = set()
    used_bits = set(port_bits)
    for number, (cell_name, cell) in enumerate(module.get("cells", {}).items(), start=1):
        kind = cell["type"]
        if kind not in cell_pins:
            raise NetlistError(f"cell {cell_name}: unknown kit cell {kind}")
        connections = cell.get("connections", {})
        kit_pins = cell_pins[kind]
        extra = set(connections) - set(kit_pins)
        if extra:
            raise NetlistError(f"cell {cell_name} ({kind}): unknown pins {sorted(extra)}")

        nodes = []
        for pin in kit_pins:
            if pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"cell {cell_name} pin {pin} has {len(bits)} bits")
                nodes.append(net_of(names, used, bits[0], f"cell {cell_name} pin {pin}"))
                used_bits.add(bits[0])
            elif pin in SUPPLY_PINS:
                nodes.append(pin)
            else:
                raise NetlistError(f"cell {cell_name} ({kind}): pin {pin} not connected")

        label = spice_name(cell_name) if not cell.get("hide_name", 0) else str(number)
        instance = f"X{label}"
        while instance.lower() in used_instances:
            instance += "_"
        used_instances.add(instance.lower())
        instances.append(f"{instance} {' '.join(nodes)} {kind}")

    # Lump each routed net's capacitance to VSS
    loads = []
    if capacitances is not None:
        loads = ["", "* net capacitances", *wire_loads(module, names, used_bits, capacitances)]

    name = name or top
    lines = [
        f"* Generated by scripts/seq_to_spice.py from {source}, do not edit",
        "",
        f".subckt {name} {' '.join(ports + list(SUPPLY_PINS))}",
        *instances,
        *loads,
        f".ends {name}",
        "",
    ]
    return "\n".join(lines), len(instances)


def main(argv=None):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("json", help="Yosys JSON netlist")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--cells", default=f"{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                        help="kit cell SPICE library that sets the pin order")
    parser.add_argument("--top", help="top module (default: the one marked top)")
    parser.add_argument("--source", default="rtl/kd_seq.sv", help="RTL named in the header line")
    parser.add_argument("--ports", help="comma-separated port order (default: the order in the JSON)")
    parser.add_argument("--spef", help="SPEF whose net totals are lumped to VSS, one capacitor a net")
    parser.add_argument("--name", help="subcircuit name (default: the top module's)")
    args = parser.parse_args(argv)
    order = args.ports.split(",") if args.ports else None

    try:
        cell_pins = read_cell_pins(args.cells)
        with open(args.json) as handle:
            design = json.load(handle)
        capacitances = None
        if args.spef:
            with open(args.spef) as handle:
                capacitances = spef.net_capacitances(handle.read())
        text, count = convert(design, cell_pins, args.top, args.source, order, capacitances, args.name)
    except (OSError, ValueError, KeyError, TypeError, NetlistError, spef.SpefError) as error:
        print(f"seq_to_spice: error: {error}", file=sys.stderr)
        return 1

    # Write through a temporary file so a failed run leaves no partial netlist
    directory = os.path.dirname(os.path.abspath(args.output))
    os.makedirs(directory, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=directory, delete=False) as handle:
        handle.write(text)
    os.replace(handle.name, args.output)
    loads = f" and {len(capacitances)} net capacitances" if capacitances is not None else ""
    print(f"seq_to_spice: wrote {count} cells{loads} to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
