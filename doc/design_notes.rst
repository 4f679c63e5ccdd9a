Design notes
============

Each note records a failure met while designing the blocks, with its cause and the fix. Figures
are from schematic simulations at the corner named.

OTA
---

Undegenerated auxiliary pair
   HD3 of one OTA swung from -20 to -77 dBc over the code range. The auxiliary pair sat in weak
   inversion, so its third-order term did not scale with the main pair's. Both pairs now have
   about the same gm·R (the auxiliary resistor is four times the main one), which keeps the
   cancellation as ntail scales both tails.

HD3 at the lowest codes
   At code 0 one OTA gives -33 dBc at tt. Gm falls only as about I^0.37, so the relative swing of
   the tail current grows at low codes. Within 220 uA and a Gm span of 2.2 this was not fixed.
   The OTA meets -60 dBc from about code 20 upwards, and the corners that calibrate to low codes
   (fast) rely on the filter's own HD3 figure.

Starved loads at code 255
   PMOS loads of 40u/1u went into triode at the top code. They are now 120u/1u, which raised the
   capacitance on cmc and slowed the wake-up.

Headroom at slow and hot
   At ss, 1.08 V, 85 C and code 150 the stack needs 1.30 V (tail 0.30 V, main pair Vgs 0.60 V,
   signal 0.125 V, load 0.27 V). The main pair must stay in strong inversion for the cancellation
   to hold over the code range, which is the main cost. At code 255 an operating-point deck of one
   OTA on its CMFB, with the inputs at vcm - 25 mV ± 0.1 V and the outputs at vcm + 25 mV ∓ 0.1 V,
   gave the budget below (schematic). The stack is 0.18 V (-40 C) and 0.32 V (85 C) short of
   50 mV margins on tails and loads.

   ==================  ========  ========
   ss, 1.08 V, 255     -40 C     85 C
   ==================  ========  ========
   vcm                 0.83 V    0.87 V
   tail Vdsat          0.15 V    0.21 V
   main pair Vgs       0.63 V    0.69 V
   load Vdsat          0.19 V    0.25 V
   tail Vds - Vdsat    -0.03 V   -0.10 V
   load Vds - Vdsat    -0.05 V   -0.12 V
   ==================  ========  ========

Redesign for gain and headroom, not adopted
   A redesign was simulated in full and then set aside, and the OTA above is the one in use. It had
   a main pair of 34.4u/2u, degeneration 9 squares, auxiliary pair 5u/2u with 6 squares, main
   tail four DAC units and auxiliary tail half a unit (so the main pair carries 36 uA at code 72),
   loads 300u/1u, an NMOS cross-coupled pair of 1u/2u with a tail of 1u/0.5u from ntail, DAC diode
   and tail units of 8u/0.5u, the vcm replica's input device at the main pair's density, and the
   filter capacitors drawn at 0.26 and 2.26 pF (section A) and 0.28 and 0.61 pF (section B).

   In the tuning testbench at both temperature ends, the cutoff rose up to code 255
   at every corner (smallest step ratio 1.013), code 255 reached 10.76 MHz at slow and 85 C and
   code 0 gave 9.40 MHz at fast and -40 C. The response shape error at the 10 MHz code was 0.1 dB
   at tt. In an operating-point deck of one OTA at ss, 1.08 V and code 255, tails and loads stood
   52 mV (85 C) and 96 mV (-40 C) beyond saturation at the signal peaks with vcm at 0.72 V.

   In the whole run of signoff/faiquad.toml on that design, hd3 read -39,
   -38 and -31 dBc at tt, slow and fast against -50. The cross-coupled pair runs in weak inversion
   with 0.2 V differential across its gates, so it switches fully at the signal peaks, and its
   current is far from linear. With the cross-coupled pair's tail switched off, hd3 still read -44,
   -37 and -33 dBc, so the larger cause is the main pair itself. At 36 uA and a density of 2 uA per
   square it has a much shorter linear range than the first cut's pair at 96 uA. wake_time read 362
   and 391 ns at slow and fast, because the wider loads put about twice the gate capacitance on
   cmc. The replica did not flip at slow (the search ended at code 255, then 206 with a taller
   vcm), so cutoff_calibrated read 12.2 MHz there. The vcm replica also sat about 0.1 V below the
   level that the headroom budget assumed. The OTA gain at the 10 MHz code was 27.0 to 31.0 dB.

Wide main pair with short loads, not adopted
   A fourth attempt kept the tails (eight and one DAC units) and the main pair's current, and won
   headroom from width: main pair 48u/1u with 10 squares, auxiliary pair 29u/1u with 40 squares,
   loads 288u/0.3u (W/L 960 with less gate area on cmc than 120u/1u), a vcm replica with its input
   device at the new density and a follower that lifts the tail replica's drain with the tail's
   Vdsat, and the filter capacitors scaled by 1.15. In the one-OTA deck at ss, 1.08 V and code 255,
   tails and loads stood 0.09 and 0.07 V beyond saturation at the signal peaks at -40 C, and 0.08
   and 0.00 V at 85 C. The single-OTA third harmonic from the held-output transfer curve was -62 dBc
   at tt and code 72, against -65 dBc for the OTA in use.

   The tuning testbench still failed. At slow and 85 C the cutoff went from 5.27 MHz at code 0 to
   6.88 MHz at code 96 and stayed there (step ratio 0.992), and at fast and -40 C it peaked at
   12.29 MHz at code 96 and fell to 12.02 MHz (0.994), with code 0 at 9.95 MHz. The OTA gain fell
   from 20 to 22 dB at code 0 to 9.5 and 12.6 dB at code 255, also where the loads had 0.3 V of
   margin. The output conductance grows with the current (main pair gds 137 uS at 279 uA, an
   Early voltage of about 2 V, lower still at the wider pair's lower Vov, and loads of 98 uS at
   L = 0.3 um or 58 uS at 0.5 um), while Gm grows only as about I^0.3. The OTA in use loses 5 dB
   over the code range at fast and -40 C and 11 dB at slow and 85 C. Headroom alone therefore
   cannot keep the cutoff rising to code 255, and a conductance that tracks the code (the
   cross-coupled pair, made linear) or a cascode is needed.

DC gain
   An sg13_lv NMOS has an Early voltage of only 1 to 4 V even at L = 8 um, against 10 to 40 V for
   an sg13_lv PMOS, so the input pairs set the output conductance. Four ways to 34 dB were
   simulated, the first three in a deck of one OTA at code 72:

   #. Longer and wider devices alone (the redesign above without its cross-coupled pair): 24 to
      25 dB at every corner.
   #. A cascode with its gate on the same input (a self-cascode on the main pair): 28 dB at tt,
      with the main pair 72 mV inside triode. A cascode with a bias line of its own does not fit,
      because the pair and the cascode need more than the main pair's Vgs of about 0.45 V between
      the outputs and the pair's sources.
   #. An NMOS cross-coupled pair on the outputs, in weak inversion, with its tail from ntail. It
      cancelled 0.55 of the output conductance at ff and -40 C and 0.40 at ss and 85 C, and the
      gain reached 27 to 31 dB, but it ruined HD3 (above).
   #. The wide main pair with short loads (above): 22.3 dB at the 10 MHz code at fast and -40 C,
      the only run that crossed 10 MHz, limited by the output conductance of the main pair and of
      the 0.3 um loads, both proportional to the current.

   The first cut keeps 12 to 23 dB, and ota_gain stays in the pending list.

Two-finger pairs detune the third-order null
   The layout draws each input pair device as two units of one finger, for common centroid, and
   the extracted OTA therefore has two 5 um fingers where the schematic had one of 10 um. On the
   extracted cells hd3 read -49.8 dBc at tt, and the schematic with ng = 2 on M1, M2, M5 and M6
   read -49.1 dBc, against -57.1 dBc with ng = 1 (hd3 testbench, tt, schematic). The narrower
   fingers change the two pairs' transconductance by different amounts, which moves the third-order
   null. The schematic now gives the drawn finger counts, and the auxiliary tails were swept at
   tt: 3.5, 4, 4.5, 5 and 5.5 um gave -44.8, -49.1, -56.2, -71.8 and -60.5 dBc, and an auxiliary
   pair of 6 or 8 um with 4 um tails gave -51.6 and -47.6 dBc. The tails are now 5 um wide, and
   the search in that testbench ended at code 80 instead of 67 at tt, because the larger auxiliary
   current takes back more of the main pair's transconductance. hd3 then read -70.9 dBc at tt,
   -54.7 dBc at slow and -69.8 dBc at fast on the extracted cells (codes 82, 140 and 47, with the
   stored-offset comparator of that time).

