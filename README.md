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

Figures from the CI run of commit 803e1a9 (`signoff run signoff/faiquad.toml` on a clean clone).
Every OTA and CMFB of the filter and the tuner is simulated from the extracted layout
(reduced by `make reduced`, with every drawn resistor segment kept), and the bias, DAC, replica
and comparator from their schematics; the source column says "extracted" for that mix. Corners:
tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives), fast (ff, 1.32 V, 85 C, bcs
passives), slow_hot (ss, 1.08 V, 85 C, wcs) and fast_cold (ff, 1.32 V, -40 C, bcs). The tuning
rows, bias_startup and vcm_stability run at tt, slow and fast at both ends of the temperature
range, given as -40 C / 85 C. Every testbench's board has 1 pF on the ibias pin. The slow and
fast cells of cutoff_calibrated_mismatch come from `make record-calibrated-mismatch` on the same
commit, because CI runs the samples at tt only.

| row | limit | tt | slow | fast | slow_hot | fast_cold | status |
|---|---|---|---|---|---|---|---|
| function_typical, function: rejection, 1 MHz against 30 MHz | at least 20 dB | 26.5 dB | 24.3 dB | 28.4 dB | 18.0 dB | 28.8 dB | missed at slow_hot, pending |
| cutoff_calibrated | 9.5 to 10.5 MHz | 10.13 MHz | 9.94 MHz | 9.73 MHz | 8.74 MHz | 10.39 MHz | missed at slow_hot, pending |
| cutoff_calibrated_mismatch, 10 samples | 9.5 to 10.5 MHz | 9.53 to 10.40 MHz | 9.48 to 10.34 MHz (record) | 9.16 to 9.86 MHz (record) | | | met at tt; missed at slow and fast, pending |
| cutoff_uncalibrated, reset code 72 (stretch) | 9.5 to 10.5 MHz | 10.05 MHz | 9.24 MHz | 10.81 MHz | 7.18 MHz | 13.98 MHz | reported |
| tuning_range_low, code 0 | at most 9.5 MHz | 7.25 / 5.55 MHz | 5.98 / 4.60 MHz | 8.87 / 6.70 MHz | | | met |
| tuning_range_high, code 255 | at least 10.5 MHz | 13.22 / 9.54 MHz | 9.69 / 8.74 MHz | 17.08 / 12.26 MHz | | | missed, pending |
| tuning_step, smallest cutoff ratio between codes 32 apart | above 1 | 0.999 / 0.986 | 0.984 / 0.983 | 1.010 / 0.990 | | | missed, pending |
| ota_gain, at the code of 10 MHz | at least 34 dB | 21.9 dB / none | 17.6 dB / none | 22.7 / 20.1 dB | | | missed, pending |
| response_error_db, calibrated response shape | at most 0.5 dB | 0.15 dB | 0.39 dB | 0.25 dB | 1.45 dB | 0.94 dB | missed at slow_hot and fast_cold, pending |
| calibration_time | at most 2 us | 1.91 us | 1.91 us | 1.91 us | not measured | 1.91 us | missed at slow_hot, pending |
| wake_time, after 100 us of power-down | at most 300 ns | 235 ns | 261 ns | 224 ns | 921 ns | 227 ns | missed at slow_hot, pending |
| wake_time_20us, after 20 us of power-down | at most 300 ns | 235 ns | 261 ns | 224 ns | 917 ns | 227 ns | missed at slow_hot, pending |
| wake_time_leaked, from the fully leaked state | at most 300 ns | 236 ns | 258 ns | 261 ns | 926 ns | 242 ns | missed at slow_hot, pending |
| hd3, 0.4 Vpp differential at 2 MHz | at most -50 dBc | -71.9 dBc | -56.7 dBc | -66.7 dBc | -37.0 dBc | -48.6 dBc | missed at slow_hot and fast_cold, pending |
| hd3_typical (stretch) | at most -60 dBc | -71.9 dBc | | | | | met |
| noise, 100 kHz to 10 MHz | at most 300 uVrms | 264 uVrms | 234 uVrms | 287 uVrms | 182 uVrms | 218 uVrms | met |
| supply_current | at most 3 mA | 2.46 mA | | | | | met |
| powerdown_current | at most 1 uA | | | 1.96 uA | | | missed, pending |
| cmfb_stability, worst loop, codes 0, 72, 255 | at least 45 deg | 71.9 deg | 69.5 deg | 74.0 deg | 73.6 deg | 70.0 deg | met |
| bias_startup, vcm after a supply ramp and after power-down, against the nodeset point | at most 10 mV | 0.023 / 0.005 mV | 0.002 / 0.005 mV | 0.010 / 0.002 mV | | | met |
| vcm_stability, vcm load step at codes 0 and 255 | at least 45 deg | 59.5 / 61.6 deg | 59.9 / 62.2 deg | 60.7 / 60.9 deg | | | met |
| model_agreement, logic_bench, logic_reset, flow_* | | | | | | | not built, pending |

