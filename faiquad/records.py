"""Figures of the recorded runs: the replica's decision point against duty cycle, and the comparator's offset."""

import argparse
import os
import sys

import numpy as np

from faiquad.measure import MeasureError, rising_edges
from faiquad.spicedata import column, read_wrdata

TRIALS = 8
SETTLING_TRIALS = 2
# the comparator's latch fires about 27 ns after strobe at tt, so the held value is read just before
HOLD_DELAY = 20e-9
TRIP_MV = 80.0


def held_values(time, strobe, held, threshold, delay=HOLD_DELAY):
    """The replica's held value a fixed delay after each rising strobe."""
    edges = rising_edges(time, strobe, threshold)
    if len(edges) == 0:
        raise MeasureError("strobe never rises")
    if edges[-1] + delay > time[-1]:
        raise MeasureError("the run ends before the last held value is read")
    return np.interp(edges + delay, time, held)


def settled_value(values, trials=TRIALS, settling=SETTLING_TRIALS):
    """Mean of the trials after the first ones, which follow the start-up wait."""
    if len(values) != trials:
        raise MeasureError("%d trials, not %d" % (len(values), trials))
    return float(np.mean(values[settling:])), float(np.ptp(values[settling:]))


def duty_figures(directory):
    data = read_wrdata(os.path.join(directory, "duty_cycle.dat"))
    time, strobe = column(data, "time"), column(data, "v(strobe)")
    threshold = column(data, "v(vdd)")[0] / 2
    clean, clean_spread = settled_value(held_values(time, strobe, column(data, "clean"), threshold))
    planted, planted_spread = settled_value(held_values(time, strobe, column(data, "planted"), threshold))
    if clean <= 0 or planted <= 0:
        raise MeasureError("held value not positive (%.4g V, %.4g V)" % (clean, planted))

    # the held value is proportional to Gm/C, offset charge included, so the decision
    # flips at a Gm/C that is clean / planted times the one without the offset
    return {
        "held_mv": clean * 1e3,
        "held_planted_mv": planted * 1e3,
        "trial_spread_mv": max(clean_spread, planted_spread) * 1e3,
        "decision_shift_percent": 100 * (clean / planted - 1),
    }


def printed_value(path, name):
    """The last 'name = number' line of a run log."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error)) from error
    for line in reversed(lines):
        words = line.split()
        if len(words) == 3 and words[0] == name and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError as error:
                raise MeasureError("%s: %s is not a number" % (path, name)) from error
            if not np.isfinite(value):
                raise MeasureError("%s: %s is not finite" % (path, name))
            return value
    raise MeasureError("%s prints no %s" % (path, name))


def sample_values(folder, name):
    """One printed figure from each mismatch sample's run folder, in sample order."""
    try:
        names = [entry for entry in os.listdir(folder) if "_sample_" in entry]
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (folder, error)) from error
    names.sort(key=lambda entry: int(entry.rsplit("_", 1)[-1]))
    return np.array([printed_value(os.path.join(folder, entry, "run.log"), name) for entry in names])


def offset_figures(values, trip_mv=TRIP_MV, samples=None):
    if samples is not None and len(values) != samples:
        raise MeasureError("%d samples, not %d" % (len(values), samples))
    if len(values) < 2:
        raise MeasureError("fewer than two samples")
    sigma = float(np.std(values, ddof=1))
    return {
        "samples": len(values),
        "mean_mv": float(np.mean(values)),
        "sigma_mv": sigma,
        "sigma_percent_of_trip": 100 * sigma / trip_mv,
    }


def duty_table(folder):
    lines = []
    for name in sorted(os.listdir(folder)):
        path = os.path.join(folder, name)
        if not os.path.isdir(path) or "duty_" not in name:
            continue
        duty = float(name.split("duty_")[-1])
        figures = duty_figures(path)
        lines.append("duty %2.0f %%: held %.3f mV, %.3f mV with 20 mV planted, Gm/C at the decision %+.3f %%"
                     % (100 * duty, figures["held_mv"], figures["held_planted_mv"], figures["decision_shift_percent"]))
    if not lines:
        raise MeasureError("no duty-cycle runs in %s" % folder)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m faiquad.records")
    parser.add_argument("record", choices=["duty", "duty-table", "offset"])
    parser.add_argument("path", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--samples", type=int)
    arguments = parser.parse_args(argv)
    try:
        if arguments.record == "duty":
            for name, value in duty_figures(arguments.path).items():
                print("%s = %.6g" % (name, value))
        elif arguments.record == "duty-table":
            print("\n".join(duty_table(arguments.path)))
        else:
            figures = offset_figures(sample_values(arguments.path, "offset_mv"), samples=arguments.samples)
            print("comparator offset over %d samples: mean %.4f mV, sigma %.4f mV, %.3f %% of the %g mV trip level"
                  % (figures["samples"], figures["mean_mv"], figures["sigma_mv"], figures["sigma_percent_of_trip"],
                     TRIP_MV))
    except MeasureError as error:
        print("records: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
