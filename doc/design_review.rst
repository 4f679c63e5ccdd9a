Design review
=============

The plan was reviewed twice before design work, each time by reviewers who had only the
requirements and the plan. They worked concrete cases by hand and reported faults that a case
could show. The table keeps each fault that held, its severity, the fix that is now in the design,
and the row, test or recorded run that covers it. A cover marked pending is listed in
``signoff/pending`` until it exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Node X carries three OTA outputs. At Gm·Rout of 30 dB the cutoff falls by 16 %, and
       Gm·Rout moves about 8 dB over the code range, so the calibrated cutoff spread by 5 to 8 %
       across corners. Sense resistors of 200 kΩ added 1.9 to 4.1 %.
     - blocks cutoff_calibrated
     - Sense resistors of at least 2 MΩ, bypassed. The plan gave the replica node the output
       conductance of node X with two dummy OTAs, and the OTA a gain of at least 34 dB. The OTA
       reaches only about 20 dB, and at that gain the dummies stopped the replica's decision from
       flipping, so they were removed and C_rep is trimmed at tt. The filter capacitors are drawn
       for the finite gain at code 72 and tt.
     - cutoff_calibrated at every corner (calibrated testbench), which misses at slow and fast.
       The run at the code extremes (slow at 85 C, fast at -40 C) is pending.
   * - R2
     - A 6-bit DAC of 12 + code units could not reach 10.5 MHz at ss, 85 C, wcs, nor 9.5 MHz at
       ff, -40 C, bcs.
     - blocks tuning_range_low, tuning_range_high
     - 8-bit DAC of 24 + code units (11.6 to 1), typical near code 72, gm·R at most 0.5.
     - tuning_range_low and tuning_range_high at -40 C and 85 C (tuning testbench).
   * - R3
     - The cutoff error budget summed to 5.5 to 7 %: SAR truncation is a whole step, and a 1 mV
       comparator offset is 1.5 % of the 0.2 V decision level at 3 sigma.
     - blocks cutoff_calibrated_mismatch
     - C_rep places the decision half a typical step above target, so the search rounds. Finer
       DAC steps. Comparator offset at most 0.5 mV (1 sigma).
     - cutoff_calibrated_mismatch over 10 samples. The comparator offset run over mismatch is
       pending.
   * - R4
     - With pd_analog taken from the synchronised pd, a clock that stops within two edges of pd
       leaves the analog on (about 2.5 mA). A running clock costs about 0.67 uA per flop at ff.
     - blocks powerdown_current, wake_time
     - pd_analog is the pd pin ORed with the synchronised not-en. The controller clock passes a
       latch-based gate that pd closes.
     - cal_ctrl (combinational pd_analog, gated clock). The startup testbench stops clk one cycle
       after pd. The powerdown testbench runs the synthesised controller at transistor level with
       clk running.
   * - R5
     - Wake-up had no budget. The enable sequence took 450 to 600 ns, and ntail alone took about
       65 ns from a 33 uA diode.
     - blocks wake_time
     - Wake budget of 100 ns for bias and ntail, 150 ns for the CMFB and filter, 50 ns margin.
     - wake_time at every corner (startup testbench).
   * - R6
     - At slow and 1.08 V with a fixed vcm near 0.65 V, the tails went 70 to 80 mV into triode at
       the negative input peak, and 0.14 to 0.28 V more at the top codes. The main to auxiliary
       current ratio then breaks and HD3 cancellation fails.
     - likely blocks hd3 at slow
     - vcm from a replica of the input device and tail biased by ntail. Input common mode within
       vcm ± 25 mV. The headroom stack is budgeted at the worst code and temperature in the OTA
       schematic.
     - hd3 at every corner. The hd3 run at slow and 85 C is pending.
   * - R7
     - With ibias or the reference missing, the search walks to the top code and raises done,
       and nothing shows that the filter is untuned.
     - degrades
     - cal_err rises when a search ends at code 0 or 255.
     - cal_ctrl. A startup run with ibias absent is pending.
   * - R8
     - A search interrupted by pd restarted at wake, so the code moved for about a microsecond
       after a 300 ns wake.
     - degrades wake_time
     - An interrupted search returns to the last completed code with done as it was. Only the
       next rising en recalibrates.
     - cal_ctrl (search state cleared by pd, last completed code in its own register).
   * - R9
     - The noise budget had no flicker term. With 265 uVrms thermal at fast, the flicker corner
       must stay below about 0.5 MHz.
     - degrades noise margin
     - OTA flicker corner at most 0.5 MHz.
     - noise row (.noise includes flicker).

