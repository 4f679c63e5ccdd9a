Faiquad datasheet
=================

Faiquad is a fourth-order Gm-C lowpass with a 10 MHz cutoff for the baseband of a duty-cycled
receiver, in IHP SG13G2 (sg13_lv devices, rppd degeneration, cap_cmim capacitors). Its
denominator is the equal-ripple-delay polynomial (s^2+1.929s+1.156)(s^2+1.489s+2.57), normalised
to a -3 dB point at 1 rad/s, built as two four-OTA biquads with section Qs of 0.557 and 1.077.
Every transconductor is a double differential pair, and one 8-bit current DAC scales every tail.
A successive-approximation search sets the DAC at enable from a replica integrator, and the code
is held through power-down.

Every figure below comes from ngspice, from the run named with it. The OTA and the CMFB are
drawn, and the filter and the tuner simulate their extracted netlists; the other blocks are
simulated from their schematics. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs
passives), fast (ff, 1.32 V, 85 C, bcs passives), slow_hot (ss, 1.08 V, 85 C, wcs passives) and
fast_cold (ff, 1.32 V, -40 C, bcs passives).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V
   * - inp, inn
     - in
     - signal, 0.4 Vpp differential at most, common mode vcm ± 25 mV, from 1 kΩ a side
   * - outp, outn
     - out
     - filtered signal, 250 fF a side
   * - vcm
     - out
     - common mode for the driving stage, loads under 1 uA
   * - ibias
     - in
     - 10 uA sunk; clamped to vdd in power-down, so a source that stays on returns its current
       to vdd
   * - refp, refn
     - in
     - 0.2 V differential around vcm, used during calibration
   * - clk
     - in
     - 20 MHz, may stop while pd is high
   * - rst_n
     - in
     - asynchronous reset of the controller, released synchronously
   * - en
     - in
     - a rising edge calibrates, low powers the analog down and keeps the code
   * - pd
     - in
     - power-down with the code held
   * - done
     - out
     - the code is final
   * - cal_err
     - out
     - the search ended at code 0 or 255
   * - code[7:0]
     - out
     - tuning code

Operation
---------

After rst_n the controller holds the reset code 72 with done low, and the analog is powered
down. A rising en releases the analog two clock edges later. After six start-up cycles the search
runs eight bits from the MSB, four clock cycles a bit. In the reset cycle the trial code is put on
the DAC and the replica capacitor is cleared. In the two integrate cycles the replica OTA
integrates a part of the reference onto C_rep for exactly two periods, and its input and output
connections are swapped at the rising clock edge between them, so the OTA's offset charge
cancels whatever the clock's duty cycle. In the decide cycle the replica holds its output while
strobe is high, and the comparator judges it against the reference through a capacitor ratio. A
high cmp means that Gm is too high, and the trial bit is cleared. done rises 38 cycles after en,
with the final code.

While pd is high, the analog is off and the code and done are held, whether clk runs or stops. pd
reaches the analog directly, without a clock edge. A search interrupted by pd or by a low en
returns to the last completed code with done as it was, and only the next rising en
recalibrates. An en cycle made during power-down is seen at wake, because a low en clears the en
synchroniser at once.

Performance
-----------

The rows of the specification, each at its corners, are tabulated in the project's README with
the run that made them. The main departures from the specification at this stage are these:

- At the highest code the cutoff stays below 10.5 MHz at slow and at tt and 85 C. Above about
  code 120 the OTA's gain falls to 12 to 15 dB and its loads lose headroom, so the cutoff stops
  rising.
- At ss, 1.08 V and 85 C (slow_hot) no code reaches 10 MHz, so the search ends at code 255,
  which raises cal_err. The calibrated cutoff is then 8.74 MHz, hd3 is -37.0 dBc and a wake takes
  about 920 ns (signoff sim on commit 51fba04).
- hd3 misses -50 dBc at the cold end of the fast corner and at the hot end of the low supply:
  -48.6 dBc at fast_cold (code 13), -49.6 dBc at tt, 1.32 V, -40 C, -43.4 dBc at tt, 1.08 V,
  85 C and -47.6 dBc at ss, 1.32 V, 85 C (signoff sim on commit d09d43b). At the low codes the
  auxiliary pair leaves strong inversion, and at the high codes the loads lose headroom.
- The calibrated cutoff leaves 9.5 to 10.5 MHz at the cold crossings of the supply and
  temperature ends, 10.58 to 10.94 MHz at tt, ss and ff (signoff sim of function on commit
  164952b), and at 85 C with the low supply at tt (8.77 MHz). The replica follows the OTA's Gm,
  while the filter's cutoff also rises with the OTA's finite gain, which is highest when cold.
- Power-down draws about 2 uA at fast, against 1 uA. Most of it is the leakage of the
  controller's kit cells, and the analog part draws 299 nA.
- The OTA's DC gain is 12 to 23 dB, against the 34 dB that its budget asks. The filter
  capacitors are drawn for the shape at the three corners' calibrated codes, and the passband
  gain is about -2 dB.

Curves
------

.. figure:: response.png

   Response with the calibrated code at tt, slow and fast, and with the reset code at tt
   (calibrated testbench).

.. figure:: calibration.png

   Calibration from enable at tt, with 0.1 V differential at the input (startup testbench).

.. figure:: wake.png

   Wake-up after 100 us of power-down with the clock stopped, at tt (startup testbench). The
   wake after 20 us and from the fully leaked state settles in about the same time.

The plots are written by ``doc/plots.py`` from the data files of a signoff run.
