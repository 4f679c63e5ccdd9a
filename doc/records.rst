Recorded runs
=============

These runs are too long for CI or judge cases outside the specification's corners. Each is a make
target that writes its log to build/records/. Each section names the commit of its run and
whether the OTA and CMFB were simulated from the schematics or from the extracted layout. The
runs on signoff/faiquad.toml use the extracted cells since commit 3d5b194, and those on
benches/records/records.toml and benches/crossings/crossings.toml use the schematics. Run them with ``make -k``, because
``signoff sim`` exits non-zero on a missed row and a miss is a result here.

Calibration over mismatch
-------------------------

``make record-calibrated-mismatch`` runs the calibrated testbench over the ten mismatch samples
of cutoff_calibrated_mismatch at slow and at fast (``signoff sim signoff/faiquad.toml calibrated
--corner slow,fast --samples 10``). The figures below are from commit 803e1a9, whose circuit,
with the OTA's tails of 0.5 um, is that of commit 59ab6d8 (extracted OTA and CMFB).

=======  ==================  ===========  ==================  ===================  ===================
corner   calibrated cutoff   codes        nominal             response error       verdict
=======  ==================  ===========  ==================  ===================  ===================
slow     9.48 to 10.34 MHz   110 to 167   9.94 MHz, code 127  0.34 to 0.83 dB      missed (sample 8)
fast     9.16 to 9.86 MHz    34 to 47     9.73 MHz, code 43   0.11 to 0.40 dB      missed (sample 8)
=======  ==================  ===========  ==================  ===================  ===================

The cutoff spreads 0.22 MHz at slow and 0.20 MHz at fast (1 sigma). The OTA's tail and
degeneration matching sets the spread, in the filter and in the replica; the tails of 1 um met
both corners but were undone (design notes, Tail and degeneration mismatch). At slow six of the
ten searches end at code 127, because the first trial at code 128 decides high (design notes, MSB
trial at slow). The shape error exceeds 0.5 dB in four samples at slow, with 0.83 dB at code 160
and 0.79 dB at code 110, against the 0.5 dB that response_error_db asks at the nominal corners
only, because the OTA's gain there differs from that at the codes the capacitor ratios were set
for.

Code extremes
-------------

``make record-code-extremes`` runs the calibrated testbench at slow and 85 C and at fast and
-40 C without mismatch (commit 7c7d553, schematic, before the drawn cells and the two-period
chop; not run again since).

====================  ======  =================  ==============  ==========================
case                  code    calibrated cutoff  response error  verdict
====================  ======  =================  ==============  ==========================
slow, 85 C            255     8.75 MHz           1.40 dB         missed (cutoff and shape)
fast, -40 C           9       10.21 MHz          1.17 dB         cutoff met, shape missed
====================  ======  =================  ==============  ==========================

At slow and 85 C the cutoff never reaches 10 MHz (tuning_range_high), so the search runs to the
top code. The shape row is set for the three sign-off corners, and the OTA's gain differs at
these codes.

HD3 at slow and 85 C
--------------------

``make record-hd3-slow-hot`` gave hd3 -37.5 dBc at slow and 85 C, against -50 (commit 7c7d553,
schematic; not run again since). The held code
is 255, where the loads are out of saturation (design notes, Headroom at slow and hot).

Start without ibias
-------------------

``make record-no-ibias`` (commit 7c7d553, schematic; not run again since) enables the chip at tt
with the ibias source at zero (only its 10 Mohm
to the bias supply left on the pin). The search ended at code 0 with done and cal_err both high
2.55 us after time zero, so cal_err rises as it must.

Duty cycle and replica offset
-----------------------------

``make record-duty-cycle`` runs two copies of the tuner at tt on one co-simulated controller,
one with 20 mV in series with an input of its replica OTA, at a held code of 67. The figure is
the shift of Gm/C at which the replica's decision flips, planted against clean. The replica
integrates over two whole clock periods with the chop swapped on the rising edge between them
(schematic, the replica of commit 3d5b194 with C_rep halves of 62.8 um; that run's comparator
still stored its offset, and the held values do not pass through the comparator).