Second review
-------------

The second review worked its cases on the plan before any circuit existed. Cases S2 and S4 were
checked in a directed Icarus testbench of cal_ctrl, with the clock stopped and running in
power-down, which is not yet part of the project. The project's own logic bench is pending.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A startup testbench that sleeps 2 us wakes with isolated bias lines still near their
       working values, while a radio sleeps for milliseconds. Power-down current measured soon
       after pd misses nodes that drift later.
     - can hide a wake_time and powerdown_current miss
     - The startup testbench sleeps 100 us with the clock stopped and large time steps. The
       powerdown testbench starts from the operating point with pd high, which is the fully
       leaked state.
     - wake_time, powerdown_current
   * - S2
     - pd during a search closes the clock gate, so the state machine cannot abort. At wake the
       filter has the trial code, and the search resumes on an unsettled replica.
     - degrades wake_time and the code
     - The last completed code is kept in its own register, pd clears the search state
       asynchronously, and the DAC takes that register whenever no search is active.
     - cal_ctrl. The logic bench case is pending with the logic bench.
   * - S3
     - Chopping at the falling edge makes the offset cancel only at a 50 % clock duty cycle. At
       45 % the residue of a 20 mV offset is about 3.3 % of the cutoff.
     - can block cutoff_calibrated_mismatch
     - Not fixed. The replica still chops at the falling clock edge.
     - Calibrated runs with 45 % and 55 % clocks and a planted offset are pending.
   * - S4
     - An enable cycle made while pd is high is never seen, because the en synchroniser keeps
       its old value with the clock gated. No calibration runs at the next wake.
     - degrades the cutoff after a long sleep
     - en low clears the en synchroniser asynchronously, so the first clocks after wake see a
       rising en.
     - cal_ctrl. The logic bench case is pending with the logic bench.

Changes since the plan
----------------------

The first cut of the blocks departs from the plan in the points below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - block
     - change
   * - tuner
     - No dummy OTAs on the replica node. C_rep is trimmed at tt instead of matching the filter's
       finite-gain loss.
   * - replica
     - k of 1/2 and a decision threshold of half the reference, through a capacitor ratio at the
       comparator input.
   * - comparator
     - The latch decides 22 to 36 ns after strobe rises, on the held replica output.
   * - dac
     - The ntail diode is eight units of 8u/0.5u at (24 + code) x 1 uA. Each bit steers its current
       to ntail or to a dump node.
   * - ota
     - The main tail is four diode units and the auxiliary tail half a unit, so the main pair
       carries half the DAC current. An NMOS cross-coupled pair with its own tail from ntail is
       added on the outputs.
   * - cmfb
     - Two windows after pd falls: cmc tied to the outputs for about 40 ns, and the sense midpoint
       tied to the outputs for about 100 ns. An rst input that ties the sense midpoint to the
       outputs, driven by rst_int in the tuner and tied low in the filter.
   * - bias
     - ibias is clamped to vdd in power-down, so a bias source that stays on returns its current
       to vdd.

Review of the changes since the plan
-----------------------------------

