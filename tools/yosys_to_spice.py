#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a SPICE subcircuit."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

SCRIPT = "tools/yosys_to_spice.py"
RAILS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# rails, and the names ngspice takes as ground
RESERVED = {"0", "gnd", "vdd", "vss"}


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error.strerror}")

    # join continuation lines
    statements = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and statements:
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)

    cells = {}
    for statement in statements:
        fields = statement.split()
        if fields[0].lower() != ".subckt":
            continue
        if len(fields) < 2:
            raise NetlistError(f"{path}: .subckt line without a name")
        pins = [field for field in fields[2:] if "=" not in field and field.lower() != "params:"]
        cells[fields[1].lower()] = pins
    if not cells:
        raise NetlistError(f"{path} defines no subcircuits")
    return cells


def load_module(path, top):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")
    try:
        design = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not valid JSON: {error}")
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or not modules:
        raise NetlistError(f"{path} has no modules")

    if top is None:
        tops = [name for name, module in modules.items()
                if _attribute_set(module.get("attributes", {}).get("top"))]
        if not tops:
            tops = [name for name, module in modules.items()
                    if not _attribute_set(module.get("attributes", {}).get("blackbox"))]
        if len(tops) != 1:
            raise NetlistError(f"{path}: cannot tell the top module, give --top")
        top = tops[0]
    module = modules.get(top)
    if not isinstance(module, dict):
        raise NetlistError(f"{path} has no module {top}")
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key, {}), dict):
            raise NetlistError(f"{path}: module {top} has a malformed '{key}' entry")
    return top, module, modules


def _attribute_set(value):
    if value is None:
        return False
    if isinstance(value, str):
        return value.strip("0") != ""
    return bool(value)


def sanitize(name):
    name = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    if not name or name[0].isdigit():
        name = "n" + name
    return name


def hdl_indices(entry, width):
    offset = int(entry.get("offset", 0))
    if _attribute_set(entry.get("upto")):
        return [offset + width - 1 - k for k in range(width)]
    return [offset + k for k in range(width)]


class Namer:
    def __init__(self):
        self.used = set(RESERVED)
        self.nets = {}

    def claim(self, name):
        if name.lower() in self.used:
            return False
        self.used.add(name.lower())
        return True

    def unique(self, base):
        if self.claim(base):
            return base
        for suffix in range(2, 10000):
            candidate = f"{base}_{suffix}"
            if self.claim(candidate):
                return candidate
        raise NetlistError(f"cannot find a free node name for {base}")


def name_nets(module):
    namer = Namer()
    port_nodes = []

    # ports keep their own names
    for port, entry in module.get("ports", {}).items():
        bits = entry.get("bits")
        if not isinstance(bits, list) or not bits:
            raise NetlistError(f"port {port} has no bits")
        indices = hdl_indices(entry, len(bits))
        for bit, index in reversed(list(zip(bits, indices))):
            if not isinstance(bit, int):
                raise NetlistError(f"port {port} is tied to constant {bit!r}, which a subcircuit port cannot be")
            if bit in namer.nets:
                raise NetlistError(f"port {port} shares a net with port {namer.nets[bit]}")
            node = sanitize(port if len(bits) == 1 else f"{port}_{index}")
            if not namer.claim(node):
                raise NetlistError(f"port {port} gives node {node}, which is already in use")
            namer.nets[bit] = node
            port_nodes.append(node)

    # named wires, visible and short names first
    netnames = module.get("netnames", {})

    def preference(item):
        name, entry = item
        return (_attribute_set(entry.get("hide_name")), name.startswith("_"), name)

    for name, entry in sorted(netnames.items(), key=preference):
        bits = entry.get("bits", [])
        if not isinstance(bits, list):
            raise NetlistError(f"net {name} has malformed bits")
        for bit, index in zip(bits, hdl_indices(entry, len(bits))):
            if isinstance(bit, int) and bit not in namer.nets:
                base = sanitize(name if len(bits) == 1 else f"{name}_{index}")
                namer.nets[bit] = namer.unique(base)

    return namer, port_nodes


def pin_direction(cell, pin, modules):
    direction = cell.get("port_directions", {}).get(pin)
    if direction is None:
        model = modules.get(cell.get("type"), {})
        direction = model.get("ports", {}).get(pin, {}).get("direction")
    return direction


