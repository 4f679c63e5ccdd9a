#!/usr/bin/env python3
"""Write a Yosys JSON netlist of kit standard cells as a SPICE subcircuit."""

import argparse
import json
import re
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}


def read_cell_pins(spice_path):
    pins = {}
    line_text = ""
    with open(spice_path) as handle:
        for raw in handle:
            if raw.startswith("+") and line_text:
                line_text += " " + raw[1:].strip()
                continue
            if line_text:
                fields = line_text.split()
                pins[fields[1]] = fields[2:]
                line_text = ""
            if raw.lower().startswith(".subckt"):
                line_text = raw.strip()
    return pins


def port_nets(module):
    names = {}
    order = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            net = name if len(bits) == 1 else f"{name}{index}"
            if isinstance(bit, str):
                raise SystemExit(f"port {net} is tied to constant {bit}")
            if bit in names:
                raise SystemExit(f"ports {names[bit]} and {net} share one net")
            names[bit] = net
            order.append(net)
    return names, order


def convert(netlist, top, cell_pins, subckt_name, port_order):
    module = netlist["modules"][top]
    names, found_ports = port_nets(module)

    if port_order:
        missing = set(port_order) ^ set(found_ports)
        if missing:
            raise SystemExit(f"port list differs from the netlist: {sorted(missing)}")
        found_ports = port_order

    def net(bit):
        if isinstance(bit, str):
            raise SystemExit(f"constant {bit} left in the netlist, map it to a tie cell")
        return names.get(bit, f"n{bit}")

    lines = [
        f".subckt {subckt_name} " + " ".join(found_ports) + " vdd vss",
        "",
        ".include sg13g2_stdcell.spice",
        "",
    ]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_pins:
            raise SystemExit(f"cell {name} has type {kind}, which the kit's SPICE lacks")
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in cell["connections"]:
                (bit,) = cell["connections"][pin]
                nodes.append(net(bit))
            else:
                raise SystemExit(f"pin {pin} of cell {name} ({kind}) is unconnected")
        label = f"x{index}" if name.startswith("$") else "x_" + re.sub(r"\W", "_", name)
        lines.append(f"{label} " + " ".join(nodes) + f" {kind}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("cells", help="the kit's sg13g2_stdcell.spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="cal_ctrl")
    parser.add_argument("--name", default="cal_ctrl_gates")
    parser.add_argument("--ports", default="", help="subcircuit port order, spaces between")
    args = parser.parse_args()

    with open(args.json) as handle:
        netlist = json.load(handle)
    text = convert(netlist, args.top, read_cell_pins(args.cells), args.name, args.ports.split())
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