Filter capacitors for the shape over corners
   The capacitors were first drawn for the ideal Q at tt and code 72 with the OTA's finite gain,
   which put section B at a ratio for Q = 1.81, and the calibrated response's shape error read
   0.64, 1.19 and 0.37 dB at tt, slow and fast against 0.5. The gain differs between the
   corners' calibrated codes (code 68 at tt, 119 at slow, 36 at fast), so one set of ratios has to
   serve all three. A sweep of the ratios (``c1/c2`` of section A from 0.30 to 0.52 and of section
   B from 2.0 to 3.8, and section B's size) at those codes gave the shape below in the calibrated
   testbench (schematic, no mismatch). The last row is drawn, scaled by 0.985 to centre the
   cutoff. The error is very sensitive to section A's ratio, and it is met with about 0.1 dB to
   spare.

   ==============================  =========  =========  =========
   ratios of sections A and B      tt         slow       fast
   ==============================  =========  =========  =========
   0.357 and 3.28 (first cut)      0.64 dB    1.19 dB    0.37 dB
   0.46 and 2.2                    0.14 dB    0.62 dB    0.30 dB
   0.50 and 2.2                    0.52 dB    0.19 dB    0.79 dB
   0.48 and 2.0                    0.23 dB    0.39 dB    0.40 dB
   ==============================  =========  =========  =========

   On the drawn OTA and CMFB, with the two-finger pairs and 5 um auxiliary tails, the same ratios
   read 0.30 and 0.53 dB at tt and fast, and the calibrated cutoff sat 1 to 4 % low (9.89, 9.59
   and 9.55 MHz at codes 82, 140 and 47). The ratios were swept again at those codes in an .ac of
   the core at a fixed code (extracted OTA and CMFB), with section A's ratio scaled by 0.9 to 1.0,
   section B's by 0.92 to 1.16 and every capacitor by 0.92. Section A at 0.9 gave 0.10, 0.67 and
   0.17 dB, and the drawn set of 0.457 and 1.84 (A at 0.95 and B at 0.92 of the earlier ratios)
   gave 0.17, 0.45 and 0.34 dB at tt, slow and fast.

HD3 over the supply and temperature crossings
   With the search's own code, hd3 misses -50 dBc at the cold end of fast and at the hot end of
   the low supply (hd3 testbench, extracted OTA and CMFB). Two causes were found in an operating
   point of the core at the held code (schematic OTA). At ff, 1.32 V, -40 C and code 13 the
   auxiliary pair carries 5.5 uA with Vgs - Vth of 38 mV, in weak inversion, so its third-order
   term no longer follows the main pair's. At tt, 1.08 V, 85 C and code 127 the loads stand 93 mV
   beyond Vdsat at rest while the outputs swing about 0.1 V a side, and the tails 35 mV. A
   separate supply 0.15 V above vdd for the loads alone gave -58.1 dBc there (from -43.5) and
   -60.6 dBc at ss, 1.32 V, 85 C and code 191 (from -47.7), and left ff, 1.32 V, -40 C at -48.7.
   The hot crossings are therefore set by the loads' headroom.

   Three changes were simulated in a testbench of the analog core with the code held at the code
   that the search found on the OTA in use, 2 us from the operating point and hd3 over two periods
   from 1 us. It gives the hd3 testbench's figures within 0.1 dB at those codes. The first doubled
   the tails (64u and 10u) with the DAC's diode and the bias's two ntail mirrors, so that every
   current stayed. The second set the auxiliary tails to 4.5, 5.5 and 6 um. The third doubled the
   tails and the loads (240u/1u) and set the auxiliary tails to 11 or 10.5 um. Figures in dBc, at
   the codes in brackets, extracted:

   ==============================  =====  =====  =====  ========  ========  ========  ========  ========
   OTA                             tt     slow   fast   ff 1.32   tt 1.32   ff 1.08   tt 1.08   ss 1.32
                                   (75)   (127)  (43)   -40 (13)  -40 (41)  -40 (25)  85 (127)  85 (191)
   ==============================  =====  =====  =====  ========  ========  ========  ========  ========
   in use (aux tails 5 um)         -71.8  -56.7  -66.7  -48.6     -49.6     -53.6     -43.4     -47.6
   aux tails 4.5 um                -59.6  -59.0  -61.4  -47.3     -44.4     -48.7     -43.9     -48.1
   aux tails 5.5 um                -59.0  -53.6  -56.7  -47.7     -63.3     -59.3     -42.9     -47.2
   aux tails 6 um                  -54.3  -51.6  -52.4  -44.6     -54.5     -49.6     -42.6     -46.9
   tails doubled                   -69.8  -56.3  -65.3  -51.0     -49.5     -52.5     -41.7     -45.6
   tails and loads doubled         -71.6  -59.1  -65.8  -50.9     -49.3     -52.2     -46.5     -51.1
   same, aux tails 11 um           -59.2  -55.0  -56.8  -50.8     -62.2     -62.1     -46.0     -50.6
   same, aux tails 10.5 um         -63.3  -56.7  -59.9  -51.5     -53.9     -57.0     -46.2     -50.9
   ==============================  =====  =====  =====  ========  ========  ========  ========  ========

   No auxiliary width reaches -50 dBc at ff, 1.32 V, -40 C, and the doubled tails alone did not
   help the hot crossings. The last row was run through the hd3 testbench with its own search at
   every corner and crossing. It met -50 dBc everywhere except at slow_hot (-35.8 dBc at code 255)
   and at tt, 1.08 V, 85 C (-47.0 dBc at code 123, where the filter sits below 9 MHz), with
   -51.5 dBc at fast_cold and -63.5 dBc at tt. At fast, however, the calibrated testbench read
   308 uVrms of noise against 300 and a response error of 0.52 dB against 0.5 (0.33 dB at tt,
   from 0.15). The wider tails and loads have more gm at the same current, so they put more noise
   current on the outputs. The change was not adopted, because both rows hold at fast on the OTA
   in use. The low-supply hot crossings also stay tied to tuning_range_high, because there the search
   ends where the filter is below 10 MHz.

Tail and degeneration mismatch
   Over the ten fixed-seed mismatch samples the calibrated cutoff read 9.16 to 9.86 MHz at fast
   (signoff sim on commit 59ab6d8) and 9.48 to 10.34 MHz at slow (make record-calibrated-mismatch
   on commit 51fba04), both on the extracted OTA and CMFB. The samples were rerun outside the
   project with a copy of the kit's mismatch models in which every random draw is made whatever
   the instance's mm_ok and then scaled by it, so that mismatch can be confined to a group of
   devices while every device keeps its own draw. For fast sample 8
   (9.16 MHz, code 34 against 43 without mismatch):

   - The filter with the code held at 43 read 9.43 MHz with its own mismatch alone, against
     9.72 MHz without mismatch (-3.0 %). Its OTAs alone gave -2.9 %: their tails -2.3 %, their
     degeneration resistors -0.7 %, their input pairs +0.2 % and their loads nothing. Its CMFBs
     gave -0.1 %.
   - The bias and the DAC moved the filter by +1.8 % at code 43 and the replica's held value by
     +2.2 % at code 40, so the search followed them (code 40, 9.76 MHz).
   - With the tuner's mismatch alone the search ended at code 38, with its OTA alone at 40 and
     with its comparator alone at 42. At about 0.5 % of cutoff per code at fast, the replica read
     about 2 % too much Gm/C.

   Over the ten fast samples the filter's own mismatch moved its cutoff at code 43 by 1.3 % (1
   sigma), and the tuner's alone moved the search by 2.6 codes (about 1.2 %), of which the replica
   OTA's by 2.1 codes. In a testbench of one extracted OTA at the current of code 40 at fast, its
   outputs held at vcm, Gm varied by 0.66 % (1 sigma, 60 seeds): 0.65 % from the four tails
   (0.47 % from the main tails of 16 um2, 0.35 % from the auxiliary ones of 2.5 um2), 0.29 % from
   the rppd units of 1 um by 7.5 um and 0.07 % from the input pairs. The replica reads one OTA,
   and its decision spread (about 1.0 %) exceeds that OTA's Gm spread, while the filter's cutoff
   spreads by twice the Gm spread of one OTA although it holds eight, so each OTA weighs by more
   than an eighth. The OTA's tail and degeneration matching sets the spread on both sides.

   Three versions with longer tails were run through the whole chip (extracted OTA and CMFB). In
   each the tails are 1 um long at the same W/L (main 64u, 16 fingers), with the DAC's diode and
   the bias's ntail mirrors scaled alike, and each rppd unit is 2 um wide and about 15 um long,
   which keeps the resistance; one OTA's Gm then varies by 0.34 % (1 sigma) in the same
   testbench. At L = 1 um the auxiliary tails draw 6.5 % (85 C) to 9.4 % (-40 C) less per unit
   against the main ones than at 0.5 um, which moves the third-order null.

   #. Tails and resistors of four times the area, auxiliary tails 10 um, rppd units 15 um long:
      the ten fast samples read 9.60 to 9.94 MHz, but hd3 fell to -45.4 dBc at fast_cold (from
      -48.6, code 11) and -36.1 dBc at slow_hot (from -37.0), and the response error at slow rose
      to 0.51 dB (code 127). Not adopted.
   #. Auxiliary tails 10.7 um and rppd units 15.2 um, the bias's follower and reference diode left
      at 0.5 um: hd3 -50.3 dBc at fast_cold and -36.7 dBc at slow_hot, but the response error at
      slow read 0.56 dB (9.74 MHz at code 127), and one fast mismatch sample's transient stopped
      with a time step too small. Not adopted.
   #. The same with the follower and reference diode scaled, and the comparator's wire loads
      (Latch clock nodes without wire loads, under Comparator). Adopted in commit ce355f5 and
      undone since. The calibrated cutoff over mismatch read 9.56 to 9.85 MHz at fast and 9.82 to
      10.12 MHz at slow, and every CI row that held before still held, but against the OTA with
      the tails of 0.5 um it lost a case where a requirement binds and worsened two listed misses
      by more than a tenth (CI runs of commit ce355f5 and, for the tails of 0.5 um, of commit
      803e1a9, extracted OTA and CMFB):

      - At slow the highest cutoff of the tuning sweep (codes 0 to 255 in steps of 32, code
        held) fell from 10.04 MHz (code 160) to 9.97 MHz, so no code reached 10 MHz there.
      - hd3 at ss, 1.32 V, 85 C went from -47.6 dBc (code 191) to -44.9 dBc (code 223), 36 % more
        third harmonic.
      - The rejection at slow_hot (code 255) went from 18.0 dB to 17.0 dB, 12 % less.

      The 10.7 um auxiliary tails restored the null only in part: hd3 improved at the cold corners
      (fast_cold -48.6 to -49.5 dBc, tt, 1.32 V, -40 C -49.6 to -56.7 dBc) and fell at the typical
      and hot ones (tt -71.9 to -61.7 dBc, fast -66.7 to -58.8 dBc). At ss, 1.32 V, 85 C the
      search ended about 30 codes higher, where the PMOS loads have less headroom. The longer
      tails and the scaled bias also lowered the cutoff at the high codes at slow, and at slow_hot
      the passband and the rejection fell with the OTA's gain. All these figures were in the
      project's runs; the change passed because a tenth was taken of the decibels, where it is
      taken of the ratio that a figure in dB expresses (0.83 dB).

   The OTA's tails and rppd units, the DAC's diode, the bias, the comparator and the whole-chip
   testbenches are again those of commit 59ab6d8. Over the ten samples the calibrated cutoff then
   reads 9.48 to 10.34 MHz at slow and 9.16 to 9.86 MHz at fast (Recorded runs), and
   cutoff_calibrated_mismatch stays unmet there: the tails set the spread, and no length of them
   was found that holds hd3, the shape and the tuning range with it. In strong inversion the
   threshold part of a tail's current error at a given current goes as 1/L whatever its width,
   so mainly length helps. An estimate from the two spreads at fast (0.20 MHz at 0.5 um,
   0.08 MHz at 1 um, 1 sigma), not a run, puts 0.75 um near 0.12 to 0.13 MHz; fast sample 8,
   2.9 sigma below the nominal 9.73 MHz, would then read about 9.35 to 9.38 MHz, still under
   9.5 MHz.

