# Faiquad

Faiquad is a self-calibrating fourth-order Gm-C lowpass with a 10 MHz cutoff, for the baseband of a
duty-cycled radio receiver, on IHP SG13G2 with sg13_lv devices, rppd degeneration and cap_cmim
capacitors. It runs from one supply of 1.08 V to 1.32 V between -40 C and 85 C. Every
transconductor is a double differential pair, whose two source-degenerated pairs are ratioed so
that their third-order terms cancel. One binary-weighted current DAC scales every tail. At enable a
successive-approximation search sets the DAC from a replica integrator, and the code is held
through power-down, so the filter wakes without recalibrating.

```
 inp,inn ──> [ biquad A  Q 0.56 ] ──> [ biquad B  Q 1.08 ] ──> outp,outn
                 4 ota, 2 cmfb            4 ota, 2 cmfb
                       ▲ ntail (every tail)   ▲
 ibias ──> [ bias ] ──> [ dac 8 bit ] <── code[7:0] ── [ cal_ctrl ] <── clk, rst_n, en, pd
              │ vcm, nbias   ▲ ntail                     ▲ cmp      │ rst_int, chop, strobe, pd_analog
              ▼              │                           │          ▼
 refp,refn ──> [ replica switches + C_rep ] ──> ota + cmfb ──> [ comparator ]
```

## Results

Figures from `signoff run signoff/faiquad.toml` in the CI run of commit d18caaf on a clean clone,
every one from the schematic. The OTA and its CMFB are drawn and pass DRC, LVS and their loop
testbench in signoff/ota_cmfb.toml, but the filter is still simulated from the schematics (doc/
design_notes.rst, Whole chip on the drawn cells). Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V,
-40 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs passives). The tuning rows also run at the other
end of the temperature range, given as -40 C / 85 C, and so do bias_startup and vcm_stability.
Every testbench's board has 1 pF on the ibias pin.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| function_typical, function: rejection, 1 MHz against 30 MHz | at least 20 dB | 27.1 dB | 24.7 dB | 29.3 dB | schematic | met |
| cutoff_calibrated | 9.5 to 10.5 MHz | 10.08 MHz | 9.91 MHz | 9.62 MHz | schematic | met |
| cutoff_calibrated_mismatch, 10 samples at tt | 9.5 to 10.5 MHz | 9.85 to 10.37 MHz | | | schematic | met |
| cutoff_uncalibrated, reset code 72 (stretch) | 9.5 to 10.5 MHz | 10.18 MHz | 9.31 MHz | 11.01 MHz | schematic | reported |
| tuning_range_low, code 0 | at most 9.5 MHz | 7.39 / 5.72 MHz | 6.06 / 4.72 MHz | 9.09 / 6.93 MHz | schematic | met |
| tuning_range_high, code 255 | at least 10.5 MHz | 13.19 / 9.57 MHz | 9.69 / 8.75 MHz | 17.12 / 12.34 MHz | schematic | missed, pending |
| tuning_step, smallest cutoff ratio between codes 32 apart | above 1 | 0.997 / 0.985 | 0.985 / 0.984 | 1.009 / 0.989 | schematic | missed, pending |
| ota_gain, at the code of 10 MHz | at least 34 dB | 21.9 dB / none | 17.4 dB / none | 22.8 / 20.3 dB | schematic | missed, pending |
| response_error_db, calibrated response shape | at most 0.5 dB | 0.25 dB | 0.34 dB | 0.41 dB | schematic | met |
| calibration_time | at most 2 us | 1.51 us | 1.51 us | 1.51 us | schematic | met |
| wake_time, after 100 us of power-down | at most 300 ns | 196 ns | 270 ns | 285 ns | schematic | met |
| hd3, 0.4 Vpp differential at 2 MHz | at most -50 dBc | -57.3 dBc | -59.2 dBc | -56.6 dBc | schematic | met |
| hd3_typical (stretch) | at most -60 dBc | -57.3 dBc | | | schematic | missed |
| noise, 100 kHz to 10 MHz | at most 300 uVrms | 261 uVrms | 234 uVrms | 282 uVrms | schematic | met |
| supply_current | at most 3 mA | 2.37 mA | | | schematic | met |
| powerdown_current | at most 1 uA | | | 2.37 uA | schematic | missed, pending |
| cmfb_stability, worst loop, codes 0, 72, 255 | at least 45 deg | 77.3 deg | 75.4 deg | 79.1 deg | schematic | met |
| bias_startup, vcm after a supply ramp and after power-down, against the nodeset point | at most 10 mV | 0.0002 / 0.0002 mV | 0.0010 / 0.0005 mV | 0.00005 / 0.00003 mV | schematic | met |
| vcm_stability, vcm load step at codes 0 and 255 | at least 45 deg | 56.6 / 59.0 deg | 57.2 / 59.7 deg | 56.9 / 58.1 deg | schematic | met |
| model_agreement, logic_bench, logic_reset, flow_* | | | | | | not built, pending |

