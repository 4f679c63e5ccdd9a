"""Join each resistor body of an extracted netlist to its resistor's terminals.

Magic extracts the poly under a resistor's salicide block as a net of its own that only
capacitors reach, and the simulation then carries it as a floating node held by 1e15 ohm.
Its operating point takes gmin stepping at every run. Each body net is handed to the resistor
whose terminals couple to it most, and its capacitors are split between the two terminals.
"""

import argparse
import collections
import re
import sys

RESISTORS = ("rppd", "rhigh", "rsil")


def parse(lines):
    header = None
    elements = []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            header = fields
        elif fields[0].lower() == ".ends":
            break
        elif header is not None:
            elements.append(fields)
    if header is None:
        raise ValueError("no .subckt line")
    return header, elements


def device_nets(fields):
    nets = [field for field in fields[1:] if "=" not in field]
    return nets[:-1], nets[-1]


def join(lines):
    header, elements = parse(lines)
    ports = set(header[2:])
    reached = collections.defaultdict(set)
    resistors = []
    for fields in elements:
        kind = fields[0][0].upper()
        if kind == "C":
            for net in fields[1:3]:
                reached[net].add("C")
        elif kind == "R" and fields[0].lower().startswith("rfloat"):
            reached[fields[1]].add("C")
        elif kind == "X":
            nets, model = device_nets(fields)
            for net in nets:
                reached[net].add("D")
            if model in RESISTORS:
                resistors.append((nets[0], nets[1]))
        else:
            raise ValueError("element %s is not read here" % fields[0])
    bodies = {net for net, kinds in reached.items() if kinds == {"C"} and net not in ports and net != "0"}

    # coupling of each body to each resistor's terminals
    owner = {}
    for body in bodies:
        coupling = collections.Counter()
        for fields in elements:
            if fields[0][0].upper() == "C" and body in fields[1:3]:
                other = fields[2] if fields[1] == body else fields[1]
                for terminals in resistors:
                    if other in terminals:
                        coupling[terminals] += float(fields[3])
        if not coupling:
            raise ValueError("body %s couples to no resistor terminal" % body)
        owner[body] = coupling.most_common(1)[0][0]

    output = [" ".join(header)]
    for fields in elements:
        kind = fields[0][0].upper()
        if kind == "R" and fields[1] in bodies:
            continue
        if kind == "C" and (fields[1] in bodies or fields[2] in bodies):
            ends = [owner[net] if net in bodies else (net,) for net in fields[1:3]]
            share = float(fields[3]) / (len(ends[0]) * len(ends[1]))
            index = 0
            for first in ends[0]:
                for second in ends[1]:
                    if first != second:
                        output.append("%s_%d %s %s %.6g" % (fields[0], index, first, second, share))
                        index += 1
            continue
        output.append(" ".join(fields))
    output.append(".ends %s" % header[1])
    return output, len(bodies)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    with open(arguments.source) as handle:
        lines = handle.read().splitlines()
    try:
        output, count = join(lines)
    except ValueError as error:
        sys.exit("%s: %s" % (arguments.source, error))
    with open(arguments.output, "w") as handle:
        handle.write("* %s with its %d resistor bodies joined to their terminals, written by layout/join_bodies.py\n"
                     % (re.sub(r"\.spice$", "", arguments.source.split("/")[-1]), count))
        handle.write("\n".join(output) + "\n")
    print("%s: %d resistor bodies joined" % (arguments.output, count))


if __name__ == "__main__":
    main()