CMFB
----

Error pair in triode
   A 2u/1u PMOS mirror limited the error pair's input range to about 0.76 V at slow and cold, which
   put the sensing device into triode. The mirror is now 10u/0.5u.

Phase margin at code 0
   The phase margin was 32 degrees at code 0, because the output pole falls with the code
   current. A Miller capacitor of 337 fF from each output to cmc brought the worst case to
   50 degrees, at the cost of 0.34 pF on each filter node.

Wake-up of the filter nodes
   In power-down the PMOS loads and the tails are off. At wake the tails came back before the
   loads, pulled the outputs near 0 V, and the common mode then overshot to 1.06 V, outside the
   error amplifier's input range. The sense resistors also passed only a third of a fast
   common-mode step at once, the rest following with a 400 to 600 ns time constant from their own
   capacitance to the substrate. The output common mode took about 850 ns to settle at tt. The
   CMFB now has two windows timed from pd by an rppd and cap_cmim delay: for about 40 ns after pd
   falls cmc is tied to both outputs, so the loads start as diodes and carry the tails' own
   current, and for about 100 ns the sense midpoint is tied to both outputs, so the loop senses the
   common mode directly and the sense network holds no stale charge when it opens. The node common
   mode then settles in 88 to 175 ns at tt and 259 to 346 ns at fast, code 72. At slow, ntail
   arrives about 50 ns late, after the first window, and the nodes still fall to 0 V.

Wake windows too short
   With 58 kohm and 0.5 pF the windows ended 15 and 45 ns after pd fell, before vcm arrived, and
   the loop then chased vcm. The delay is now 1 pF with longer rppd.

Leakage through the wake switches
   With the diode switches closed during power-down, the outputs were held at vdd against the off
   tails, and the power-down current rose to 1.19 uA at fast. The diode window is now a NOR with
   pd, so it opens only after pd falls. One CMFB with its OTA then leaks 106 nA at fast, against
   57 nA before.

Power-down leakage of the CMFB
   At ff, 1.32 V and 85 C one CMFB drew 73 to 76 nA in power-down. The cmc pull-up M8 fed
   three off paths: the error pair and its tail (20 nA), the diode-window switches into the
   outputs near 0 V (34 nA, the PMOS M18 and M20 at minimum length being most of it), and the
   window logic, whose off NMOS devices of 0.5 um length leaked more than minimum-length ones
   (sg13_lv NMOS leaks about 2 nA/um at 0.13 um and 13 nA/um at 0.5 um there, while PMOS
   leakage falls with length). An NMOS M31 opened by pd now sits above the error tail, M18 and
   M20 are 8u/0.3u, and the off devices of the window logic are short NMOS or 0.3 um PMOS. M15
   keeps its minimum length, because the sense NOR times the end of every replica reset. One
   CMFB now draws 25 nA. The remaining 7 nA of the NMOS halves M17 and M19 is needed for the
   window at slow, where the PMOS halves barely conduct. In the startup testbench the wake time moved from
   167, 198 and 252 ns to 207, 248 and 173 ns at tt, slow and fast.

Sense window too short at fast
   The inverter on sense_ramp switched near the NMOS threshold, so the sense window ended 105, 141
   and 188 ns after pd fell at fast, tt and slow. At fast the common mode was still settling when
   sensing returned to the resistors, and it dipped 13 mV and recovered over about 500 ns.
   wake_time read 285 ns at fast and 270 ns at slow on the schematics and 310 ns at fast on the
   extracted cells. M13 is now 4u/0.13u, which puts the threshold near vdd - Vthp, and R4 is
   340 um. The window then ends 152, 166 and 177 ns after pd falls at fast, tt and slow.

Body charge of the sense resistors
   Each sense resistor is 4 Mohm of rhigh with about 125 fF of body capacitance along it, which
   settles to the outputs' common mode with a time constant of RC/pi^2, about 50 ns at tt and
   70 ns at slow. The netlist reducer used to join the drawn segments into one device, which put
   that capacitance at outp and mid. With every segment kept (commit a04a3dc), the startup
   testbench read wake_time 489, 922 and 353 ns at tt, slow and fast after a 20 us sleep. The
   sense window closed about 170 ns after pd fell, while the body still held charge from the
   sleep and from the wake transient. That charge then flowed into mid, and the loop, holding
   mid at vcm, pulled the outputs' common mode down by it over the bypass capacitance: 10 to
   30 mV, which returned over about 1 us. Each sense resistor is now four sections of 1 Mohm, and
   minimum transmission gates (0.15/0.13 um) tie the three taps of each to mid whenever the sense
   switches close, so each section settles sixteen times faster. In a wake testbench of the
   analog core, taps switched by devices of the main sense switches' size (0.3 and 0.6 um)
   injected enough charge into the strings at the end of the window to leave 462 ns at tt, one
   tap in the middle of each resistor left 575 ns at slow, and larger bypass capacitors (10 um
   squares, no taps) turned the sag into a slower tail that still read 497 ns at fast and
   -40 C. The tap columns lie between the output and mid columns and take away the 27 fF that
   mid used to couple to each output, so C1 and C2 are 5.2 um squares again.