The DAC's diode, the CMFB's wake windows and rst input, the comparator's latch delay and the
ibias clamp were reviewed by one reviewer who had only the specification, the plan and the
schematics and netlists of those four blocks. The reviewer simulated each block alone at the
corners in small decks of its own (no mismatch, no OTA, replica or controller), and estimated the
ntail load at 3 pF for nine OTAs' tails. No fix below is built yet, and each stands in
``signoff/pending`` unless its row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - U1
     - bias: at ff, 1.32 V, 85 C in power-down the 10 uA forced into ibias returns through the
       clamp into vdd (9.84 uA), while the real leakage of bias and DAC to vss is 0.16 uA. A
       power-down figure read from the vdd source alone is off by the bias current, and the pin
       sits 15 to 23 mV above vdd.
     - blocks powerdown_current
     - Reading fixed, dummy diode not built. The powerdown testbench reports the current drawn
       from the supply and from the ibias source together, so the returned current cancels. A
       dummy diode to vss would sink the 10 uA of the source in power-down, against a 1 uA budget.
       The clamp is kept, and the README asks for a source that is off in power-down or whose
       output can rise to vdd plus 25 mV.
     - powerdown testbench (ipd_ua is the sum of both supplies).
   * - U2
     - bias: the ibias pin starts at vdd at wake and drains through the ibias switch. At ss,
       1.08 V, -40 C, code 0 and 3 pF on ntail, ntail reaches 0.2 % 408 ns after pd falls with
       1 pF on the pin (119 ns with 1 fF).
     - blocks wake_time for a pin above about 0.5 pF
     - Not built. The whole chip was run with 1 pF on the pin instead, and the wake stays within
       its budget.
     - wake_time: every testbench's board now puts 1 pF on ibias, and the startup testbench read
       196, 270 and 285 ns at tt, slow and fast (schematic, CI run of commit d18caaf).
   * - U3
     - cmfb: the hold window (65 ns at slow) closes while ntail is at 0.147 V of 0.373 V and vcm at
       0.088 V of 0.592 V, so the error amplifier drives cmc to vdd until vcm arrives at 80 to
       105 ns.
     - degrades wake_time
     - Checked, not changed. With the hold window's delay resistor R3 lengthened from 148 to
       250 um, wake_time at slow read 247.0 ns against 248 ns as drawn (startup testbench,
       schematic). In that run the filter's common mode sits near 0.59 V until vcm arrives about
       120 ns after pd falls, and the differential output then settles with the filter's own step
       response, so the window's end does not set the wake.
     - wake_time at every corner (startup testbench).
   * - U4
     - comparator: the latch delay depends on the previous strobe (15 to 21 ns with 50 ns low
       between strobes, 22 to 36 ns for the first), which moves the threshold by up to 0.34 mV,
       0.43 % of the 80 mV trip level.
     - degrades cutoff_calibrated
     - The delay node is returned to vdd by a PMOS (MRAMP) while strobe is low.
     - A comparator testbench with strobes 50 ns apart, outside the project's testbenches:
       the latch clock rose 27.4 ns after every strobe at tt and 35.7 ns at slow, the first one
       included (schematic).
   * - U5
     - comparator: a strobe of 22.5 to 25 ns (one clock phase) never fires the latch, and the
       output keeps the previous decision.
     - blocks calibration if strobe is one clock phase
     - Strobe stays high for one whole clock period at least, checked in the logic bench.
     - The present controller holds strobe high for a whole clock period. Pending with the
       logic bench.

The DAC's diode held in every case worked (279.1 uA against 279 uA at code 255, slow and -40 C,
with 0.245 V across the sources, and a rising 127 to 128 step at every corner without mismatch),
and the CMFB's rst path settles its sense node with a time constant of about 8 ns. The reviewer
also found iref 16 to 19 % high at fast, because the iref mirror runs at 0.86 to 0.90 V of drain
voltage against 0.36 to 0.39 V on its diode, which moves the cutoff at code 0 at fast and -40 C.

Third review
------------

