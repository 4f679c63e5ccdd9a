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
of cutoff_calibrated_mismatch at slow and at fast.

=======  ==================  ===========  ================  ========
corner   calibrated cutoff   codes        response error    verdict
=======  ==================  ===========  ================  ========
slow     9.63 to 10.29 MHz   111 to 143   0.34 dB nominal   met
fast     9.40 to 9.88 MHz    34 to 42     0.41 dB nominal   missed
=======  ==================  ===========  ================  ========

One fast sample (sample 6) reads 9.40 MHz against 9.5. The nominal fast run ends 3.8 % low
(9.62 MHz), so the sample spread of about 1.5 % (1 sigma) leaves no margin there.

Code extremes
-------------

``make record-code-extremes`` runs the calibrated testbench at slow and 85 C and at fast and
-40 C without mismatch.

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

``make record-hd3-slow-hot`` gives hd3 -37.5 dBc at slow and 85 C, against -50. The held code
is 255, where the loads are out of saturation (design notes, Headroom at slow and hot).

Start without ibias
-------------------

``make record-no-ibias`` enables the chip at tt with the ibias source at zero (only its 10 Mohm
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
over +-4 mV, after a high and after a low decision) in each of 20 mismatch samples at tt (commit
03751f6). The offset is 0.154 mV mean and 0.336 mV sigma, 0.42 % of the 80 mV trip level against
0.25 %, with samples from -0.488 to +0.629 mV and no hysteresis above 7.8 uV. The trip level is
taken as half of the 0.16 V that the reference leaves across the replica's divider.

Crossings of the ranges
-----------------------

``make record-crossings`` runs the tuning, stability and calibrated testbenches at four
crossings (benches/crossings/crossings.toml).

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
Power-down current by branch). At commit 3d5b194 (schematic) it read 295 nA in total against
0.3 uA: bias 23.4, DAC 33.7, the filter's eight OTAs, four CMFBs and supply switch 167.0, replica
26.5, replica OTA 7.1, its CMFB 23.6 and comparator 14.0 nA.
