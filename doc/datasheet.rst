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

The rows of the specification, each at its corners, are tabulated in the project's README with the
run that made them. The figures below come from the CI run of commit 803e1a9 (extracted OTA and
CMFB, the other blocks from their schematics) unless another run is named. The specification is
missed in the cases listed here, and met in every case that they do not name.

- At ss, 1.08 V and 85 C (slow_hot) no code reaches 10 MHz, so the search ends at code 255 and
  raises cal_err. The calibrated cutoff is then 8.74 MHz, the rejection 18.0 dB, the shape error
  1.45 dB, the passband gain -10.3 dB and hd3 -37.0 dBc, and a wake takes 917 to 926 ns. The
  calibration time is not measured there, because the output settles too late in the startup
  testbench's record to tell.
- Over the ten mismatch samples the calibrated cutoff reads 9.53 to 10.40 MHz at tt, within 9.5 to
  10.5 MHz, but 9.48 to 10.34 MHz at slow and 9.16 to 9.86 MHz at fast (make
  record-calibrated-mismatch on commit 803e1a9, doc/records.rst), where one sample each falls
  below 9.5 MHz. The OTA's tail and degeneration matching sets the spread, about 0.2 MHz (1 sigma).
  At slow the shape error of the samples reaches 0.83 dB, against the 0.5 dB asked without
  mismatch.
- The calibrated cutoff lies above 10.5 MHz at the cold crossings of the supply range, with
  10.93 MHz at tt, 1.08 V, 10.82 MHz at tt, 1.2 V, 10.58 MHz at tt, 1.32 V, 10.68 MHz at ss, 1.32 V
  and 10.79 MHz at ff, 1.08 V. At 85 C it lies below 9.5 MHz, with 8.77 MHz at tt, 1.08 V, 9.44 MHz
  at tt, 1.2 V and 8.71 MHz at ss, 1.32 V, as well as at slow_hot (function testbench). The replica
  follows the OTA's Gm, while the filter's cutoff also follows the OTA's finite gain, which is
  highest when cold and falls with the code when hot.
- At code 255 the cutoff reaches only 9.54 MHz at tt and 85 C, and 9.69 and 8.74 MHz at slow at
  -40 C and 85 C, against 10.5 MHz; at slow and -40 C the highest is 10.04 MHz, at code 160. The
  OTA's gain falls with the code, from 21 to 23 dB at code 0 to between 8.7 and 18.2 dB at code
  255, and its loads lose headroom. The cutoff therefore falls over at least one step of 32 codes
  at every corner and temperature end except fast at -40 C, by a ratio of 0.983 at worst (slow,
  85 C).
- At the code where the cutoff crosses 10 MHz the OTA's DC gain is 21.9 dB at tt and -40 C, 17.6 dB
  at slow and -40 C and 20.1 to 22.7 dB at fast, against the 34 dB of its budget, and at tt and
  slow at 85 C no code reaches 10 MHz. The filter capacitors are drawn for the shape at the three
  corners' calibrated codes, and the passband gain is -1.6 to -2.7 dB at every corner but
  slow_hot.
- At ff, 1.32 V and -40 C (fast_cold) the search ends at code 13, where the auxiliary pair leaves
  strong inversion. hd3 is -48.6 dBc there, and the shape error is 0.94 dB, because the OTA's gain
  at that code differs most from the gain that the capacitor ratios assume.
- hd3 misses -50 dBc at 85 C with the low supply at tt (-43.4 dBc, code 127) and with the high
  supply at ss (-47.6 dBc, code 191), where the loads lose headroom, and at tt, 1.32 V, -40 C
  (-49.6 dBc, code 41).
- Power-down draws 1.96 uA at fast, against 1 uA. Most of it is the leakage of the controller's kit
  cells, and the analog part draws 298.5 nA (make leakage on commit 803e1a9, schematic).
- The Verilog-A model of the filter, the controller's self-checking and reset testbenches and its
  OpenROAD flow are not built yet, so model_agreement and the logic and flow rows have no figure.

The records in doc/records.rst hold cases outside the corners where the calibration does not hold.
An offset of 20 mV at the replica OTA's input moves the decision by -1.27 % (make
record-duty-cycle, schematic, commit 3d5b194), against 0.3 %. The comparator's offset is 0.332 mV
(1 sigma) against 0.2 mV, a quarter of a percent of its trip level (make record-comparator-offset,
schematic, commit 3d5b194). With the passives away from the transistors' corner, the calibrated
cutoff reads 10.69 and 11.22 MHz at ss, 1.08 V, -40 C with typical and bcs passives and 9.18 MHz at
ff, 1.32 V, 85 C with wcs passives, where the noise is 307 uVrms (make record-crossings, schematic,
commit 7c7d553).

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