signoff/ota_cmfb.toml (drawn and extracted cells): DRC and LVS clean, ota 4335 um2 and cmfb
25360 um2, cmfb_stability_drawn from 74.2 deg (slow, node Y, code 0) up, in the same CI run.

"none" means that the sweep's cutoff never reaches 10 MHz at that corner and temperature, so the
gain row has no figure there. The calibrated cutoff sits 0.8 % high at tt and 0.9 % and 3.8 % low
at slow and fast, which is the systematic error of the calibration at each corner. The records
in doc/records.rst show where the calibration does not hold (fast over mismatch, the crossings of
the passives, a planted replica offset).

The noise is the filter's, from .noise with the calibrated code held. The calibration and wake
figures come from the co-simulated controller driving the transistors through the kit's buffer
cells, and the power-down figure from the synthesised controller at transistor level.

## Use

```
make          # netlists, the co-simulated controller, and the function testbench at tt
make test     # pytest, then signoff run on every configuration in signoff/
```

The ibias source must be off in power-down or able to follow the pin to 25 mV above vdd, because
in power-down the chip returns that current to vdd through a clamp instead of sinking it.

`make -k records` runs the records that are too long for CI: the calibrated cutoff over mismatch
at slow and fast, the code extremes, hd3 at slow and 85 C, a start without ibias and each block's
shortest testbenches at the crossings of the specification's ranges. `make record-duty-cycle` and
`make record-comparator-offset` measure the calibration's offsets. Their last results are in
doc/records.rst.

`make layout` draws the OTA and its CMFB (layout/ota_cmfb.tcl, Magic), which
signoff/ota_cmfb.toml checks by DRC, LVS, extraction and the common-mode loop testbench.
`make reduced` writes their extracted netlists reduced for simulation (layout/reduce_extracted.py),
and every OTA and CMFB of the filter and the tuner in signoff/faiquad.toml simulates them.

The sign-off is `signoff`, a tool this project needs on the PATH. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, which lists each unmet row with its figure and reason and each part not built yet.

The build needs ngspice with the XSPICE d_cosim plug-in for Icarus, Icarus Verilog, xschem, Magic,
Netgen, KLayout, Yosys with read_slang, Python 3 with NumPy and pytest, and the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`.

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf cells: ota, cmfb, bias, dac, comparator, replica |
| layout/ | the Magic script that draws ota and cmfb, and the scripts that finish its GDS and reduce its extraction |
| spice/ | levels above the leaves: biquad, filter, tuner, faiquad_core, faiquad, the OTAs' supply switch, and the controller's co-simulation wrapper |
| rtl/ | cal_ctrl, the calibration controller |
| benches/ | ngspice testbenches and the calibrated command |
| faiquad/ | measurement code used by the testbenches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