Bias
----

ibias in power-down
   With its mirror switched off, the ibias pin climbed until the switch leaked, and the block
   sank 9.6 uA in power-down. A PMOS clamp now ties ibias to vdd in power-down, so the external
   source returns its current to vdd.

ibias pin at wake
   In power-down the pin sits just above vdd, and its 1 pF must fall to about 0.56 V at wake.
   At slow the NMOS switches M1 and MSW1 have about 0.1 V of overdrive and saturate while the pin
   is high, so its charge could leave only as a small excess current through the diode M2.
   nbias stayed about 10 mV high and ntail 1.4 % high for about 1 us, which moved vcm by 14 mV
   and the filter's gain by 1.5 % during the wake. PMOS halves M1P and MSW1P (16u/0.3u, gate pd)
   make both switches transmission gates, which conduct while the pin is high. In a wake
   testbench of the analog core with the tapped sense resistors, a 20 us sleep at slow then
   read 260 ns against 804 ns with the NMOS switches alone. With the PMOS halves in place, two of
   ten mismatch samples at slow and the vcm step of bias_startup at fast and -40 C found no
   operating point, each stopping at the ibias pin. The testbenches that start in power-down now
   set a nodeset of vdd on the pin, where power-down holds it, and every one of those operating
   points converged by gmin stepping.

vcm and iref slow at wake
   vcm is charged by one tail unit (12 uA at code 72, 3 uA at code 0) into about 1 pF of gates,
   and takes 593 ns to 0.2 % at slow and code 0. ntail is late only because iref is late. A boost
   was built and simulated: for a window after pd falls, timed by a 2 uA current from iref into a
   cap_cmim (60 ns at fast, 95 ns at slow), a copy of the vcm replica chain seven times the size and
   a copy of five DAC reference diodes were joined to vcm and iref through single switches. At code
   72 the whole core then woke in 162 ns at tt, 193 ns at slow and 137 ns at fast, against 963 ns at
   slow without it. In the whole chip, however, the search then ended at code 192 at tt (the MSB
   trial decided wrong) and operating points at slow failed, and bias and DAC leaked 253 nA in
   power-down at fast against 159 nA. The boost is not in the design.

Power-down leakage of the bias
   The bias block drew 110 nA in power-down at ff, 1.32 V and 85 C. M7 held the full supply
   with its gate at 0 V under the pgate pull-up (67 nA), the vcm follower M13 stood over the
   tail replica M14 (30 nA), and the ibias switch M1 leaked into the nbias clamp (11 nA). Each
   path now has a second off device in series: MSW7 between pgate and M7, MSW13 over the
   follower, and MSW1 in series with M1. MSW7 and MSW4 sit at the drains, so the mirrors see
   no degeneration, and they are 8 um wide, because at 2 um the drain drop moved vcm by 9 mV at
   fast. vcm then sits 2.4 to 2.5 mV below its former value at fast and at slow, code 72. The
   block now draws 23 nA.

ibias switch starved at slow
   With M1 and MSW1 at 2 um each, the stack could not pass 10 uA at ss, 1.08 V and -40 C, where
   nbias sits at 0.48 V and leaves the switches about 0.1 V of overdrive. The ibias pin rose to
   1.6 V, part of the reference current went into the clamp's junction, and the calibration
   ended at code 219 instead of 117. Both are now 8 um wide, and the pin sits at 0.56 V there
   (0.75 V with the single 4 um switch before).

vcm replica does not follow the tail's Vdsat
   From code 0 to 255 at ss, 1.08 V and 85 C the tail replica's drain (node source) rose only from
   0.167 to 0.184 V while its Vdsat rose from 0.138 to 0.208 V, so the tails lose their margin
   at the top codes. With M12 at 0.8u/1u and M13 at 8u/1u, the drain stood 0.09 to 0.19 V above
   Vdsat at every code, corner and temperature end in a deck of bias and DAC alone. This raises
   vcm by about 0.1 V at the top codes, which the loads of the OTA in use cannot take, so it was
   tried only with the wide main pair (OTA notes) and is not in the design.

Power-down current by branch
   The branches below were measured with pd high from the leaked operating point, each block
   on its own supply, averaged over 100 ns of transient, at ff, 1.32 V, 85 C and code 36 on the
   schematic (``make leakage``, which writes every device above 0.5 nA to
   build/records/leakage.txt). The first column is the first circuit, the second the circuit
   before the supply switch of the OTAs, and the third that of commit 3d5b194.

   ============================================================  ========  ========  ========
   branch                                                        first     before    3d5b194
   ============================================================  ========  ========  ========
   bias: pgate pull-up M11 through M7 (now MSW7 in series)        67 nA     13 nA     13 nA
   bias: follower M13 over tail replica M14 (now MSW13)           30 nA     2.5 nA    2.5 nA
   bias: ibias switch M1 into the nbias clamp M3 (now MSW1)       11 nA     5.6 nA    5.6 nA
   bias: pd inverter M5                                           2.5 nA    0.5 nA    0.5 nA
   bias, whole block                                              110 nA    23 nA     23 nA
   dac: iref sink M4, fed by the sources' gate current (MSW4)     17 nA     7.1 nA    2.4 nA
   dac: steering switches into ntail (MCLR) and ground            16 nA     16 nA     15 nA
   dac, whole block                                               48 nA     38 nA     34 nA
   cmfb: error pair and tail, M2 and M3 (now M31)                 20 nA     2.5 nA    2.5 nA
   cmfb: diode-window PMOS M18 and M20                            27 nA     6.2 nA    6.2 nA
   cmfb: diode-window NMOS M17 and M19                            7.0 nA    7.0 nA    7.5 nA
   cmfb, one block                                                76 nA     25 nA     24 nA
   ota, one block                                                 34 nA     34 nA     7.1 nA
   filter: eight OTAs, four CMFBs and their supply switch         .         379 nA    167 nA
   comparator                                                     119 nA    116 nA    14 nA
   replica                                                        27 nA     27 nA     26 nA
   analog total                                                   995 nA    643 nA    296 nA
   ============================================================  ========  ========  ========

   MSW4 is now a 480u/0.45u sg13_hv_nmos. At 160 um it moved vcm by -7.5 mV at slow and -40 C
   (bias_startup testbench, vcm after the supply ramp, 0.6954 against 0.7030 V), and at 480 um
   its drop is a third of that. The replica's figure is taken with rst_int high, as the cleared
   controller holds it in power-down; with rst_int low it read 27 nA.

   At commit 803e1a9 the analog total is 298.5 nA, within its budget of 0.3 uA. The ibias
   switches as transmission gates (commit 51fba04) raised the bias block to 26 nA. With the
   tails of 1 um (Tail and degeneration mismatch, under OTA) M7 was 8u/1u and leaked 18.2 nA
   through the pgate pull-up against 13.3 nA at 4u/0.5u, and the total read 305 nA.

Supply switch of the OTAs
   Every OTA leaked 34 nA in power-down at ff, 1.32 V and 85 C, nine of them 306 nA, because
   the two 120u/1u PMOS loads with gate and source at vdd carry about 0.13 nA/um at full drain
   voltage, and the NMOS side below them leaks more. Shorter or narrower loads cannot help, as
   subthreshold leakage follows W/L like the current they must carry. The OTAs now take vdd
   through a thick-oxide header (spice/supply_switch.spice), 1000 um of sg13_hv_pmos at 0.45 um
   for each OTA, which pd opens through a buffer of thick-oxide inverters. An sg13_hv_pmos leaks
   about 9 pA/um there against 0.13 nA/um for the long sg13_lv loads and 27 nA/um for a short
   sg13_lv switch of comparable conductance. In the leakage testbench the filter's eight OTAs and
   four CMFBs fell from 379 to 167 nA and the replica OTA from 34 to 7.1 nA. A first size of
   1250 um an OTA dropped about 6 mV at the calibrated code at slow, which moved the calibrated
   cutoff at slow from 9.91 to 9.88 MHz and the cutoff at code 160 from 10.03 to 9.95 MHz at slow
   and -40 C, with the wake time at tt unchanged at 196 ns (schematic). 1000 um leaks 2 nA less
   an OTA and drops about 7 mV.