The plan was revised after the first circuit (OTA gain and headroom, the response row, offset
storage in the replica, the comparator's offset, the controller split into a hold part and a
switched search part, the power-down budget, the drawn OTA and CMFB) and reviewed again by one
reviewer with the requirements and the locked rows, by reading and short calculation only.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - A cross-coupled PMOS pair beside the loads needs its own current source to follow the
       tail. At slow, 1.08 V and -40 C that source and the pair's Vsg cap vcm at 0.55 V, below
       the 0.58 V that the input side needs. 34 dB of gain at the code that slow and 85 C needs
       asks 63 to 85 V of Early voltage from the first circuit's devices, which had 8.5 to 10.4 V.
     - blocks the gain budget, tracking, the response row and tuning_range_high
     - NMOS cross-coupled pair on the outputs with its tail from ntail, in weak inversion,
       cancelling 0.55 of the output conductance at ff and -40 C and 0.40 at ss and 85 C. Main pair
       34.4u/2u, loads 300u/1u. The gain at the 10 MHz code is 27 to 31 dB, short of 34 dB, after
       the three ways listed in the design notes (DC gain), and ota_gain is pending. A fourth
       attempt (wide main pair, short loads) kept hd3 but not the rising cutoff.
     - ota_gain and tuning_step rows (tuning testbench, both temperature ends of every corner),
       tuning_range_high.
   * - T2
     - A response row against the ideal response at 10 MHz cannot hold 0.5 dB: 34 dB of gain
       alone leaves 0.56 dB at 15 MHz, and the cutoff error that the budget allows adds 0.27 to
       0.5 dB.
     - the row fails within the plan's own allowances
     - The row compares shape: the response normalised to its own DC gain and -3 dB frequency,
       against the prototype from 0.01 to 1.5 times the cutoff, at most 0.5 dB.
     - response_error_db (calibrated testbench, every corner), met with the capacitor ratios
       set for the three corners' calibrated codes.
   * - T3
     - Auto-zero in unity gain leaves Vos/(1 + A), 1.85 % of the cutoff at a loop gain of 17, and
       with C_rep on the output one reset period stores 73 % of the offset. A run that only
       compares duty cycles misses a residue that does not depend on the duty cycle.
     - degrades cutoff_calibrated_mismatch, or blocks calibration_time
     - Chopping over two whole periods, swapped on a rising edge, with a four-cycle bit (38
       cycles, done 1.91 us after en) and C_rep of 11.8 pF drawn. The residue no longer depends on
       the duty cycle but is still -1.27 % for 20 mV planted, against 0.3 %: the first period's
       charge droops one period longer, and the OTA output nodes' charge is reversed at the swap
       (design notes, Chopping over two periods). The falling-edge chop and a nulling pair with a
       loop gain of about 6.5 against 110 were the two earlier attempts.
     - make record-duty-cycle (doc/records.rst): -1.27 % at 45, 50 and 55 % duty alike. Still
       open after three recorded attempts, listed as duty_cycle_case.
   * - T4
     - pd drives the search part's switch, isolation and clear together, so at wake its flops
       power up at random with the clear gone, and a state that looks like a search can drive a
       trial code and then overwrite the held code.
     - blocks wake_time and the held code in that case
     - The hold part keeps the search part cleared and isolated until two gated clock edges after
       pd falls, with the held code on the DAC.
     - Not built yet: the controller split, its logic bench case and the powerdown testbench's
       wake from opposite flop states are pending.
   * - T5
     - The power-down split did not close: about 0.4 uA of held logic, 0.1 uA of switched logic
       and 1.0 uA of analog against 1 uA.
     - blocks powerdown_current
     - The analog part: a thick-oxide supply switch for the OTAs, thick-oxide tail switches and
       an evaluate switch in the comparator, and a thick-oxide iref switch in the bias block, which
       bring the itemised analog total at ff, 1.32 V and 85 C from 643 to 296 nA (design notes,
       Power-down current by branch). The controller split is not built yet.
     - make leakage for the analog list; powerdown_current, pending until the controller split.

The reviewer also raised three weaker cases without working them to the end:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - case
     - outcome
   * - A drawn-CMFB testbench with one OTA on cmc looks more stable than node X, which carries
       three.
     - The loop testbench of the drawn cells loads one CMFB with three OTAs (node X) and with one
       (node Y), at codes 0 and 255.
   * - Wider tails may stop ntail settling within one clock period at code 0.
     - The tails' total gate on ntail is 73 um at L = 0.5 um for each OTA, against 72 um in the
       first cut, and the DAC diode is twice as wide at half the density. Settling within one clock
       period at code 0 was not simulated on its own; wake_time covers ntail from power-down.
   * - bias_startup compared with a fully powered start can take its reference from the wrong
       state.
     - The bias_startup row compares vcm after a supply ramp and after the leaked power-down state
       with the operating point that nodesets place in the intended state.

Fourth review
-------------

The drawn circuit at commit 823fdd0 was read by one reviewer, without simulation. Its faults are
added here as their fixes land, together with those that later runs found (MM1, from the
calibrated testbench over the mismatch samples at fast).

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V3
     - Wake was measured after 100 us only; 20 us or fully leaked read up to 922 ns.
     - blocks wake_time
     - Tapped sense resistors, shorted in the wake window; transmission-gate ibias switches.
     - wake_time, wake_time_20us, wake_time_leaked
   * - V4
     - Calibrated cutoff 10.6 to 10.9 MHz at cold crossings: the replica follows Gm, the filter Gm times gain^0.27.
     - misses cutoff_calibrated
     - Not fixed; three replica mends and a first-trial fix recorded, not adopted.
     - cutoff_crossings_*, cutoff_temperature_typical
   * - MM1
     - Mismatch spread of the calibrated cutoff, 9.16 MHz at fast: the OTA's tails and rppd, in filter and replica.
     - misses cutoff_calibrated_mismatch
     - Not fixed; tails of 1 um met it but were undone.
     - cutoff_calibrated_mismatch, make record-calibrated-mismatch
