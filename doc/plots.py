#!/usr/bin/env python3
"""Datasheet plots from the data files of a signoff run's testbenches.

Writes doc/response.png, doc/calibration.png and doc/wake.png. Each plot names the run and the
corner it comes from.
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from faiquad.post import STARTUP_SLEEPS, code_at  # noqa: E402
from faiquad.spicedata import column, read_wrdata  # noqa: E402


def response(runs, label, output):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner, style in (("tt", "-"), ("slow", "--"), ("fast", ":")):
        data = read_wrdata(os.path.join(runs, "calibrated", corner, "calibrated_ac.dat"))
        axes.semilogx(column(data, "frequency") / 1e6, column(data, "gain_db"), style, label="calibrated, %s" % corner)
    data = read_wrdata(os.path.join(runs, "calibrated", "tt", "uncalibrated_ac.dat"))
    axes.semilogx(column(data, "frequency") / 1e6, column(data, "gain_db"), "-.", label="reset code, tt")
    axes.set_xlim(0.1, 200)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    axes.set_title("response, %s" % label, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def startup(runs, corner, label, calibration_output, wake_output, wake_at):
    data = read_wrdata(os.path.join(runs, "startup", corner, "startup.dat"))
    time = column(data, "time")
    codes = np.array([code_at(data, index) for index in range(len(time))])
    windows = (
        (calibration_output, 0.0, 2.6e-6, "calibration from enable"),
        (wake_output, wake_at - 0.1e-6, wake_at + 1.4e-6, "wake-up from power-down"),
    )
    for output, start, stop, title in windows:
        keep = (time >= start) & (time <= stop)
        figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
        scale = 1e6
        top.plot(time[keep] * scale, column(data, "out")[keep], label="outp - outn")
        top.plot(time[keep] * scale, column(data, "common")[keep], label="common mode")
        top.set_ylabel("V")
        top.legend(fontsize=8)
        top.grid(True, alpha=0.3)
        bottom.step(time[keep] * scale, codes[keep], where="post")
        bottom.set_ylabel("code")
        bottom.set_xlabel("time (us)")
        bottom.grid(True, alpha=0.3)
        top.set_title("%s at %s, %s" % (title, corner, label), fontsize=9)
        figure.tight_layout()
        figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the spec folder of a signoff run, such as build/signoff/faiquad/spec")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--label", default="extracted OTA and CMFB, signoff run signoff/faiquad.toml")
    parser.add_argument("--wake-at", type=float, default=STARTUP_SLEEPS[-1][2])
    arguments = parser.parse_args()
    doc = os.path.join(ROOT, "doc")
    response(arguments.runs, arguments.label, os.path.join(doc, "response.png"))
    startup(
        arguments.runs,
        arguments.corner,
        arguments.label,
        os.path.join(doc, "calibration.png"),
        os.path.join(doc, "wake.png"),
        arguments.wake_at,
    )
    return 0


if __name__ == "__main__":
    sys.exit(main())
