#!/usr/bin/env python3
"""Calibrate in a transient, then the cutoff and noise of the filter with that code and with the reset code."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from faiquad.decks import run_deck  # noqa: E402
from faiquad.held import filter_figures  # noqa: E402
from faiquad.measure import MeasureError  # noqa: E402
from faiquad.post import code_at, first_rise  # noqa: E402
from faiquad.spicedata import column, read_wrdata  # noqa: E402

RESET_CODE = 72
CALIBRATE_UNTIL = 2.3e-6

CALIBRATE = """faiquad calibration
.include $ROOT/benches/levels.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/chip.spice
.option method=gear reltol=1e-4

* the chip from reset, enabled at 200 ns
vsigp sigp cmin 0
vsign sign cmin 0
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 24.9n 50n)
vrstn rst_n_src 0 pwl(0 0 100n 0 100.1n {vdd})
ven en_src 0 pwl(0 0 200n 0 200.1n {vdd})
vpd pd_src 0 0
.ic v(xdut.xcore.xtuner.xcomparator.hold_p)=0 v(xdut.xcore.xtuner.xcomparator.hold_n)={vdd}
* steps of at most 1 ns
.tran 1n %g
.control
save v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vdd)
run
set wr_singlescale
set wr_vecnames
wrdata calibrate.dat v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(vdd)
.endc
.end
"""

def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        run_deck(directory, "calibrate", CALIBRATE % CALIBRATE_UNTIL)
        data = read_wrdata(os.path.join(directory, "calibrate.dat"))
        first_rise(column(data, "time"), column(data, "v(done)"), column(data, "v(vdd)")[0] / 2)
        code = code_at(data, -1)

        cutoff, shape, noise = filter_figures(directory, "calibrated", code)
        uncalibrated, _, _ = filter_figures(directory, "uncalibrated", RESET_CODE)
    except MeasureError as error:
        print("calibrated: %s" % error, file=sys.stderr)
        return 1
    print("code = %d" % code)
    print("cutoff_mhz = %.6g" % (cutoff / 1e6))
    print("cutoff_uncalibrated_mhz = %.6g" % (uncalibrated / 1e6))
    print("noise_uvrms = %.6g" % (noise * 1e6))
    print("response_error_db = %.6g" % shape)
    return 0


if __name__ == "__main__":
    sys.exit(main())
