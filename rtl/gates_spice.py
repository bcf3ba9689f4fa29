#!/usr/bin/env python3
import argparse
import json
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}


class NetlistError(Exception):
    pass


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def subcircuit_ports(text):
    """Port list of every subcircuit in a SPICE text, by name."""
    ports = {}
    for line in joined_lines(text):
        tokens = line.split()
        if len(tokens) >= 2 and tokens[0].lower() == ".subckt":
            ports[tokens[1]] = [token for token in tokens[2:] if "=" not in token]
    return ports


def port_bits(module):
    """(node, direction, bit) of every port bit, a bus as name and index, in declaration order."""
    found = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        if len(bits) == 1:
            found.append((name, port["direction"], bits[0]))
            continue
        offset = port.get("offset", 0)
        for position, bit in enumerate(bits):
            index = offset + (len(bits) - 1 - position if port.get("upto") else position)
            found.append((f"{name}{index}", port["direction"], bit))
    return found


def convert(design, top, library, supplies):
    """Subcircuit lines of a mapped Yosys netlist, each cell in the kit's own port order."""
    module = design.get("modules", {}).get(top)
    if module is None:
        raise NetlistError(f"no module {top} in the netlist")

    names = {}
    ports = []
    driven = set()
    for node, direction, bit in port_bits(module):
        if not isinstance(bit, int):
            raise NetlistError(f"port {node} is tied to the constant {bit!r}, with no tie cell")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {node} are one net, with no buffer between them")
        if direction not in ("input", "output"):
            raise NetlistError(f"port {node} is {direction}")
        names[bit] = node
        ports.append(node)
        if direction == "input":
            driven.add(bit)

    instances = []
    read = []
    for index, (cell_name, cell) in enumerate(module.get("cells", {}).items()):
        kind = cell["type"]
        if kind not in library:
            raise NetlistError(f"cell {cell_name} is a {kind}, which the kit's SPICE library does not hold")
        directions = cell.get("port_directions")
        if not directions:
            raise NetlistError(f"cell {cell_name} has no pin directions; read the Liberty before writing the netlist")
        connections = cell.get("connections", {})
        unknown = sorted(set(connections) - set(library[kind]))
        if unknown:
            raise NetlistError(f"cell {cell_name} connects {', '.join(unknown)}, which {kind} does not have")

        nodes = []
        for pin in library[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(supplies[SUPPLY_PINS[pin]])
                continue
            bits = connections.get(pin)
            if bits is None:
                if directions.get(pin) != "output":
                    raise NetlistError(f"input {pin} of cell {cell_name} ({kind}) is not connected")
                # an unused output, such as the free side of a tie cell, gets a net of its own
                nodes.append(f"open{index}_{pin.lower()}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of cell {cell_name} has {len(bits)} bits")
            bit = bits[0]
            if not isinstance(bit, int):
                raise NetlistError(f"pin {pin} of cell {cell_name} is tied to the constant {bit!r}, with no tie cell")
            if directions.get(pin) == "output":
                if bit in driven:
                    raise NetlistError(f"net {names.get(bit, bit)} has two drivers, one of them cell {cell_name}")
                driven.add(bit)
            else:
                read.append((bit, cell_name, pin))
            nodes.append(names.setdefault(bit, f"n{bit}"))
        instances.append(f"x{index} {' '.join(nodes)} {kind}")

    for bit, cell_name, pin in read:
        if bit not in driven:
            raise NetlistError(f"pin {pin} of cell {cell_name} reads net {names[bit]}, which nothing drives")
    for node, direction, bit in port_bits(module):
        if direction == "output" and bit not in driven:
            raise NetlistError(f"output {node} is not driven")

    return ports + [supplies["power"], supplies["ground"]], instances


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="SPICE subcircuit of a Yosys JSON netlist mapped to the kit's "
                                     "standard cells, in the port order of the kit's SPICE library.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("top")
    parser.add_argument("output")
    parser.add_argument("--kit", required=True, help="the kit's standard-cell SPICE library")
    parser.add_argument("--name", help="subcircuit name, default the top module's")
    parser.add_argument("--power", default="vddd", help="node of VPWR and VPB")
    parser.add_argument("--ground", default="vssd", help="node of VGND and VNB")
    parser.add_argument("--match", help="SPICE file whose subcircuit of the same name must have the same ports")
    args = parser.parse_args(argv)
    name = args.name or args.top

    try:
        text = read_text(args.netlist)
        try:
            design = json.loads(text)
        except json.JSONDecodeError as error:
            raise NetlistError(f"{args.netlist} is not JSON: {error}")
        library = subcircuit_ports(read_text(args.kit))
        if not library:
            raise NetlistError(f"{args.kit} holds no subcircuit")
        try:
            ports, instances = convert(design, args.top, library, {"power": args.power, "ground": args.ground})
        except (KeyError, TypeError, AttributeError) as error:
            raise NetlistError(f"{args.netlist} is not a Yosys netlist as expected ({error!r})")
        if args.match:
            wanted = subcircuit_ports(read_text(args.match)).get(name)
            if wanted is None:
                raise NetlistError(f"{args.match} has no subcircuit {name}")
            if wanted != ports:
                raise NetlistError(f"ports differ from {name} in {args.match}:\n  {' '.join(ports)}\n"
                                   f"  {' '.join(wanted)}")
    except NetlistError as error:
        print(f"gates_spice: {error}", file=sys.stderr)
        return 1

    # no input loads or output resistors as in the co-simulation wrapper, because the
    # cells' own gates load the stage buffers and their own transistors drive the pins
    lines = [f"* generated by rtl/gates_spice.py from {args.netlist}",
             f".subckt {name} {' '.join(ports)}"] + instances + [".ends"]
    Path(args.output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