Longer logic in the DAC
   Lengthening the DAC's code logic to 0.5 um raised its power-down current from 38 to 141 nA,
   because an sg13_lv NMOS at ff and 85 C leaks 1.0 nA at 0.6u/0.13u and 8.4 nA at 0.6u/0.5u (the
   halo implant raises the threshold of the short device), while a PMOS falls from 1.6 nA at
   0.3u/0.13u to 0.15 nA at 0.3u/0.5u. With the NMOS devices back at 0.13 um and the PMOS logic
   at 0.5 um the DAC drew 38.3 nA, as before, because its current is set by the stack of current
   sources and steering switches, not by the logic. The logic keeps its sizes.

Second state of the vcm replica
   A block testbench of the first circuit once settled at vcm = 0.445 V. With its real loads
   (the whole core at code 72) the replica was started from six initial states (vcm, source,
   kgate and pgate all at 0, 0.3, 0.445, 0.6, 0.9 and 1.2 V, 2 us transients) and swept in
   supply from 0 to 1.4 V and back, at tt, slow and fast and at -40 C and 85 C. Every start
   reached the same point, and the sweeps showed no hysteresis, so no second state exists in
   this circuit and no start-up path was added. The bias_startup testbench keeps watching it
   against an operating point placed by nodesets, because a fully powered start would take
   its reference from whichever state it lands in.

Ringing of vcm under a load step
   The follower M13 over the tail replica M14 and the diode M15 give vcm a complex pole pair,
   with no node where a loop can be broken. The bias_startup testbench therefore steps the load
   on vcm by 0.5 uA at codes 0 and 255 with the whole core attached, and reads the phase margin
   of the second-order loop with the same overshoot. The overshoot was 8.9 to 11.8 % at code 0
   and 0.1 to 4.7 % at code 255, so the margin read 56.6 to 59.8 degrees at tt, slow and fast,
   at -40 C and 85 C (schematic). The step moved vcm by 21 mV at code 0, tt and -40 C, where vcm
   has an output resistance of about 42 kohm, so a load on vcm must stay well under its 1 uA
   budget or be buffered.

Wake from the fully leaked state
   After a power-down long enough for every held line to reach its leakage balance, the
   bias_startup testbench (pd high from the operating point, code 72) measured vcm and ntail
   within 0.2 % after 168 and 142 ns at slow and -40 C, 128 and 116 ns at tt and -40 C, and
   101 to 114 ns at fast. The first circuit took 110 and 113 ns at fast and 85 C in the same
   testbench. The wake budget of 100 ns for the bias lines is therefore met after the startup
   testbench's 100 us of sleep but not from the fully leaked state at the cold end. This is
   not fixed.

DAC
---

Slow settling with a four-unit diode
   With four diode units at 0.5 uA a unit, the diode's 0.24 mS against about 3 pF of tail gates on
   ntail took 61 ns to settle at low codes. The diode is now eight units carrying 1 uA a unit,
   which gives the same ntail voltage for the same tail current, and the worst step settles in
   28 to 43 ns over the corners.

Switched sources
   Turning the unit sources on and off kicked their shared gate line by 12 mV, which recovered
   with a 25 ns time constant, so settling took 88 to 116 ns. Each bit now steers its current to
   ntail or to a dump node, so the sources never turn off. The DAC then draws about 0.3 mA at tt at
   every code.

Wake with the gate line at vdd
   Pulling the sources' gate line to vdd in power-down made the 10 uA reference slew about 2.5 pF
   at wake, which took 160 ns. The line is now held in power-down by a switch in the reference
   diode's drain, and the DAC alone wakes in 47 to 79 ns. A switch at the gates left 6 mV of charge
   sharing.

Leakage of the switches
   Minimum-length switches and logic leaked 140 to 165 nA at ff, 1.32 V, 85 C. Switches of
   0.3 um length and smaller logic brought the DAC to 57 nA.

MSB source out of saturation
   At ss and 85 C, narrow switches pushed the MSB source out of saturation, and code 127 gave more
   current than code 128. The switch widths now scale with the bit, up to 8 um on the MSB.

Gate current of the held reference line
   In a long power-down the held iref line does not hold. The iref sink M4 of the bias leaked
   17 nA and pulled the line to 0.56 V at ff and 85 C, where the gate current of the 290 um2 of
   source gates (about 4.7 nA per 100 um2 at 0.76 V) grew to match it. The switch MSW4 in the
   bias now opens the sink in power-down, the line rests near its working level, and the DAC
   draws 38 nA instead of 48 nA. Most of the rest is the steering switches, which see the full
   supply between the sources, still on, and ntail or ground (about 15 nA). At a fixed W/L
   their leakage hardly changes with length beyond 0.3 um, and pulling the line to vdd to turn
   the sources off costs 160 ns at wake, so this is not fixed.

Replica
-------

Output switches
   Replica output switches of 1u/2u dropped 47 mV at mid-rail, which added to the droop and to the
   chopping loss. They are now 3u/6u.

Precharging C_rep to -Vref
   With C_rep precharged to -Vref and integrated through zero, the finite-gain droop moved the
   decision against the direction of the filter's cutoff shift. C_rep now integrates up from
   zero, and Vref is subtracted by a switched capacitor at the comparator input.

Reference stored in series with the comparator
   A reference stored in series with the comparator input was attenuated differently from the
   signal by the comparator's input capacitance of about 1 pF, which moved the threshold. The
   threshold is now a capacitor ratio at one node.

Dummy OTAs on the replica node
   With two dummy OTAs on the replica node and OTAs of about 20 dB gain, the integrator's droop
   over one period (x = T·Go/C above 1) was so large that the decision never flipped at any code.
   With a 40 dB OTA it flipped, but turned down again above code 80, so a search walked to 255. The
   dummies are removed. C_rep is larger (4.52 pF drawn, about 7.5 pF effective), k is 1/2 and the
   threshold is half the reference, which gives x of about 0.1 at code 64 and a decision monotonic
   to code 200 at every corner. The finite-gain loss of the filter is no longer matched by the
   replica, and C_rep is trimmed at tt instead. The replica then reads about 7 % too much Gm/C
   against the filter at fast and 1 to 2 % at slow.

Loads in triode at high codes
   A 150 mV output swing on top of a common mode above vcm put the replica OTA's PMOS loads in
   triode, so the decision turned down above code 80 to 120 even without dummies. Halving the
   threshold to about 80 mV, with the larger C_rep, keeps them in saturation.

Hold step
   The held value fell 8.5 mV (5 %) at the strobe edge, because the output short turned on before
   the output switches opened. The short is now delayed by two inverters.

Reset onto vcm
   Resetting the plates to vcm kicked vcm by up to 0.3 V at every reset. The plates are now
   shorted together and tied to the OTA output, which sets their common mode.

Memory of the previous trial
   Reset switches sized for the smaller capacitors left 3 to 4 % of the previous value on C_rep.
   They are now 4u/8u, and the plate short 8u/16u.

Floating plates after power-down
   Without a common-mode path the plates sat near 0.97 V after power-down, which wrecked the MSB
   trial, and the search ended at code 192 at tt. A switch from the plates to the OTA output now
   sets their common mode, and with it the search ended at code 64 at tt.

Common mode after a large code step
   At slow and fast the replica OTA's output common mode dipped after the MSB trial's code step
   and then sat up to 0.17 V above vcm (0.93 V at slow) for several trials, so the PMOS loads went
   into triode and the searches ended at codes 240 (slow) and 128 (fast). At tt the same fault
   sent 1 of 10 mismatch samples to code 192. The CMFB held its sense node at vcm the whole time:
   the bypass capacitors and the sense node's own capacitance form a divider, so a fast
   common-mode step reaches the sense node only in part, and the rest settles through the 2 MΩ
   sense resistors in 150 to 400 ns, longer than one 150 ns trial. The CMFB now has an rst input
   that also closes its sense short. The tuner drives it with rst_int, while the replica shorts its
   outputs anyway, and the filter ties it low. The stepped common mode then stays within 18 mV of
   vcm, and the stepped decisions read at most 1.0 mV (slow), 0.3 mV (tt) and 0.4 mV (fast) away
   from the held ones in a replica testbench.

