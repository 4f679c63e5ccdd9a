"""Power-down leakage of every analog device: the deck's save list, and the record."""

import argparse
import os
import sys

import numpy as np

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

SECTIONS = ("xfilter.xloops.xsectiona", "xfilter.xloops.xsectionb")
INSTANCES = [("xbias", "bias"), ("xdac", "dac"), ("xreplica", "replica"), ("xotar", "ota"),
             ("xcmfbr", "cmfb"), ("xcomparator", "comparator")]
for section in SECTIONS:
    for name in ("xinput", "xdamping", "xfeedback", "xintegrator"):
        INSTANCES.append(("%s.%s" % (section, name), "ota"))
    for name in ("xcmfbx", "xcmfby"):
        INSTANCES.append(("%s.%s" % (section, name), "cmfb"))

# deck figure of each block, as the record names it
BLOCKS = [("bias", "bias_na"), ("dac", "dac_na"), ("filter, 8 ota and 4 cmfb", "filter_na"),
          ("replica", "replica_na"), ("tuner ota", "tuner_ota_na"), ("tuner cmfb", "tuner_cmfb_na"),
          ("comparator", "comparator_na"), ("analog total", "analog_na")]


def devices(netlist):
    """(instance, model, drain, gate, source, width, length) of every transistor of a cell."""
    found = []
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0][0] not in "Xx":
                continue
            for index, word in enumerate(words):
                if word in MODELS:
                    sizes = dict(w.split("=", 1) for w in words[index + 1:] if "=" in w)
                    found.append((words[0].lower(), word, words[1], words[2], words[3],
                                  sizes.get("w", "?"), sizes.get("l", "?")))
    return found


def probe(path, device):
    return "@n.%s.%s.n%s[ids]" % (path, device[0], device[1])


def write_saves(netlists, target):
    lines = ["* written by benches/leakage/leakage.py from the cell netlists"]
    for path, cell in INSTANCES:
        for device in devices(os.path.join(netlists, cell + ".spice")):
            lines.append(".save %s" % probe(path, device))
    for supply in ("vvbias", "vbiassupply", "vvdac", "vvfilter", "vvreplica", "vvotar", "vvcmfbr",
                   "vvcomparator"):
        lines.append(".save i(%s)" % supply)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def read_ascii_raw(path):
    """Vectors of an ngspice ascii rawfile with one plot."""
    with open(path) as handle:
        text = handle.read().splitlines()
    count = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
    start = text.index("Variables:") + 1
    names = [text[start + index].split()[1] for index in range(count)]
    values = []
    for line in text[text.index("Values:") + 1:]:
        values.extend(float(field) for field in line.split()[-1:] if field)
    points = len(values) // count
    data = np.array(values[:points * count]).reshape(points, count)
    names = [name[2:-1] if name.startswith("i(@") else name for name in names]
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def block_figures(log):
    figures = {}
    with open(log) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 3 and words[1] == "=":
                try:
                    figures[words[0]] = float(words[2])
                except ValueError:
                    pass
    return figures


def write_record(directory, netlists, target, threshold, heading):
    data = read_ascii_raw(os.path.join(directory, "leakage.raw"))
    time = data["time"]
    window = (time >= 300e-9) & (time <= 400e-9)
    rows = []
    for path, cell in INSTANCES:
        for device in devices(os.path.join(netlists, cell + ".spice")):
            name = probe(path, device).lower()
            if name not in data:
                raise SystemExit("leakage: no vector %s" % name)
            current = abs(float(np.mean(data[name][window])))
            rows.append((path, cell, device, current))
    figures = block_figures(os.path.join(directory, "run.log"))
    lines = [heading, "", "block currents from their own supplies, nA", ""]
    for label, key in BLOCKS:
        if key in figures:
            lines.append("%-28s %9.2f" % (label, figures[key]))
    lines += ["", "devices carrying at least %.1f nA (|ids| averaged from 300 to 400 ns)" % threshold, "",
              "%-44s %-12s %-10s %-10s %-10s %-11s %9s" % ("device", "model", "drain", "gate", "source",
                                                           "w/l", "nA")]
    for path, cell, device, current in rows:
        if current * 1e9 >= threshold:
            lines.append("%-44s %-12s %-10s %-10s %-10s %-11s %9.2f" % (
                "%s.%s" % (path, device[0]), device[1], device[2], device[3], device[4],
                "%s/%s" % (device[5], device[6]), current * 1e9))
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=("saves", "record"))
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--output", required=True)
    parser.add_argument("--threshold", type=float, default=0.5)
    parser.add_argument("--heading", default="faiquad power-down leakage")
    arguments = parser.parse_args(argv)
    if arguments.action == "saves":
        write_saves(arguments.netlists, arguments.output)
    else:
        write_record(arguments.directory, arguments.netlists, arguments.output, arguments.threshold,
                     arguments.heading)
    return 0


if __name__ == "__main__":
    sys.exit(main())