def check_drivers(module, modules, namer):
    driven = set()
    for entry in module.get("ports", {}).values():
        if entry.get("direction") != "output":
            driven.update(entry["bits"])

    # A pin of unknown direction counts as a driver, so only sure faults are reported.
    loads = []
    for cell_name, cell in module.get("cells", {}).items():
        for pin, bits in cell.get("connections", {}).items():
            if pin_direction(cell, pin, modules) == "input":
                loads.extend((cell_name, pin, bit) for bit in bits)
            else:
                driven.update(bits)

    for cell_name, pin, bit in loads:
        if isinstance(bit, int) and bit not in driven:
            raise NetlistError(f"pin {pin} of cell {cell_name} is on net {namer.nets.get(bit, bit)}, which nothing drives")
    for port, entry in module.get("ports", {}).items():
        if entry.get("direction") == "output" and not set(entry["bits"]) <= driven:
            raise NetlistError(f"output port {port} is not driven by any cell")


def cell_lines(module, modules, library, library_path, namer):
    lines = []
    instances = Namer()
    for cell_name, cell in module.get("cells", {}).items():
        cell_type = cell.get("type", "")
        pins = library.get(str(cell_type).lower())
        if pins is None:
            raise NetlistError(f"cell {cell_name} is a {cell_type}, which {library_path} does not define")
        connections = cell.get("connections", {})
        instance = instances.unique("X" + sanitize(cell_name))

        known = {pin.upper() for pin in pins}
        for pin in connections:
            if pin.upper() not in known:
                raise NetlistError(f"cell {cell_name} ({cell_type}) connects pin {pin}, which the kit cell does not have")
            if pin.upper() in RAILS:
                raise NetlistError(f"cell {cell_name} ({cell_type}) connects power pin {pin} explicitly")
        by_pin = {pin.upper(): bits for pin, bits in connections.items()}

        nodes = []
        for pin in pins:
            if pin.upper() in RAILS:
                nodes.append(RAILS[pin.upper()])
                continue
            bits = by_pin.get(pin.upper())
            if not bits:
                # An unused output (the spare half of conb_1) is left as its own open node.
                if pin_direction(cell, pin, modules) == "output":
                    nodes.append(namer.unique(f"{instance[1:]}_{pin}_open"))
                    continue
                raise NetlistError(f"pin {pin} of cell {cell_name} ({cell_type}) is unconnected")
            if not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({cell_type}) must have exactly one bit")
            bit = bits[0]
            if isinstance(bit, int):
                if bit not in namer.nets:
                    namer.nets[bit] = namer.unique(f"n{bit}")
                nodes.append(namer.nets[bit])
            elif bit in CONSTANTS:
                nodes.append(CONSTANTS[bit])
            else:
                raise NetlistError(f"pin {pin} of cell {cell_name} ({cell_type}) is driven by {bit!r}")
        lines.append(" ".join([instance, *nodes, str(cell_type)]))
    return lines


def reorder_ports(port_nodes, reference_path, top):
    _, reference, _ = load_module(reference_path, top)
    _, order = name_nets(reference)
    if sorted(order) != sorted(port_nodes):
        missing = sorted(set(order) - set(port_nodes))
        extra = sorted(set(port_nodes) - set(order))
        raise NetlistError(f"ports differ from {reference_path}: missing {missing}, extra {extra}")
    return order


def convert(netlist_path, cells_path, top=None, ports_from=None):
    library = read_cell_pins(cells_path)
    top, module, modules = load_module(netlist_path, top)
    namer, port_nodes = name_nets(module)
    if ports_from is not None:
        port_nodes = reorder_ports(port_nodes, ports_from, top)
    check_drivers(module, modules, namer)
    body = cell_lines(module, modules, library, cells_path, namer)
    if not body:
        raise NetlistError(f"module {top} in {netlist_path} has no cells")
    header = f"* generated by {SCRIPT} from {Path(netlist_path).name}, do not edit"
    return "\n".join([
        header,
        " ".join([".subckt", top, *port_nodes, "vdd", "vss"]),
        *body,
        f".ends {top}",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist (write_json)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", help="module to write (default: the one marked top)")
    parser.add_argument("--cells", help="kit cell SPICE file (default: from PDK_ROOT)")
    parser.add_argument("--ports-from", help="Yosys JSON netlist whose port order the subcircuit keeps")
    args = parser.parse_args(argv)

    cells = args.cells
    if cells is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            print("yosys_to_spice: give --cells or set PDK_ROOT", file=sys.stderr)
            return 2
        cells = os.path.join(pdk_root, KIT_CELLS)

    try:
        text = convert(args.netlist, cells, args.top, args.ports_from)
    except NetlistError as error:
        print(f"yosys_to_spice: {error}", file=sys.stderr)
        return 1
    except (AttributeError, KeyError, TypeError, ValueError) as error:
        print(f"yosys_to_spice: {args.netlist} is malformed ({type(error).__name__}: {error})", file=sys.stderr)
        return 1

    try:
        Path(args.output).write_text(text)
    except OSError as error:
        print(f"yosys_to_spice: cannot write {args.output}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