C_rep trim
   With the sense short in place the search ended at code 61 at tt (9.89 MHz) and code 32 at
   fast (9.47 MHz), and one mismatch sample at 9.49 MHz. Each half of C_rep is now 39.2 um square
   instead of 38.6 um, which moves the tt search to code 67 (10.05 MHz) and fast to code 36
   (9.67 MHz) in the calibrated testbench.

Trial memory on C_rep at slow
   After the 50 ns reset about 1 mV (1.2 %) of the previous trial's held value remains on C_rep at
   slow, which moves a decision by about 0.5 mV. A plate short three times as wide cleared C_rep but
   left up to 2.9 mV between the comparator plates at the end of the reset, and was dropped. This
   is not fixed.

Wide single-finger reset switch
   A 48 um single-finger PMOS in the plate short did not conduct in simulation, and C_rep kept its
   charge through the reset. Split into fingers of 6 um it worked. Wide switches are drawn with
   fingers.

Nulling input, not adopted
   A nulling pair was simulated on the replica OTA's outputs, not built into the replica: an NMOS
   pair of 40u/2u with a 22 uA tail from nbias, its gates tied to the outputs through switches
   during reset and held on 0.5 pF, with the OTA's inputs on the divider midpoint and C_rep
   switched out and shorted. In a testbench of the analog core at tt and code 67 with 20 mV
   planted at the replica OTA's input, 150 mV at the outputs fell to 20 mV, a loop gain of about
   6.5 against 110. The OTA's own gain of about 7.5 at that code sets it. The CMFB's sense short,
   which rst_int closes during reset, also cut that gain to 2.5 and the null with it. With the
   falling-edge chop kept as well, the held replica value moved by +1.45 % at 45 % duty and by
   -0.61 % at 55 % for the planted offset, against 0.3 %. A loop gain of 110 settled within one
   reset cycle needs a loop bandwidth of 110 times the pole of the OTA output, which is 0.3 pF a
   side, or several pF of compensation there with a gain stage ahead of the hold capacitor whose
   own pole lies above that bandwidth. This is not built, and the replica still chops at the
   falling clock edge.

Chopping over two periods
   The replica now integrates for two whole clock periods, and chop is swapped on the rising edge
   between them, so every edge of the integration is a rising clock edge. A bit takes four
   cycles and the search 38, and done rises 1.91 us after en at tt. With 20 mV planted at the
   replica OTA's input, the decision moved by -1.343 % at 45, 50 and 55 % duty alike (make
   record-duty-cycle, tt, schematic, before the supply switch and the stored comparator offset),
   and by +1.380 % with -20 mV planted. With both in place it moved by -1.274 % at every duty. The residue no longer depends on the duty cycle but
   follows the sign of the offset, against 0.3 %. The first period's offset charge droops for
   one period longer than the second's: at T Go/C of 0.057 a period and an offset ramp of
   11.7 mV a period this accounts for 0.64 mV of the 1.08 mV residue. Most of the rest is lost at
   the swap, where the charge on the OTA output nodes is reversed against C_rep. A sequence of +,
   -, -, + over four periods cancels both terms to first order but needs 54 cycles (2.7 us)
   against the 2 us calibration time, and a swap delayed about 2 ns after the clock edge would
   balance them at tt only. This is not fixed. The falling-edge chop and the nulling input above
   are the two earlier attempts.

C_rep for two periods
   Doubling each half of C_rep to 55.4 um square moved the tt search to code 27 (8.50 MHz),
   because about 3 pF of the effective C_rep comes from the switches, the OTA outputs and the
   comparator coupling, which did not double. At 62.8 um square (11.8 pF drawn) the held value at
   code 67 is 79.5 mV at tt. The calibrated testbench read 10.13 MHz at tt (code 70), 9.96 MHz at
   slow (code 127) and 9.81 MHz at fast (code 40), and over 10 mismatch samples 9.63 to 10.35 MHz
   at slow and 9.56 to 10.06 MHz at fast (schematic, before the supply switch). The droop per
   period is half what it was, and the calibrated cutoff at fast rose from 9.62 to 9.81 MHz.
   On the drawn cells, with the comparator's power-down switches, the tt search ended at code 85
   and 10.29 MHz, so each half is now 62 um square.

MSB trial at slow
   In the mismatch run at slow, 8 of 11 searches ended at code 127, because the first trial at
   code 128 decided high. The controller holds code 0 through the start-up cycles and steps to
   code 128 one cycle before the first integration, so the first trial integrates while the tails
   and vcm settle from a step of 0.22 V in vcm. At tt, 1.08 V, 85 C the first trial at code 128
   held 83.6 mV where the later trials' values extrapolate to about 80.5 mV, decided high, and
   the search ended at code 127 (8.77 MHz) although code 255 gives 9.90 MHz. A controller that
   sets code 128 at the start, so that the analog wakes on it, held 79.6 mV in that first trial
   (whole-chip testbench, extracted OTA and CMFB). It was run through the function and calibrated
   testbenches and not adopted: at tt, 1.08 V, 85 C the search then ended at code 130 (8.76 MHz),
   because the later trials read the replica's tracking error there (next note), and at slow it
   ended at code 141 (10.00 MHz) with a response error of 0.72 dB against 0.5 (0.39 dB at code
   127). Every other corner and crossing kept its code.

