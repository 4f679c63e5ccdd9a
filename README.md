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

Figures from `signoff run signoff/faiquad.toml` on these sources, every one from the schematic
(no layout is drawn yet). Corners: tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), fast
(ff, 1.32 V, 85 C, bcs passives). The tuning rows also run at the other end of the temperature
range, given as -40 C / 85 C, and so does bias_startup. The analog power-down current by
branch is listed in doc/design_notes.rst (`make leakage`).

| row | limit | tt | slow | fast | source | status |
|---|---|---|---|---|---|---|
| function_typical, function: rejection, 1 MHz against 30 MHz | at least 20 dB | 26.1 dB | 23.6 dB | 28.4 dB | schematic | met |
| cutoff_calibrated | 9.5 to 10.5 MHz | 10.05 MHz | 9.69 MHz | 9.64 MHz | schematic | met |
| cutoff_calibrated_mismatch, 10 samples at tt | 9.5 to 10.5 MHz | 9.79 to 10.38 MHz | | | schematic | met |
| cutoff_uncalibrated, reset code 72 (stretch) | 9.5 to 10.5 MHz | 10.14 MHz | 9.24 MHz | 10.96 MHz | schematic | reported |
| tuning_range_low, code 0 | at most 9.5 MHz | 7.57 / 5.75 MHz | 6.19 / 4.73 MHz | 9.31 / 6.98 MHz | schematic | met |
| tuning_range_high, code 255 | at least 10.5 MHz | 12.76 / 9.19 MHz | 9.30 / 8.41 MHz | 16.79 / 11.91 MHz | schematic | missed, pending |
| tuning_step, smallest cutoff ratio between codes 32 apart | above 1 | 0.993 / 0.980 | 0.982 / 0.978 | 1.005 / 0.986 | schematic | missed, pending |
| ota_gain, at the code of 10 MHz | at least 34 dB | 22.0 dB / none | none / none | 22.8 / 20.3 dB | schematic | missed, pending |
| response_error_db, calibrated response shape | at most 0.5 dB | 0.64 dB | 1.19 dB | 0.37 dB | schematic | missed, pending |
| calibration_time | at most 2 us | 1.51 us | 1.51 us | 1.51 us | schematic | met |
| wake_time, after 100 us of power-down | at most 300 ns | 207 ns | 248 ns | 173 ns | schematic | met |
| hd3, 0.4 Vpp differential at 2 MHz | at most -50 dBc | -57.5 dBc | -59.7 dBc | -56.9 dBc | schematic | met |
| hd3_typical (stretch) | at most -60 dBc | -57.5 dBc | | | schematic | missed |
| noise, 100 kHz to 10 MHz | at most 300 uVrms | 263 uVrms | 235 uVrms | 286 uVrms | schematic | met |
| supply_current | at most 3 mA | 2.37 mA | | | schematic | met |
| powerdown_current | at most 1 uA | | | 2.37 uA | schematic | missed, pending |
| cmfb_stability, worst loop, codes 0, 72, 255 | at least 45 deg | 77.3 deg | 75.5 deg | 79.2 deg |
| bias_startup, vcm after a supply ramp and after power-down, against the nodeset point | at most 10 mV | 0.0002 / 0.0002 mV | 0.0010 / 0.0005 mV | 0.00005 / 0.00003 mV | schematic | met |
| vcm_stability | at least 45 deg | | | | | not built, pending | schematic | met |
| model_agreement, logic_bench, logic_reset, flow_* | | | | | | not built, pending |

"none" means that the sweep's cutoff never reaches 10 MHz at that corner and temperature, so the
gain row has no figure there. The calibrated cutoff sits 0.5 % high at tt and 3.1 % and 3.6 % low
at slow and fast, which is the systematic error of the calibration at each corner. The drawn OTA
and CMFB (signoff/ota_cmfb.toml) are not drawn yet, and that configuration stays open.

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
`make reduced` writes their extracted netlists reduced for simulation (layout/reduce_extracted.py).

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
| spice/ | levels above the leaves: biquad, filter, tuner, faiquad_core, faiquad, and the controller's co-simulation wrapper |
| rtl/ | cal_ctrl, the calibration controller |
| benches/ | ngspice testbenches and the calibrated command |
| faiquad/ | measurement code used by the testbenches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
