"""Reduce an extracted netlist for simulation: resistor bodies joined, transistor fingers merged.

Magic extracts the poly under each resistor's salicide block as a net of its own that only
capacitors reach, and the simulation would carry it as a floating node held by 1e15 ohm, which
costs gmin stepping at every operating point. Each body is handed to the resistor whose
terminals couple to it most, and its capacitors are split between the two terminals. The
parallel fingers that the layout draws for one transistor are merged back into one device,
because the simulation time follows the device count. Series resistor segments stay as drawn:
the kit's model puts a segment's body capacitance at its two ends, so joining the segments of a
4 Mohm sense resistor would move that capacitance off the resistor's length and hide how slowly
the body charge settles after a wake.
"""

import argparse
import collections
import re
import sys

RESISTORS = ("rppd", "rhigh", "rsil")
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class Device:
    def __init__(self, fields):
        self.name = fields[0]
        words = [field for field in fields[1:] if "=" not in field]
        self.nets = words[:-1]
        self.model = words[-1]
        self.params = collections.OrderedDict()
        for field in fields[1:]:
            if "=" in field:
                key, value = field.split("=", 1)
                self.params[key] = value

    def line(self):
        params = " ".join("%s=%s" % item for item in self.params.items())
        return " ".join([self.name] + self.nets + [self.model, params]).rstrip()


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError("cannot read the value %s" % text)
    return float(match[1]) * scale.get(match[2], 1.0)


def parse(lines):
    header = None
    devices, capacitors = [], []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            header = fields
        elif fields[0].lower() == ".ends":
            break
        elif header is None:
            continue
        elif fields[0][0] in "Cc":
            capacitors.append([fields[1], fields[2], number(fields[3])])
        elif fields[0].lower().startswith("rfloat"):
            continue
        elif fields[0][0] in "Xx":
            devices.append(Device(fields))
        else:
            raise ValueError("element %s is not read here" % fields[0])
    if header is None:
        raise ValueError("no .subckt line")
    return header, devices, capacitors


def join_bodies(ports, devices, capacitors):
    touched = {net for device in devices for net in device.nets}
    capacitor_nets = {net for capacitor in capacitors for net in capacitor[:2]}
    bodies = {net for net in capacitor_nets - touched - ports if net != "0"}
    resistors = [tuple(device.nets[:2]) for device in devices if device.model in RESISTORS]
    owner = {}
    for body in bodies:
        coupling = collections.Counter()
        for first, second, value in capacitors:
            if body in (first, second):
                other = second if first == body else first
                for terminals in resistors:
                    if other in terminals:
                        coupling[terminals] += value
        if not coupling:
            raise ValueError("body %s couples to no resistor terminal" % body)
        owner[body] = coupling.most_common(1)[0][0]
    joined = []
    for first, second, value in capacitors:
        ends = [owner.get(net, (net,)) for net in (first, second)]
        share = value / (len(ends[0]) * len(ends[1]))
        joined += [[a, b, share] for a in ends[0] for b in ends[1] if a != b]
    return joined, len(bodies)


def merge_transistors(devices):
    groups = collections.OrderedDict()
    for device in devices:
        if device.model not in TRANSISTORS:
            groups[id(device)] = [device]
            continue
        drain, gate, source, bulk = device.nets
        key = (device.model, device.params.get("l"), frozenset((drain, source)), gate, bulk)
        groups.setdefault(key, []).append(device)
    result = []
    for units in groups.values():
        head = units[0]
        if len(units) > 1:
            width = sum(number(unit.params["w"]) for unit in units)
            fingers = sum(int(unit.params.get("ng", "1")) for unit in units)
            for area, perimeter in (("ad", "pd"), ("as", "ps")):
                for key in (area, perimeter):
                    total = 0.0
                    for unit in units:
                        own = key if unit.nets[0] == head.nets[0] else SWAPPED[key]
                        total += number(unit.params.get(own, "0"))
                    head.params[key] = "%.6g" % total
            head.params["w"] = "%.6gu" % (width * 1e6)
            head.params["ng"] = str(fingers)
        result.append(head)
    return result, len(devices) - len(result)


def reduce(lines):
    header, devices, capacitors = parse(lines)
    ports = set(header[2:])
    capacitors, bodies = join_bodies(ports, devices, capacitors)
    devices = [device for device in devices if len(set(device.nets)) > 1]
    devices, parallel = merge_transistors(devices)

    # capacitors between the same two nets in one element, none across a short
    totals = collections.OrderedDict()
    for first, second, value in capacitors:
        if first != second:
            key = tuple(sorted((first, second)))
            totals[key] = totals.get(key, 0.0) + value
    output = [" ".join(header)]
    output += [device.line() for device in devices]
    output += ["C%d %s %s %.6g" % (index, first, second, value)
               for index, ((first, second), value) in enumerate(totals.items())]
    output.append(".ends %s" % header[1])
    return output, (bodies, parallel)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("source")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    with open(arguments.source) as handle:
        lines = handle.read().splitlines()
    try:
        output, (bodies, parallel) = reduce(lines)
    except (ValueError, KeyError) as error:
        sys.exit("%s: %s" % (arguments.source, error))
    summary = "%d resistor bodies joined, %d parallel units merged" % (bodies, parallel)
    with open(arguments.output, "w") as handle:
        handle.write("* %s reduced from %s by layout/reduce_extracted.py: %s\n"
                     % (output[0].split()[1], arguments.source, summary))
        handle.write("\n".join(output) + "\n")
    print("%s: %s" % (arguments.output, summary))


if __name__ == "__main__":
    main()