=====  ==================  ======================  =============================
duty   held, clean         held, 20 mV planted     shift of Gm/C at the decision
=====  ==================  ======================  =============================
45 %   76.746 mV           77.736 mV               -1.274 %
50 %   76.746 mV           77.736 mV               -1.274 %
55 %   76.746 mV           77.736 mV               -1.274 %
=====  ==================  ======================  =============================

The bar is 0.3 %, missed. The residue no longer depends on the duty cycle (the falling-edge chop
of commit 03751f6 read -5.31, -2.57 and +0.40 %), but it follows the offset's sign, +1.380 % with
-20 mV planted in an earlier run of the same replica.

Comparator offset
-----------------

``make record-comparator-offset`` finds the comparator's trip point by bisection (10 halvings
over +-4 mV, after a high and after a low decision) in each of 20 mismatch samples at tt
(schematic). The trip level is taken as half of the 0.16 V that the reference leaves across the
replica's divider.

====================================================  ========  =========  ===========  ========
comparator                                            mean      sigma      of 80 mV     verdict
====================================================  ========  =========  ===========  ========
first circuit (commit 03751f6)                        0.154 mV  0.336 mV   0.42 %       missed
offset stored during reset (not adopted)              -0.028 mV 0.148 mV   0.19 %       met
in use, thick-oxide tail switches (commit 3d5b194)    0.131 mV  0.332 mV   0.42 %       missed
====================================================  ========  =========  ===========  ========

The bar is 0.2 mV (0.25 %). The comparator that stored its offset stopped the whole-chip startup
testbench at fast and was not adopted (design notes, Offset stored in the reset phase, not
adopted).

Crossings of the ranges
-----------------------

``make record-crossings`` runs the tuning, stability and calibrated testbenches at four
crossings (benches/crossings/crossings.toml; commit 7c7d553, schematic; not run again since).

====================================  ==============  ===========  ==========  ==============  ======
crossing                              code 0 / 255    loop margin  calibrated  response error  noise
====================================  ==============  ===========  ==========  ==============  ======
ss, 1.08 V, -40 C, typical passives   6.80 / 11.16    75.3 deg     10.69 MHz   0.20 dB         224 uV
ff, 1.08 V, 85 C, bcs passives        6.53 / 11.33    79.0 deg     9.59 MHz    0.14 dB         276 uV
ss, 1.08 V, -40 C, bcs passives       7.71 / 13.01    75.1 deg     11.22 MHz   0.72 dB         216 uV
ff, 1.32 V, 85 C, wcs passives        5.45 / 9.30     79.1 deg     9.18 MHz    0.36 dB         307 uV
====================================  ==============  ===========  ==========  ==============  ======

The cutoffs in the second column are in MHz. Every loop stays stable, but the calibrated cutoff
misses at three crossings (10.69, 11.22 and 9.18 MHz) and the noise at ff with wcs passives, so
the replica does not track the filter once the passives move away from the transistors' corner.
The smallest step ratio was 0.984 to 0.990, and code 255 gives 9.30 MHz at ff with wcs.

Whole chip on the drawn cells
-----------------------------

One run of ``signoff run signoff/faiquad.toml`` with the drawn OTA and CMFB (commit dd6a93e)
read wake_time 453 to 1002 ns (design notes, Whole chip on the drawn cells). The cause was the
CMFB's sense midpoint routed beside its wake ramps (design notes, Common-mode sag after wake on
the drawn CMFB), and signoff/faiquad.toml has simulated the extracted cells since commit 3d5b194.

Power-down current by branch
----------------------------

``make leakage`` lists every analog branch's current at ff, 1.32 V and 85 C (design notes,
Power-down current by branch). At commit 803e1a9 (schematic) it read 298.5 nA in total against
the 0.3 uA of the analog budget: bias 26.4, DAC 33.7, the filter's eight OTAs, four CMFBs and
supply switch 167.3, replica 26.5, replica OTA 7.1, its CMFB 23.7 and comparator 14.0 nA.
