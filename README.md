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

RESULTS_TABLE

## Use

```
make          # netlists, the co-simulated controller, and the function testbench at tt
make test     # pytest, then signoff run on every configuration in signoff/
```

The sign-off is `signoff`, a tool this project needs on the PATH. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in
`signoff/pending`, which lists each unmet row with its figure and reason and each part not built yet.

The build needs ngspice with the XSPICE d_cosim plug-in for Icarus, Icarus Verilog, xschem, Yosys
with read_slang, Python 3 with NumPy and pytest, and the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`.

## Layout of the sources

| folder | contents |
|---|---|
| xschem/ | leaf cells: ota, cmfb, bias, dac, comparator, replica |
| spice/ | levels above the leaves: biquad, filter, tuner, faiquad_core, faiquad, and the controller's co-simulation wrapper |
| rtl/ | cal_ctrl, the calibration controller |
| benches/ | ngspice testbenches and the calibrated command |
| faiquad/ | measurement code used by the testbenches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design notes |