Tracking over the supply and temperature crossings
   The function testbench's cutoff at the held code reads 10.83 MHz at tt, -40 C and 9.44 MHz at
   tt, 85 C (signoff sim on commit 164952b, extracted OTA and CMFB), with 10.58 to 10.94 MHz at
   the other cold crossings. With the code held at 70, the .ac cutoff is 10.00, 11.34 and
   8.85 MHz at tt 27, -40 and 85 C, the replica's held value 78.8, 86.0 and 72.3 mV, and one OTA
   in the core's bias, its outputs driven differentially with their common mode left to its CMFB,
   has a Gm of 151, 167 and 138 uS with a gain Gm/Go of 10.3, 11.2 and 9.3. The replica follows Gm within about
   1 %, the filter does not. A filter with each OTA replaced by its measured Gm, Go and input
   and output capacitance gives the transistor-level cutoff within a constant 4.3 to 5.8 % at
   codes 70 and 130 and at both temperature ends, and its cutoff goes as Gm times Gm/Go to the
   power 0.27: the OTAs' finite gain lowers both sections' Q, and each node X carries three OTA
   outputs. Against the replica, which decides on Gm over C_rep, this moves the calibrated
   cutoff up where the gain is high (cold, low codes) and down where it is low (hot, high codes).

   The replica adds a supply term of its own. At the end of the first period the replica OTA's
   outputs stand 25 mV (tt), 54 mV (tt, 1.08 V, -40 C) and 24 mV (tt, 1.32 V, -40 C) beyond the
   plates, across the output switches, and the OTA's output conductance loses current on that
   drop; the input after each chop swap settles with a loss of 0.9 % and 2.0 % of the
   integrated input at tt and at 1.08 V, -40 C. In a replica testbench at each corner's 10 MHz
   code (found by .ac), the held value reads against tt: -6.4 % at tt, -40 C, -7.0 % at 1.08 V
   and -4.9 % at 1.32 V there, -7.5 % at ff, 1.08 V, -40 C, -4.8 % at fast_cold, -4.3 % at ss,
   1.32 V, -40 C, +2.4 % at fast, +5.2 % at ff, 1.08 V, 85 C and +6.2 % at tt, 1.32 V, 85 C.

   A replica whose integration loses charge on n OTA outputs of Go each loses about n times
   (H/2)/vin over the gain, with H the held value and vin the OTA's input (80 mV), so matching the
   filter's sensitivity takes n of about 5 at the present vin. Three mends were simulated:

   - Dummy OTAs, inputs on vcm, on the replica OTA's outputs (2 and 4): the held value fell 16 %
     at 2 and the errors stayed (-6.2 % at tt, -40 C, -10.2 % at 1.08 V, -40 C). Their output
     capacitance is reversed at every chop swap, and that loss does not follow the gain. Output
     switches four times as wide raised the held value 2.3 % at tt and made the 1.08 V, -40 C
     error -9.9 %.
   - Dummy OTAs on the plates, behind the output switches (1, 2 and 3): with 3 the errors became
     -3.5 %, -5.9 %, -0.8 %, -4.4 %, 0.0 %, -1.8 %, +2.4 %, +0.6 % and +2.6 % in the order above,
     but the held value drooped 12 % (66.6 to 58.1 mV) in the 40 ns between strobe and the latch.
   - The same three, switched onto the plates except during the hold (C_rep 55.2 um square, the
     tuner's supply switch at 200 fingers): the replica testbench read -5.1 % to +2.5 % with a
     flat hold, but in the whole chip the plates' common mode swung 0.33 V above and below vcm in
     the first trials, the held value read 6 mV at code 128 at tt, and the searches ended at codes
     128 to 255 (12.2 MHz at tt, 1.08 V, -40 C). A second CMFB for the dummies, and then their
     outputs on the plates during integration alone, still left the common mode 97 to 155 mV
     high and held values of 21 to 29 mV at codes 128 to 224 at tt.

   None was adopted. The dummies also add about 0.36 mA while the tuner runs.

Comparator
----------

Hysteresis of 1.6 mV
   The NAND hold latch loaded the StrongARM outputs with a capacitance that depended on its state.
   Inverters now buffer the latch outputs into a NOR hold latch.

Glitch and race in the hold latch
   Both StrongARM outputs dipped to about 0.45 V together during a decision, which fired both
   buffers. The buffers now have a low threshold (a weak long PMOS against a strong NMOS).

Kickback memory
   A 90 kohm preamplifier load with a large latch pair recovered in 16 to 30 ns, which left about
   1 mV of the previous decision at the next one. The preamplifier now runs at four times the
   current with a quarter of the load resistance.

Offset
   The offset was 0.6 to 0.68 mV (1 sigma), the latch offset divided by a preamplifier gain of
   only 7, plus narrow rppd loads. Loads 2 um wide and a second gain stage brought it to
   0.50 mV over 20 samples at tt.

Preamplifier lag
   The latch fired at the strobe edge while the preamplifier still lagged the ramping replica
   output, so inside the tuner cmp rose only above about 14 mV. The latch clock is now strobe ANDed
   with a copy delayed by an rppd and cap_cmim, 22 to 36 ns over the corners, so the preamplifier
   settles on the held value first. A 0.3 mV input is then resolved after a 60 mV ramp.

Latch delay set by the previous strobe
   The delay node was recharged only through the 80 kohm delay resistor, so 50 ns after a strobe
   it had not returned to vdd. In the review's comparator testbench the next latch clock came 15
   to 21 ns after strobe instead of 22 to 36 ns, and the threshold moved by up to 0.34 mV between the first trial and the later
   ones. A PMOS (MRAMP) now returns the node to vdd while strobe is low, and in a comparator
   testbench the latch clock rose 27.4 ns (tt) and 35.7 ns (slow) after every strobe.

Hold latch at its metastable point
   The DC operating point leaves the hold latch balanced, and at fast it then draws about 0.2 mA
   until the first strobe. Asymmetric sizing did not move it. Testbenches that start from the
   operating point set the latch with a nodeset, as a powered-up chip holds one state or the
   other.

Offset stored in the reset phase, not adopted
   The offset was 0.336 mV (1 sigma over 20 samples at tt) against 0.2 mV. The input pair alone
   accounts for about 0.39 mV at the kit's 3.9 mV um, and a pair five times larger would add
   gate capacitance to the replica's summing node, which already carries about 1.8 pF of it.
   While rst_int is high the replica ties cp and cn to refn, so the comparator stored its
   preamplifier offset then: the latch inputs were coupled to mid_p and mid_n through 54 fF
   cap_cmim and switched to mid_p during reset. ``make record-comparator-offset`` read 0.148 mV
   (1 sigma), with a mean of -0.028 mV (schematic, tt). With 0.49 pF storage capacitors the trip
   had followed the previous decision by about 1 mV, because 50 ns of reset left 30 mV of the last
   decision on the mid nodes, and 54 fF moved it by 0.007 mV at tt and 0.025 mV at slow. In the
   whole chip on the drawn OTA and CMFB, however, the startup testbench at fast stopped at
   1.511 us with a timestep too small on the supply, at the strobe's fall where the storage
   switches close, and it stopped there with a maximum step of 20, 10 and 5 ns, with trtol=1, with
   maxord=2 and without rshunt. With the storage removed and everything else kept it ran through.
   The comparator therefore compares without a stored offset, and its offset stays open.

Power-down leakage of the comparator
   At ff, 1.32 V and 85 C the comparator leaked 116 nA. The two tail stacks of 1 um sg13_lv NMOS
   took 38 and 30 nA, and the rest came from off 0.13 um PMOS devices in the clock, output, delay
   and hold-latch inverters. A thick-oxide switch now sits at the foot of each tail, the evaluate
   switch MCLK is a thick-oxide device, and the off PMOS devices are 0.3 um long. The latch clock
   now rises 29.7 ns (tt) and 34.6 ns (slow) after strobe, against 27.3 and 35.7 ns before. The
   tail switches were first driven from a node that a small NMOS stack on nbias pulled low
   against a 0.15u/20u pull-up, so that no pd port was needed. In the whole chip that node left
   the operating point at slow without a solution, so the comparator now takes pd as a port and
   opens the switches through an inverter. ``make leakage`` then read 14.0 nA for the comparator.

Floating latch inputs in the operating point
   With the stored offset the latch inputs were held between resets by the 54 fF capacitors
   alone, and the operating point of the whole chip at slow failed after gmin and source stepping.
   With rshunt=1e12 in the testbench configurations, a 1 Tohm path from every node to ground, the
   operating point converged. Without the stored offset the operating point at slow converges
   with no such path (startup and hd3 testbenches), so the configurations do not carry it.

Latch clock nodes without wire loads
   The nodes late, clock_b and nand_x of the latch clock path have no wire load estimate, only the
   devices' own capacitance. With the OTA's tails of 1 um (Tail and degeneration mismatch, under
   OTA), ngspice stopped the calibration transient at slow with a time step of 1.25e-21 s when the
   ramp crossed the inverter that drives late, and the fast run of another version at one mismatch
   sample (1.985 us); 1 fF on each node, as the comparator's other estimated nodes have, let both
   run to their end. With the tails of 0.5 um the same three loads stopped the function testbench
   at tt, 1.32 V, -40 C at 1.689 us with a time step of 1.25e-21 s (CI run of commit 4dd5fe5), and
   that deck without them ran to its end, so they went with the 1 um tails.

Controller
----------

Held-logic leakage
   The synthesised controller has 167 kit cells (39 flip-flops), and at ff, 1.32 V, 85 C it leaks
   1.46 uA with clk stopped and 1.75 uA with clk running, against 1 uA for the whole chip. Keeping
   only the held state (code, done, cal_err, the en state and the clock gate) on the supply and
   switching the search logic off in power-down would meet it, but it changes the architecture and
   is not done.

Outputs unknown under reset from time zero
   In Icarus, with rst_n low from time zero and no clock edge yet, the asynchronous clears see no
   event and the outputs stay unknown until the first edge. Testbenches start the clock before
   rst_n is released.

Layout
------

The OTA and the CMFB are drawn by layout/ota_cmfb.tcl (``make layout``) as two leaf cells, built
from the kit's Magic device generators and placed in rows. Every device size, finger count and
unit count is an entry of the device table at the top of the script, and the rows below it name
the units in the order they are placed, so a resized device is redrawn by editing its entry. Each
row of NMOS devices or resistors sits in its own substrate ring on vss and each PMOS row in an
n-well ring on vdd. Source, drain, gate and resistor terminals rise on Metal2 stubs to Metal3 tracks
between the rows, and every net that leaves its channel, and every port, has a Metal4 column on
the left side of the cell, labelled at its top. Magic's GDS is then given the EXTBlock (111/0)
and nSD (7/0) layers of the resistors by layout/resistor_layers.py. doc/layout.png (made by
doc/layout.py) shows both cells.

========  ===================  =========  ==============================================
cell      size (um)            area       rows, bottom to top
========  ===================  =========  ==============================================
ota       79.13 x 85.74        6785 um2   tails, rppd, input pairs, PMOS loads
cmfb      126.70 x 222.44      28183 um2  cap_cmim, resistors, NMOS, PMOS
========  ===================  =========  ==============================================

Matching is by unit placement in one dimension:

- The main pair M1 and M2 and the auxiliary pair M5 and M6 share one row in the order
  M5 M1 M2 M6 M6 M2 M1 M5, so both pairs are common-centroid about the row's middle.
- The tails are placed M3 M4 M7 M8 M8 M7 M4 M3, and the loads M9 M10 M10 M9.
- R1 is one unit of 2 um by 15.2 um between the four units of R2 that make its 60.8 um, with
  one dummy unit of the same size at each end.
- In the CMFB, each sense resistor is four sections (R1A to R1D, R2A to R2D) of four rhigh
  units each (85 um long), interdigitated in pairs section by section (R1A R2A R2A R1A ...), and
  the timing resistors R3 and R4 are rppd units of 68 to 74 um beside them. Each group has a
  dummy at both ends, tied to vss. The tap switches sit between the two output-to-mid switches
  in their rows, the outp side's by outp and the outn side's by outn.
- The error pair is M3 M1 M2 M2 M1 M3 and the PMOS mirror M4 M5 M5 M4. The capacitors are placed
  C7 C3 C1 C2 C4 C8, mirrored about the cell's middle.

The estimated wire loads were removed from both schematics when the layout was drawn. The table
compares them with the capacitance extracted by ``signoff extract signoff/ota_cmfb.toml`` on each
node of one cell, first in total to every other net and then the part to vss. The extracted
wiring totals are 301 fF for the OTA and 1207 fF for the CMFB.

=========  =================  ===============  ============
node       estimate removed   extracted total  of it to vss
=========  =================  ===============  ============
ota outp   3 fF               37.5 fF          4.2 fF
ota outn   3 fF               36.5 fF          7.1 fF
ota inp    2 fF               16.2 fF          9.0 fF
ota inn    2 fF               13.5 fF          5.1 fF
cmfb cmc   3 fF               87.6 fF          34.6 fF
cmfb mid   2 fF               103.1 fF         25.4 fF
cmfb outp  (none)             54.9 fF          18.8 fF
cmfb outn  (none)             76.5 fF          15.0 fF
=========  =================  ===============  ============

The OTA's outputs couple mostly to vdd (15 to 17 fF, much of it the vdd column between the two
output columns) and to cmc (5 fF). The CMFB loads outn with about 22 fF more than outp, mostly
through the hold_ramp, nbias and sense_ramp columns beyond outn (8.2, 7.5 and 2.5 fF), which outp
does not see. It is left as drawn.

