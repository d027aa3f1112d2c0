#!/usr/bin/env python3
"""Write a SPICE subcircuit of standard cells from a Yosys JSON netlist.

Yosys's own write_spice knows nothing of the kit cells' power pins, so this
script takes each cell's port order from the kit's cell SPICE file and ties
VGND and VNB to vss, and VPB and VPWR to vdd. An output pin left open, such as
that of a clock tree's dummy load, gets a net of its own.
"""

import argparse
import json
import re
import sys
from pathlib import Path

POWER_NETS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
SUPPLY_PORTS = ("vdd", "vss")


class NetlistError(Exception):
    pass


def read_cell_ports(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}") from error

    # join continuation lines before reading each .subckt header
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells = {}
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt found in cell library {path}")
    return cells


def read_top_module(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error}") from error
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}") from error

    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{path} has no modules")

    tops = [
        (name, module)
        for name, module in modules.items()
        if isinstance(module, dict) and str(module.get("attributes", {}).get("top", "0")).strip("0")
    ]
    if len(tops) != 1:
        raise NetlistError(f"{path} must mark exactly one top module, found {len(tops)}")
    name, module = tops[0]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {name} in {path} has no '{key}' table")
    return name, module, modules


def cell_pin_directions(modules, cell_type):
    ports = modules.get(cell_type, {}).get("ports") if isinstance(modules.get(cell_type), dict) else None
    if not isinstance(ports, dict):
        return {}
    return {pin: port.get("direction") for pin, port in ports.items() if isinstance(port, dict)}


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_").lower()


def bit_label(name, width, index):
    label = spice_name(name) if width == 1 else f"{spice_name(name)}_{index}"
    # a routed netlist's _11_ would become node 11, and 00 could read as ground
    if label[:1].isdigit():
        label = "n" + label
    return label


def check_bits(bits, where):
    if not isinstance(bits, list) or not bits:
        raise NetlistError(f"{where} is unconnected")
    for bit in bits:
        if isinstance(bit, str):
            raise NetlistError(f"{where} is tied to constant '{bit}'; map constants to tie cells")
        if not isinstance(bit, int):
            raise NetlistError(f"{where} has a malformed bit {bit!r}")


def name_nets(module_name, module):
    nets = {}
    port_names = []
    for name, port in module["ports"].items():
        where = f"port {name} of {module_name}"
        if port.get("direction") not in ("input", "output"):
            raise NetlistError(f"{where} has direction {port.get('direction')!r}")
        bits = port.get("bits")
        check_bits(bits, where)
        for index, bit in enumerate(bits):
            label = bit_label(name, len(bits), index)
            if label in SUPPLY_PORTS:
                raise NetlistError(f"{where} clashes with the supply port {label}")
            if bit in nets:
                raise NetlistError(f"{where} shares its net with port {nets[bit]}; buffer one of them")
            nets[bit] = label
            port_names.append(label)

    # public wire names where Yosys kept them, a numbered name otherwise
    taken = set(nets.values()) | set(SUPPLY_PORTS)
    for name, wire in sorted(module["netnames"].items()):
        if wire.get("hide_name"):
            continue
        bits = wire.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in nets:
                continue
            label = bit_label(name, len(bits), index)
            if label and label not in taken:
                nets[bit] = label
                taken.add(label)
    return nets, port_names


def open_net(instance, pin, nets):
    label = f"open_{instance[1:]}_{spice_name(pin)}"
    taken = set(nets.values())
    while label in taken:
        label += "_"
    nets[("open", instance, pin)] = label
    return label


def port_order(json_path, port_names):
    other_name, other, _ = read_top_module(json_path)
    _, other_ports = name_nets(other_name, other)
    if sorted(other_ports) != sorted(port_names):
        raise NetlistError(f"the ports differ from those of {other_name} in {json_path}")
    return other_ports


def convert(json_path, library_path, origin="synthesised netlist", like=None):
    library = read_cell_ports(library_path)
    module_name, module, modules = read_top_module(json_path)
    nets, port_names = name_nets(module_name, module)
    if like:
        port_names = port_order(like, port_names)

    def net(bit):
        if bit not in nets:
            nets[bit] = f"net{bit}"
        return nets[bit]

    driven = {bit for name, port in module["ports"].items() if port["direction"] == "input" for bit in port["bits"]}
    used = {bit for name, port in module["ports"].items() if port["direction"] == "output" for bit in port["bits"]}

    instances = []
    taken = set()
    for cell_name, cell in module["cells"].items():
        cell_type = cell.get("type", "")
        if cell_type.startswith("$"):
            raise NetlistError(f"cell {cell_name} is an unmapped Yosys primitive {cell_type}")
        if cell_type not in library:
            raise NetlistError(f"cell {cell_name} has type {cell_type}, which the cell library does not contain")
        connections = cell.get("connections", {})
        directions = {**cell_pin_directions(modules, cell_type), **cell.get("port_directions", {})}
        for pin in connections:
            if pin not in library[cell_type]:
                raise NetlistError(f"cell {cell_name} ({cell_type}) connects pin {pin}, which the library cell lacks")

        instance = "x" + spice_name(cell_name)
        if instance in taken:
            instance = f"{instance}_{len(instances)}"
        taken.add(instance)

        pins = []
        for pin in library[cell_type]:
            if pin in POWER_NETS:
                pins.append(POWER_NETS[pin])
                continue
            bits = connections.get(pin)
            where = f"pin {pin} of cell {cell_name} ({cell_type})"
            if not bits and directions.get(pin) == "output":
                pins.append(open_net(instance, pin, nets))
                continue
            check_bits(bits, where)
            if len(bits) != 1:
                raise NetlistError(f"{where} has {len(bits)} bits")
            pins.append(net(bits[0]))
            if directions.get(pin) == "output":
                if bits[0] in driven:
                    raise NetlistError(f"{where} drives a net that already has a driver")
                driven.add(bits[0])
            else:
                used.add(bits[0])

        instances.append(f"{instance} {' '.join(pins)} {cell_type}")

    floating = sorted(nets[bit] for bit in used - driven if bit in nets)
    if floating:
        raise NetlistError(f"nets with no driver: {', '.join(floating)}")

    header = f".subckt {module_name} {' '.join(SUPPLY_PORTS + tuple(port_names))}"
    lines = [
        f"* generated by tools/yosys_to_spice.py from the {origin} {Path(json_path).name}",
        header,
        *instances,
        f".ends {module_name}",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("library", help="kit cell SPICE file, for the port order")
    parser.add_argument("--origin", default="synthesised netlist",
                        help="what the JSON netlist is, for the header line (default: %(default)s)")
    parser.add_argument("--like", metavar="JSON",
                        help="netlist whose top module gives the order of the ports")
    arguments = parser.parse_args(argv)
    try:
        text = convert(arguments.netlist, arguments.library, arguments.origin, arguments.like)
    except NetlistError as error:
        print(f"yosys_to_spice: error: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
