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

Figures from `signoff run signoff/faiquad.toml` in the CI run of commit fefe7d5 on a clean clone.
Every OTA and CMFB of the filter and the tuner is simulated from the extracted layout (reduced by
`make reduced`), and the bias, DAC, replica and comparator from their schematics; the source
column says "extracted" for that mix. Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs
passives), fast (ff, 1.32 V, 85 C, bcs passives). The tuning rows also run at the other end of
the temperature range, given as -40 C / 85 C, and so do bias_startup and vcm_stability. Every
testbench's board has 1 pF on the ibias pin.

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| function_typical, function: rejection, 1 MHz against 30 MHz | at least 20 dB | 26.4 dB | 24.4 dB | 28.2 dB | extracted | met |
| cutoff_calibrated | 9.5 to 10.5 MHz | 10.12 MHz | 9.87 MHz | 9.78 MHz | extracted | met |
| cutoff_calibrated_mismatch, 10 samples at tt | 9.5 to 10.5 MHz | 9.93 to 10.43 MHz | | | extracted | met |
| cutoff_uncalibrated, reset code 72 (stretch) | 9.5 to 10.5 MHz | 9.99 MHz | 9.19 MHz | 10.76 MHz | extracted | reported |
| tuning_range_low, code 0 | at most 9.5 MHz | 7.24 / 5.56 MHz | 5.97 / 4.61 MHz | 8.84 / 6.71 MHz | extracted | met |
| tuning_range_high, code 255 | at least 10.5 MHz | 13.09 / 9.48 MHz | 9.62 / 8.70 MHz | 16.91 / 12.16 MHz | extracted | missed, pending |
| tuning_step, smallest cutoff ratio between codes 32 apart | above 1 | 0.999 / 0.985 | 0.984 / 0.982 | 1.011 / 0.990 | extracted | missed, pending |
| ota_gain, at the code of 10 MHz | at least 34 dB | 21.8 dB / none | none / none | 22.6 / 20.1 dB | extracted | missed, pending |
| response_error_db, calibrated response shape | at most 0.5 dB | 0.20 dB | 0.37 dB | 0.35 dB | extracted | met |
| calibration_time | at most 2 us | 1.91 us | 1.91 us | 1.91 us | extracted | met |
| wake_time, after 100 us of power-down | at most 300 ns | 232 ns | 321 ns | 244 ns | extracted | missed at slow, pending |
| hd3, 0.4 Vpp differential at 2 MHz | at most -50 dBc | -71.3 dBc | -57.7 dBc | -70.5 dBc | extracted | met |
| hd3_typical (stretch) | at most -60 dBc | -71.3 dBc | | | extracted | met |
| noise, 100 kHz to 10 MHz | at most 300 uVrms | 265 uVrms | 235 uVrms | 289 uVrms | extracted | met |
| supply_current | at most 3 mA | 2.49 mA | | | extracted | met |
| powerdown_current | at most 1 uA | | | 2.00 uA | extracted | missed, pending |
| cmfb_stability, worst loop, codes 0, 72, 255 | at least 45 deg | 76.3 deg | 75.1 deg | 77.3 deg | extracted | met |
| bias_startup, vcm after a supply ramp and after power-down, against the nodeset point | at most 10 mV | 0.035 / 0.004 mV | 0.003 / 0.005 mV | 0.014 / 0.001 mV | extracted | met |
| vcm_stability, vcm load step at codes 0 and 255 | at least 45 deg | 57.7 / 60.3 deg | 58.3 / 61.1 deg | 59.0 / 59.6 deg | extracted | met |
| model_agreement, logic_bench, logic_reset, flow_* | | | | | | not built, pending |

signoff/ota_cmfb.toml (drawn and extracted cells): DRC and LVS clean, ota 4335 um2 and cmfb
24570 um2, cmfb_stability_drawn from 72.2 deg up, in the same CI run. The CI run of commit e2e4d8c
on a clean clone, alone on 8 cores, gave the same figures in 23 min 22 s; its slowest testbench
is powerdown (about 11 min at fast).

"none" means that the sweep's cutoff never reaches 10 MHz at that corner and temperature, so the
gain row has no figure there. The calibrated cutoff sits 1.2 % high at tt and 1.3 % and 2.2 %
low at slow and fast, which is the systematic error of the calibration at each corner. The
analog part draws 295 nA of the power-down current at fast (make leakage, schematic), and the
rest is the synthesised controller's leakage. The records in doc/records.rst show where the
calibration does not hold (a planted replica offset, the comparator's offset, the crossings of
the passives) and where it does (mismatch at slow and fast).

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
