"""Project decks run by the command benches, with signoff's corner header and cells."""

import os
import subprocess

from faiquad.measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STDCELLS = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"
)


def inline(text):
    """Deck text with the project's includes inlined as signoff inlines them, and the kit's cells by full path."""
    lines = []
    for line in text.splitlines(keepends=True):
        words = line.split()
        if len(words) == 2 and words[0] == ".include" and words[1].startswith("$ROOT/"):
            lines.append(include(words[1][len("$ROOT/"):]))
        elif words == [".include", "sg13g2_stdcell.spice"]:
            lines.append(".include %s\n" % STDCELLS)
        else:
            lines.append(line.replace("$ROOT", ROOT))
    return "".join(lines)


def include(name):
    with open(os.path.join(ROOT, name)) as handle:
        return inline(handle.read())


def run_deck(directory, name, deck):
    """Run a deck of the project's own form, its title line first, at signoff's corner."""
    title, _, body = deck.partition("\n")
    with open(os.environ["SIGNOFF_HEADER"]) as handle:
        header = handle.read()
    text = "\n".join([title, header, ".include %s" % os.environ["SIGNOFF_NETLIST"], inline(body), ""])
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    with open(os.path.join(directory, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError("ngspice failed on %s, see %s.log" % (name, name))


def code_parameters(code):
    return " ".join("codebit%d=%d" % (bit, (code >> bit) & 1) for bit in range(8))


def with_code(deck, code):
    """A deck whose .param line of code bits holds the given code."""
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(".param codebit0=")]
    if len(found) != 1:
        raise MeasureError("the deck has %d lines of code bits, not one" % len(found))
    lines[found[0]] = ".param " + code_parameters(code)
    return "\n".join(lines) + "\n"
