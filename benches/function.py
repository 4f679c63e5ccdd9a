#!/usr/bin/env python3
"""Enable, calibrate, pass 1 MHz and reject 30 MHz; then the cutoff of the filter at the code the search held."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from faiquad import measure  # noqa: E402
from faiquad.decks import include, run_deck  # noqa: E402
from faiquad.held import filter_response  # noqa: E402
from faiquad.measure import MeasureError  # noqa: E402
from faiquad.post import function_figures, print_figures  # noqa: E402


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        run_deck(directory, "function", include("benches/function.sp"))
        figures = function_figures(directory)
        freq, gain = filter_response(directory, "held", figures["code"])
        figures["cutoff_mhz"] = measure.cutoff_hz(freq, gain) / 1e6
    except MeasureError as error:
        print("function: %s" % error, file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
