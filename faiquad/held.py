"""The analog core with a code held by the testbench: cutoff, response shape and noise."""

import os

from faiquad import measure
from faiquad.decks import inline, run_deck, with_code
from faiquad.spicedata import column, read_wrdata

FILTER = """faiquad filter at code %d
.include $ROOT/benches/levels.spice
.include $ROOT/benches/harness.spice
.include $ROOT/benches/core_fixed.spice

* the analog core with the code held by the testbench
vsigp sigp cmin dc 0 ac 0.5 0
vsign sign cmin dc 0 ac 0.5 180
.ac dec 40 10k 200meg
%s
.control
set wr_singlescale
set wr_vecnames
run
setplot ac1
let gain_db = vdb(outp, outn)
wrdata %s_ac.dat gain_db
%s
.endc
.end
"""

NOISE = ".noise v(outp, outn) vsigp dec 40 100k 10meg"
NOISE_DATA = "setplot noise1\nwrdata %s_noise.dat onoise_spectrum"


def filter_response(directory, name, code, noise=False):
    """Frequency and differential gain in dB of the core at the code, with the .noise run too if asked."""
    analysis, data = (NOISE, NOISE_DATA % name) if noise else ("", "")
    run_deck(directory, name, with_code(inline(FILTER % (code, analysis, name, data)), code))
    response = read_wrdata(os.path.join(directory, name + "_ac.dat"))
    return column(response, "frequency"), column(response, "gain_db")


def filter_figures(directory, name, code):
    """Cutoff, shape error against the prototype and integrated output noise at the code."""
    freq, gain = filter_response(directory, name, code, noise=True)
    noise = read_wrdata(os.path.join(directory, name + "_noise.dat"))
    total = measure.integrated_noise(column(noise, "frequency"), column(noise, "onoise_spectrum"), 100e3, 10e6)
    return measure.cutoff_hz(freq, gain), measure.shape_error_db(freq, gain), total