signoff/ota_cmfb.toml passes DRC, LVS and extraction, and its loop testbench on the extracted
cells reads the phase margins below (degrees). With one CMFB on node Y the worst case is code 0 at
slow.

======  ===========  ===========  =============  =============
corner  X, code 0    Y, code 0    X, code 255    Y, code 255
======  ===========  ===========  =============  =============
tt      114.6        81.5         128.3          100.2
slow    116.7        81.4         129.2          111.9
fast    115.0        82.6         131.5          95.3
======  ===========  ===========  =============  =============

The extracted cells load each filter node with far more than the 3 fF estimates (on node X, three
OTA outputs of about 37 fF each and a CMFB input of 60 to 70 fF on each side). Every OTA and CMFB
of the filter and the tuner in signoff/faiquad.toml simulates the reduced extracted netlist of the
drawn cells (``make reduced``).

Floating resistor bodies and split devices
   Magic extracts the poly under each resistor's salicide block as a net of its own that only
   capacitors reach (7 in the OTA, 43 in the CMFB), and the simulation holds each by 1e15 ohm.
   Every operating point then took gmin stepping, and a tuning run at one code took 192 s against
   16 s on the schematics. layout/reduce_extracted.py (``make reduced``) hands each body to the
   resistor whose terminals couple to it most and splits its capacitors between those two
   terminals. Joining the bodies alone brought the run to 32 s with the same cutoff (10.239 MHz at
   code 72, tt). The script also merges the parallel fingers that the layout draws for one
   transistor. It merged the series segments of each resistor as well until that was found to
   hide the wake of the sense resistors (Body charge of the sense resistors): with the segments
   kept, the startup testbench at tt takes about 20 % longer.

Whole chip on the drawn cells
   With the layout keys in signoff/faiquad.toml and the bodies joined, one whole run of
   ``signoff run signoff/faiquad.toml`` (commit dd6a93e, the filter capacitors of the first cut)
   took 58 min on 8 cores shared with other runs, against 14 min on the schematics. It read
   wake_time 453, 1002 and 566 ns at tt, slow and fast against 300, hd3 -51.3 dBc at tt,
   cmfb_stability 70.6 degrees, cutoff_calibrated 9.69 to 10.15 MHz and 9.93 to 10.45 MHz over the
   mismatch samples, and bias_startup stopped at tt and -40 C with a timestep too small. At slow
   the filter's common mode reached 0.75 V 100 ns after pd fell, then sagged to 0.70 V near 500 ns
   and came back over 1 us; on the schematics the same sag is 16 mV. The cause is in the next
   note. bias_startup did not stop at tt and -40 C again with the reduced netlists of
   ``make reduced``.

Common-mode sag after wake on the drawn CMFB
   On the extracted cells the filter's common mode sagged by about 25 mV after the sense window
   closed and took about 1 us to return, so wake_time read 894 ns at slow. The inner nets of the
   CMFB had their Metal4 columns in alphabetical order, which put the sense midpoint mid beside
   holdb and mirror and its Metal3 tracks beside those of hold_ramp and pdb. mid coupled 11.5 fF
   to hold_ramp, 3.1 fF to sense_ramp and 8.8 fF each to pdb and holdb. Both ramps keep rising
   after the sense window closes and put about 3 fC on mid, which reaches the outputs at once only
   through the 40 fF bypass capacitors. The loop then held mid at vcm with the outputs low until
   the charge leaked away through the 2 Mohm sense resistors. In a wake testbench of the analog
   core at slow and code 123 the common mode settled within 10 mV in 968 ns on the extracted cells
   and 89 ns on the schematics. With mid's coupling to the ramps and the logic moved to vss it
   settled in 92 ns, and the schematic with only the extracted hold_ramp and sense_ramp coupling
   added took 948 ns. The CMFB's columns now have an order of their own: mid runs between outp and
   outn with nbias next, and sense_ramp comes before vss, so the vss track lies between it and the
   inner terminals of the sense resistors. mid now couples 3.5 fF to the ramps and the logic and
   27 and 29 fF to the outputs, which added to the bypass, so C1 and C2 became 3.3 um squares
   instead of 5.2 um until the taps of the sense resistors took that coupling away (Body charge
   of the sense resistors). An order with vcm beside outn coupled vcm 6.5 fF to every outn and cut the
   vcm phase margin of the bias_startup testbench to 48.3 degrees at tt and -40 C.

Wake at slow on the drawn cells
   With the two-finger pairs, the 5 um auxiliary tails, the supply switch and the capacitors of
   the drawn set, the startup testbench on the extracted cells read wake_time 231, 362 and 240 ns
   at tt, slow and fast, against 300 (codes 85, 158 and 50). At slow the search ends about 20
   codes higher than before, where the tails carry more current. A header driver four times as
   strong left it at 339.6 ns against 339.2 ns with the comparator of that time, so the switch's
   turn-on is not what sets it. After the last C_rep trim the CI run of commit fefe7d5 read 232,
   321 and 244 ns (codes 77, 127 and 45). Two causes were found later: the body charge of the
   sense resistors, which the merged resistor segments hid, and the slow fall of the ibias pin
   (Body charge of the sense resistors, ibias pin at wake).

Resistor bodies in the reduced netlist
   Each extracted resistor body couples most to vss, and the dummy resistors have vss at both
   ends, so layout/reduce_extracted.py hands every body to a dummy and drops Magic's body
   capacitance (371 fF in the CMFB). That is the right result, because the kit's rhigh and rppd
   models carry their own body capacitance (64.6 fF at each end of a 1360 um rhigh at tt), and a
   reducer that put the extracted body capacitance on the terminals would count it twice.

Resistors missing from LVS
   Magic's GDS has no EXTBlock (111/0) on rppd and rhigh and no nSD (7/0) on rhigh, so the kit's
   extraction found no resistor in either cell and LVS failed. layout/resistor_layers.py copies
   each resistor cell's pSD onto both layers after Magic has written the GDS.

Output columns side by side
   With the Metal4 port columns in the schematic's port order, outp and outn ran next to each other
   over the full height of each cell, and the extracted coupling between them was 31 fF in the CMFB
   and 9.6 fF in the OTA, which adds to the filter capacitors. The columns now have vss or vdd
   between the outputs and cmc between the inputs, and the coupling is 8.8 fF and 4.5 fF.

Odd finger count in a unit
   In a trial with the loads at 300u/1u in 30 fingers (15 to a unit), the stubs of two units' last
   sources missed their contacts. LVS found those sources open and DRC a Metal2 sliver at the
   ring above each. The script now refuses a unit with an odd number of fingers above one, and the same
   trial at 28 fingers passed DRC and LVS.
