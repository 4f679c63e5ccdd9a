"""Phase margin of the drawn OTA's common-mode loop, on node x and node y, at both code ends."""

import argparse
import os
import sys

import numpy as np

from faiquad import measure
from faiquad.measure import MeasureError
from faiquad.spicedata import column, read_wrdata

LOOPS = ("x", "y")
CODES = (0, 255)


def loop_margins(directory):
    """Margins as (label, degrees), one for each loop and code."""
    margins = []
    for code in CODES:
        for loop in LOOPS:
            stem = os.path.join(directory, "loop_%s_%d_" % (loop, code))
            voltage = read_wrdata(stem + "v.dat")
            current = read_wrdata(stem + "i.dat")
            freq = column(voltage, "frequency")
            if not np.array_equal(freq, column(current, "frequency")):
                raise MeasureError("sweeps of loop %s at code %d differ" % (loop, code))
            loop_gain = measure.middlebrook(
                column(voltage, "tv_re") + 1j * column(voltage, "tv_im"),
                column(current, "ti_re") + 1j * column(current, "ti_im"),
            )
            margins.append(("node %s code %d" % (loop, code), measure.phase_margin_deg(freq, loop_gain)))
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
