"""Figures of the faiquad testbenches from the data files their decks write."""

import argparse
import os
import sys

import numpy as np

from faiquad import measure
from faiquad.measure import MeasureError
from faiquad.spicedata import column, read_wrdata

ENABLE_AT = 200e-9
WINDOW_START = 2.5e-6
SETTLE_BEFORE_WINDOW = 200e-9


def code_at(data, index):
    vdd = column(data, "v(vdd)")[index]
    code = 0
    for bit in range(8):
        if column(data, "v(code%d)" % bit)[index] > vdd / 2:
            code += 1 << bit
    return code


def first_rise(time, value, threshold):
    if value[0] > threshold:
        raise MeasureError("signal is high from the start")
    edges = measure.rising_edges(time, value, threshold)
    if len(edges) == 0:
        raise MeasureError("signal never rises")
    return edges[0]


def calibrated_window(data):
    """Done time, checked to leave the filter time to settle before the window."""
    time = column(data, "time")
    done_at = first_rise(time, column(data, "v(done)"), column(data, "v(vdd)")[0] / 2)
    if done_at > WINDOW_START - SETTLE_BEFORE_WINDOW:
        raise MeasureError("done at %.3g s, too late for the window" % done_at)
    return done_at


def function_figures(directory):
    data = read_wrdata(os.path.join(directory, "function.dat"))
    done_at = calibrated_window(data)
    time, out, source = column(data, "time"), column(data, "out"), column(data, "source")
    passband = measure.gain_db(time, out, source, 1e6, WINDOW_START, 1)
    stopband = measure.gain_db(time, out, source, 30e6, WINDOW_START, 30)
    return {
        "gain_1mhz_db": passband,
        "gain_30mhz_db": stopband,
        "rejection_db": passband - stopband,
        "done_us": (done_at - ENABLE_AT) * 1e6,
        "code": code_at(data, -1),
    }


def hd3_figures(directory):
    data = read_wrdata(os.path.join(directory, "hd3.dat"))
    calibrated_window(data)
    time, out = column(data, "time"), column(data, "out")
    return {
        "hd3_dbc": measure.hd3_dbc(time, out, 2e6, WINDOW_START, 2),
        "code": code_at(data, -1),
    }


def settled_after(time, signals, start, stop, final_from):
    """Settling of the differential output (1 %) and its common mode (10 mV)."""
    window = (time >= start) & (time <= stop)
    final_window = (time >= final_from) & (time <= stop)
    times = {}
    for name, (value, relative, absolute) in signals.items():
        final = float(np.mean(value[final_window]))
        tolerance = max(relative * abs(final), absolute)
        times[name] = measure.settling_time(time[window], value[window], final, tolerance, start)
    return measure.worst(times)


# sleeps of the startup testbench: figure, power-down from, wake, next power-down or end of run
STARTUP_SLEEPS = (
    ("wake_20us_ns", 2.5e-6, 22.5e-6, 24.0e-6),
    ("wake_ns", 24.0e-6, 124.0e-6, 125.5e-6),
)
LEAKED_WAKE_AT = 200e-9


def settling_signals(out, common):
    """The calibration's settling: differential output within 1 %, common mode within 10 mV."""
    return {"output": (out, 0.01, 0.0), "common mode": (common, 0.0, 0.010)}


def wake_settling(time, out, common, wake_at, run_until):
    """Wake time against the levels of the run's last 100 ns."""
    return settled_after(time, settling_signals(out, common), wake_at, run_until, run_until - 100e-9)[1]


def startup_figures(directory, sleeps=STARTUP_SLEEPS):
    """Calibration time, supply current and the wake time of each sleep; a figure that cannot be told is left out."""
    data = read_wrdata(os.path.join(directory, "startup.dat"))
    time = column(data, "time")
    out, common = column(data, "out"), column(data, "common")
    signals = settling_signals(out, common)
    first_sleep = sleeps[0][1]
    figures, errors = {}, []

    # calibration: code final and the outputs settled
    try:
        done_at = first_rise(time, column(data, "v(done)"), column(data, "v(vdd)")[0] / 2)
        _, settle = settled_after(time, signals, ENABLE_AT, first_sleep, first_sleep - 200e-9)
        figures["calibration_us"] = max(done_at - ENABLE_AT, settle) * 1e6
    except MeasureError as error:
        errors.append("calibration: %s" % error)

    # supply current over four whole clock periods before power-down
    running = (time >= first_sleep - 200e-9) & (time <= first_sleep)
    current = -column(data, "i(vvdd)")
    figures["idd_ma"] = np.trapezoid(current[running], time[running]) / (time[running][-1] - time[running][0]) * 1e3

    # each wake: held code and settled outputs; the code is given only if every sleep held it
    codes = set()
    for name, sleep_from, wake_at, run_until in sleeps:
        held = code_at(data, int(np.searchsorted(time, sleep_from)))
        after = code_at(data, int(np.searchsorted(time, run_until)) - 1)
        codes.update((held, after))
        if held != after:
            errors.append("%s: code moved across power-down: %d then %d" % (name, held, after))
            continue
        try:
            figures[name] = wake_settling(time, out, common, wake_at, run_until) * 1e9
        except MeasureError as error:
            errors.append("%s: %s" % (name, error))
    if len(codes) == 1:
        figures["code"] = codes.pop()
    return figures, errors


def leaked_wake_ns(directory, wake_at=LEAKED_WAKE_AT):
    data = read_wrdata(os.path.join(directory, "wake_leaked.dat"))
    time = column(data, "time")
    return wake_settling(time, column(data, "out"), column(data, "common"), wake_at, time[-1]) * 1e9


