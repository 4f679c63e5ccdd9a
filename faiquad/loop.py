"""Phase margin of the drawn OTA's common-mode loop, on node x and node y, at both code ends."""

import argparse
import os
import sys

from faiquad.measure import MeasureError
from faiquad.post import loop_margin

LOOPS = ("x", "y")
CODES = (0, 255)


def loop_margins(directory):
    """Margins as (label, degrees), one for each loop and code."""
    margins = []
    for code in CODES:
        for loop in LOOPS:
            stem = os.path.join(directory, "loop_%s_%d_" % (loop, code))
            margins.append(("node %s code %d" % (loop, code), loop_margin(stem)))
    return margins


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        margins = loop_margins(arguments.directory)
    except MeasureError as error:
        print("loop: %s" % error, file=sys.stderr)
        return 1
    for label, margin in margins:
        print("%s: %.2f degrees" % (label, margin))
    for _, margin in margins:
        print("phase_margin_deg = %.6g" % margin)
    return 0


if __name__ == "__main__":
    sys.exit(main())