hd3 at the crossings of the supply and temperature ends, from the same run, with the code of
each run's own search in brackets. The rows are hd3_crossings_typical (tt), hd3_crossings_slow
(slow transistors and wcs passives) and hd3_crossings_fast (fast transistors and bcs passives),
each at most -50 dBc. The cells marked hd3 are the hd3 row's corners above.

| transistors | 1.08 V, -40 C | 1.32 V, -40 C | 1.08 V, 85 C | 1.32 V, 85 C | status |
|---|---|---|---|---|---|
| tt | -59.1 dBc (73) | -49.6 dBc (41) | -43.4 dBc (127) | -61.1 dBc (94) | missed, pending |
| slow | hd3 | -77.6 dBc (99) | hd3 | -47.6 dBc (191) | missed, pending |
| fast | -53.6 dBc (25) | hd3 | -59.6 dBc (57) | hd3 | met |

The calibrated cutoff and the rejection at the same crossings, from the same run, with the code
of each run's own search in brackets. Both come from the function testbench: it calibrates with
the two tones on, then takes the filter's .ac cutoff at the code it held. The rows are
cutoff_crossings_typical, cutoff_temperature_typical (tt at 1.2 V), cutoff_crossings_slow and
cutoff_crossings_fast, each 9.5 to 10.5 MHz, and the function_ rows of the same names, each at
least 20 dB. Every rejection is met (24.1 to 27.3 dB). The cells marked cutoff are the
cutoff_calibrated row's corners above.

| transistors | 1.08 V, -40 C | 1.32 V, -40 C | 1.08 V, 85 C | 1.32 V, 85 C | 1.2 V, -40 C | 1.2 V, 85 C | status |
|---|---|---|---|---|---|---|---|
| tt | 10.93 MHz (73) | 10.58 MHz (41) | 8.77 MHz (127) | 9.70 MHz (94) | 10.82 MHz (55) | 9.44 MHz (106) | missed, pending |
| slow | cutoff | 10.68 MHz (99) | cutoff | 8.71 MHz (191) | | | missed, pending |
| fast | 10.79 MHz (26) | cutoff | 9.60 MHz (57) | cutoff | | | missed, pending |

At the cold crossings the search lands 6 to 9 % high: the replica follows the OTA's Gm, while
the filter's cutoff also rises with the OTA's finite gain (design notes, Tracking over the supply
and temperature crossings). At tt, 1.08 V, 85 C the first trial, at code 128, decides high after
the step from code 0, so the search ends at code 127 (design notes, MSB trial at slow); at tt,
1.2 V, 85 C code 255 gives 9.54 MHz (tuning_range_high).

signoff/ota_cmfb.toml (drawn and extracted cells): DRC and LVS clean, ota 4335 um2 and cmfb
28183 um2, cmfb_stability_drawn from 74.8 deg up at tt, slow and fast. The CI run took 28 min
45 s on 8 cores (faiquad SIGNOFF OPEN, ota_cmfb SIGNOFF PASS, 76 tests); the landing CI of commit
a439f7e, whose OTA had tails of 1 um, took 44 min 58 s (ci_time in signoff/pending).

"none" means that the sweep's cutoff never reaches 10 MHz at that corner and temperature, so the
gain row has no figure there. At slow_hot no code reaches 10 MHz: the search ends at code 255,
where the OTA's loads are out of saturation, and the filter's gain and settling fail with it. The
calibrated cutoff sits 1.3 % high at tt and 0.6 % and 2.7 % low at slow and fast, which is the
systematic error of the calibration at each corner. Over the mismatch samples the OTA's tail and
degeneration matching spreads the cutoff by about 0.2 MHz (1 sigma) at slow and fast (design
notes, Tail and degeneration mismatch). The analog part draws 298.5 nA of the power-down current
at fast (make leakage, schematic, commit 803e1a9), and the rest is the synthesised controller's
leakage. The records in doc/records.rst show where the calibration does not hold (a planted
replica offset, the comparator's offset, the crossings of the passives).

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
| benches/ | ngspice testbenches and the function, calibrated and startup commands |
| faiquad/ | measurement code used by the testbenches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
