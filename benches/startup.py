#!/usr/bin/env python3
"""Calibrate, sleep 20 us and 100 us, wake; then wake the analog core from the fully leaked state at the same code."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from faiquad.decks import include, run_deck, with_code  # noqa: E402
from faiquad.measure import MeasureError  # noqa: E402
from faiquad.post import leaked_wake_ns, print_figures, startup_figures  # noqa: E402


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        run_deck(directory, "startup", include("benches/startup.sp"))
        figures, errors = startup_figures(directory)
        if "code" in figures:
            run_deck(directory, "wake_leaked", with_code(include("benches/wake_leaked.sp"), figures["code"]))
            try:
                figures["wake_leaked_ns"] = leaked_wake_ns(directory)
            except MeasureError as error:
                errors.append("wake_leaked_ns: %s" % error)
        else:
            errors.append("wake_leaked_ns: no held code to wake with")
    except MeasureError as error:
        print("startup: %s" % error, file=sys.stderr)
        return 1
    for error in errors:
        print("startup: %s" % error, file=sys.stderr)
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
