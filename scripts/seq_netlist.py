#!/usr/bin/env python3
"""Write the gibmix_seq gate netlist as a SPICE subcircuit from Yosys JSON."""

import argparse
import json
import os
import re
import sys

TOP = "gibmix_seq"
KIT = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


class NetlistError(Exception):
    pass


def parse_kit(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read the cell library: {error}")

    subckts = {}
    index = 0
    while index < len(lines):
        words = lines[index].split()
        if not words or words[0].lower() != ".subckt":
            index += 1
            continue
        start = index
        pins = words[2:]
        index += 1
        while index < len(lines) and lines[index].startswith("+"):
            pins += lines[index][1:].split()
            index += 1
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            index += 1
        if index == len(lines):
            raise NetlistError(f"{words[1]} has no .ends in the cell library")
        subckts[words[1]] = (pins, lines[start:index + 1])
        index += 1
    return subckts


def instances_in(body):
    # subcircuit names used by X lines, continuation lines included
    statements = []
    for line in body[1:-1]:
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    names = set()
    for statement in statements:
        words = statement.split()
        if words and words[0][0] in "xX":
            names.add([word for word in words if "=" not in word][-1])
    return names


def node_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


def expect(condition, message):
    if not condition:
        raise NetlistError(message)


def build(design, kit):
    expect(isinstance(design, dict) and isinstance(design.get("modules"), dict),
           "input is not a Yosys JSON netlist")
    module = design["modules"].get(TOP)
    expect(isinstance(module, dict), f"module {TOP} not found in the input")
    ports = module.get("ports")
    cells = module.get("cells")
    netnames = module.get("netnames", {})
    expect(isinstance(ports, dict) and isinstance(cells, dict)
           and isinstance(netnames, dict), f"module {TOP} is malformed")

    # port nodes
    names = {}
    used = {"VDD", "VSS"}
    header = []
    for port, info in ports.items():
        bits = info.get("bits") if isinstance(info, dict) else None
        expect(isinstance(bits, list) and bits, f"port {port} is malformed")
        for position, bit in enumerate(bits):
            expect(isinstance(bit, int), f"port {port} is tied to a constant")
            label = port.upper() if len(bits) == 1 else f"{port.upper()}_{position}"
            label = node_name(label)
            expect(label not in used, f"port node {label} is used twice")
            if bit in names:
                raise NetlistError(f"port {port} shares a net with another port")
            names[bit] = label
            used.add(label)
            header.append(label)

    # internal nodes, named after public wires where possible
    for net, info in netnames.items():
        expect(isinstance(info, dict) and isinstance(info.get("bits"), list),
               f"net {net} is malformed")
    for net, info in sorted(netnames.items(), key=lambda item: item[1].get("hide_name", 1)):
        bits = info["bits"]
        for position, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            label = node_name(net if len(bits) == 1 else f"{net}_{position}")
            if info.get("hide_name", 1) or label in used:
                label = f"n{bit}"
            expect(label not in used, f"node {label} is used twice")
            names[bit] = label
            used.add(label)

    # instances
    lines = []
    kinds = []
    labels = set()
    for number, (cell, info) in enumerate(cells.items()):
        expect(isinstance(info, dict), f"cell {cell} is malformed")
        kind = info.get("type")
        connections = info.get("connections")
        expect(isinstance(kind, str) and isinstance(connections, dict),
               f"cell {cell} is malformed")
        expect(kind in kit, f"cell {cell} has type {kind}, which is not in the cell library")
        pins = kit[kind][0]
        for pin in connections:
            expect(pin in pins and pin not in SUPPLY,
                   f"cell {cell} ({kind}) has unknown port {pin}")
        nodes = []
        for pin in pins:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = connections.get(pin)
            expect(bits is not None, f"cell {cell} ({kind}) port {pin} is unconnected")
            expect(isinstance(bits, list) and len(bits) == 1,
                   f"cell {cell} ({kind}) port {pin} is not a single bit")
            bit = bits[0]
            expect(isinstance(bit, int),
                   f"cell {cell} ({kind}) port {pin} is tied to constant {bit!r}")
            if bit not in names:
                names[bit] = f"n{bit}"
            nodes.append(names[bit])
        label = node_name(cell) if not info.get("hide_name", 1) else f"{number}"
        expect(label not in labels, f"instance name X{label} is used twice")
        labels.add(label)
        lines.append(f"X{label} {' '.join(nodes)} {kind}")
        if kind not in kinds:
            kinds.append(kind)

    # library subcircuits, with any cell they instantiate
    pending = list(kinds)
    needed = []
    while pending:
        kind = pending.pop(0)
        if kind in needed:
            continue
        needed.append(kind)
        pending += sorted(name for name in instances_in(kit[kind][1]) if name in kit)

    text = [
        f"* generated by scripts/seq_netlist.py from the Yosys netlist of {TOP}",
        "",
        f".subckt {TOP} {' '.join(header)} VDD VSS",
        *lines,
        ".ends",
    ]
    for kind in sorted(needed):
        text += ["", *kit[kind][1]]
    return "\n".join(text) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json", help="netlist written by the Yosys write_json command")
    parser.add_argument("spice", help="SPICE file to write")
    arguments = parser.parse_args()

    try:
        root = os.environ.get("PDK_ROOT")
        expect(root, "PDK_ROOT is not set")
        kit = parse_kit(os.path.join(root, KIT))
        try:
            with open(arguments.json) as handle:
                design = json.load(handle)
        except (OSError, ValueError) as error:
            raise NetlistError(f"cannot read {arguments.json}: {error}")
        try:
            text = build(design, kit)
        except (AttributeError, KeyError, TypeError) as error:
            raise NetlistError(f"{arguments.json} is malformed ({error!r})")
    except NetlistError as error:
        sys.exit(f"seq_netlist: {error}")

    with open(arguments.spice, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