TUNING_CODES = (0, 32, 64, 96, 128, 160, 192, 224, 255)


def tuning_figures(directory, codes=TUNING_CODES):
    cutoffs = []
    gains = []
    for code in codes:
        data = read_wrdata(os.path.join(directory, "tuning_%d.dat" % code))
        cutoffs.append(measure.cutoff_hz(column(data, "frequency"), column(data, "gain_db")))
        ota = read_wrdata(os.path.join(directory, "ota_%d.dat" % code))
        gains.append(column(ota, "ota_db")[0])
    for code, cutoff, gain in zip(codes, cutoffs, gains):
        print("code %3d: cutoff %.3f MHz, ota gain %.1f dB" % (code, cutoff / 1e6, gain))
    figures = {
        "cutoff_lowest_code_mhz": cutoffs[0] / 1e6,
        "cutoff_highest_code_mhz": cutoffs[-1] / 1e6,
        "step_ratio_min": measure.smallest_step_ratio(cutoffs),
    }

    # a sweep that never reaches 10 MHz leaves the gain row without a figure
    try:
        figures["ota_gain_db"] = measure.value_at_crossing(cutoffs, gains, 10e6)
    except MeasureError as error:
        print("tuning: no ota gain at 10 MHz: %s" % error, file=sys.stderr)
    return figures


def loop_margin(stem):
    """Phase margin from the voltage and current injection records that start with stem."""
    voltage = read_wrdata(stem + "v.dat")
    current = read_wrdata(stem + "i.dat")
    freq = column(voltage, "frequency")
    if not np.array_equal(freq, column(current, "frequency")):
        raise MeasureError("sweeps of %s differ" % os.path.basename(stem))
    loop_gain = measure.middlebrook(
        column(voltage, "tv_re") + 1j * column(voltage, "tv_im"),
        column(current, "ti_re") + 1j * column(current, "ti_im"),
    )
    return measure.phase_margin_deg(freq, loop_gain)


def stability_figures(directory):
    """Phase margin of every loop at every code, each printed under one name."""
    figures = []
    for code in (0, 72, 255):
        for loop in ("ax", "ay", "bx", "by"):
            stem = os.path.join(directory, "loop_%s_%d_" % (loop, code))
            figures.append(("loop %s code %d" % (loop, code), loop_margin(stem)))
    return figures


def operating_point(path):
    """Values of an operating point that wrdata wrote as one row under its names."""
    data = read_wrdata(path, min_rows=1)
    if any(len(values) != 1 for values in data.values()):
        raise MeasureError("%s is not one row of values" % path)
    return {name: float(values[0]) for name, values in data.items()}


def bias_startup_figures(directory, release_at=200e-9, step_at=300e-9):
    """vcm after a supply ramp and after power-down, against the operating point at the nodesets."""
    reference = operating_point(os.path.join(directory, "bias_startup_op.dat"))
    vcm_reference = float(column(reference, "vcm_reference"))
    ntail_reference = float(column(reference, "ntail_reference"))
    ramp = read_wrdata(os.path.join(directory, "bias_startup_ramp.dat"))
    wake = read_wrdata(os.path.join(directory, "bias_startup_wake.dat"))
    vcm_ramp = float(column(ramp, "v(vcm)")[-1])
    vcm_wake = float(column(wake, "v(vcm)")[-1])
    errors = {"ramp": abs(vcm_ramp - vcm_reference), "wake": abs(vcm_wake - vcm_reference)}

    # wake of the bias lines from the leaked state, 0.2 % of the reference
    time = column(wake, "time")
    after = time >= release_at
    figures = {
        "vcm_reference_v": vcm_reference,
        "vcm_ramp_v": vcm_ramp,
        "vcm_wake_v": vcm_wake,
        "vcm_error_mv": max(errors.values()) * 1e3,
    }
    for name, value, final in (("vcm", column(wake, "v(vcm)"), vcm_reference),
                               ("ntail", column(wake, "v(xcore.ntail)"), ntail_reference)):
        try:
            settle = measure.settling_time(time[after], value[after], final, 0.002 * abs(final), release_at)
            figures["wake_%s_ns" % name] = settle * 1e9
        except MeasureError as error:
            print("bias_startup: wake of %s: %s" % (name, error), file=sys.stderr)

    # vcm load step at both ends of the code range
    margins = {}
    for code in (0, 255):
        step = read_wrdata(os.path.join(directory, "bias_startup_step_%d.dat" % code))
        overshoot = measure.step_overshoot(column(step, "time"), column(step, "v(vcm)"), step_at)
        figures["vcm_overshoot_pct_code%d" % code] = overshoot * 100
        margins[code] = measure.second_order_phase_margin_deg(overshoot)
    figures["vcm_phase_margin_deg"] = measure.worst(margins, larger_is_worse=False)[1]
    return figures


def print_figures(figures):
    """The figures as signoff reads them, one NAME = VALUE line each."""
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("hd3", "tuning", "stability", "bias_startup"))
    parser.add_argument("--directory", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "hd3":
            figures = hd3_figures(arguments.directory)
        elif arguments.bench == "tuning":
            figures = tuning_figures(arguments.directory)
        elif arguments.bench == "bias_startup":
            figures = bias_startup_figures(arguments.directory)
        else:
            margins = stability_figures(arguments.directory)
            for label, margin in margins:
                print("%s: %.2f degrees" % (label, margin))
            figures = {"phase_margin_deg": measure.worst(dict(margins), larger_is_worse=False)[1]}
    except MeasureError as error:
        print("%s: %s" % (arguments.bench, error), file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
