=============
Design review
=============

1 Scope
=======

The architecture plan was reviewed twice before design work, each time by
readers who had no part in it and were given only the specification and the
plan. They worked concrete cases by hand and reported faults with their
failing case. The first review led to revision 2 of the plan. The second
review worked on revision 2. The cases of the second review were then run on
the first-cut transistors, one block or one bench at one corner, and each is
listed with what that run showed.

Severity is one of fatal (the macro fails its main function or a binding
row), serious (a binding row is at risk at some corner) and minor.

2 First review
==============

The following table gives the twelve findings of the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Doublet tail sinks left at 0.13 to 0.33 V at ss_hot and ss_cold, because
       the unit emitter resistors drop 0.55 to 0.9 V that the level plan left out
     - fatal
     - Input CM at VCC - 1.10 V and vcasc at VCC - 0.30 V. The doublet now has
       split half-tail sinks with the degeneration resistor between them (see
       second review, case 1), so no standing current crosses it
     - Rows doublet_sinks, doublet_hd3_cold and doublet_hd3_hot on the
       input_buffer bench; the sfdr row at every corner
   * - 2
     - Cascode current is a PTAT tail less a flat bleed, 0.42 mA at -20 C
       against a 0.57 mA swing, so L clips
     - fatal
     - Tails are constant-current sinks and the bleeds are resistors referred
       to VCC, so the drop across R_L moves little with temperature; gain 0.6
     - Row cascode_current (smallest cascode current over +-0.5 V)
   * - 3
     - Bias-core HBTs at about 2.4 V Vce, and a follower between the clock
       stages at 1.68 to 1.84 V
     - fatal
     - hv NMOS cascodes hold the bias core's collectors one Vbe up; the second
       clock stage is driven straight from the first stage's collectors
     - Rows vce_nyquist and vce_testmode, which take every HBT of the macro
       from the netlist
   * - 4
     - Hold-side cascode at keep-alive current reaches 1.46 to 1.60 V
     - serious
     - vcasc_hold at VCC - 0.65 V, cascode Nx 4, keep-alive 50 uA
     - Row vce_nyquist at ss_cold
   * - 5
     - SEF self-heating differs between the test-mode sweep and the clocked
       run, about 1 % of gain at Nx 2
     - serious
     - SEF and output follower of Nx 8 each, in four unit instances
     - Row testmode_gain at every corner, self-heating on
   * - 6
     - Input cascodes cut off at 1.2 to 1.4 times full scale, and the cascode
       node's r_e C_X term was missing from the budget
     - serious
     - Constant cascode current with about 40 % swing; 1.5 times full scale
       stated as the largest input
     - Function bench sweep to +-0.75 V for vce_testmode; row cascode_current
   * - 7
     - Hold noise does not close at 85 C (kT/C counted twice, ff_hot not
       budgeted)
     - fatal
     - Sampling counted once, output noise to 5 GHz, budget at ff_hot
     - Row noise at every corner at 85 C; the bench prints each part, and
       row resistor_noise shows that the kit's resistors are noisy
   * - 8
     - Third-order terms land in one bin and add by amplitude
     - serious
     - Distortion budget summed in phase
     - The error model, not built yet (on the pending list)
   * - 9
     - The planted fault "C_ff wired to its own side" leaves feedthrough
       passing
     - serious
     - That fault is aimed at the testmode_gain row
     - The fault entry, not planted yet (on the pending list)
   * - 10
     - With the clock stopped in hold, droop turns the SEF back on after about
       13 ns at ss_hot
     - minor
     - Feedthrough read over four tone periods from 2 ns after the clock stops.
       An emitter stop now also catches the SEF emitter after a long hold
       (see design notes)
     - Hold bench
   * - 11
     - The clamp's base must sit near VCC at -20 C
     - minor
     - vclamp at VCC - 0.05 V
     - Function and sfdr benches; row hold_change
   * - 12
     - The whole run closes the 30-minute aim only if each 80 ns transient
       stays under about 4.5 minutes
     - minor
     - The CPU time of one sfdr transient is measured
     - The README's results section

3 Second review
===============

The following table gives the five cases of the second review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A gain of 0.6 needs about 1.8 kohm of degeneration per pair, 0.85 to
       0.92 V of standing drop, which collapses the tail sinks at 3.135 V and
       -20 C; holding the drop to 0.5 V costs gain or clamp margin
     - fatal
     - Held. Each pair now has two half-tail sinks with its 1.55 kohm
       degeneration resistor between the emitter nodes, so the resistor carries
       only signal current. Measured at ss_cold on the input_buffer bench:
       lowest sink drain 0.72 V at 1.5 times full scale, HD3 -63.8 dBc at
       -20 C
     - Rows doublet_sinks, doublet_hd3_cold, doublet_hd3_hot
   * - 2
     - The SEF exceeds 1.5 V Vce at every hold-to-track edge when cold
     - fatal
     - Held. The function bench at tt showed 1.65 V on the SEF 30 ps after
       each hold-to-track edge. A 78 ohm collector resistor, which also carries
       the clamp current in hold, a 1 pF capacitor on that node, 600 fF on the
       SEF emitter and an emitter stop bring it to 1.48 V at ss_cold
     - Rows vce_nyquist and vce_testmode, whose transients hold every edge
   * - 3
     - A switch that never holds passes every transistor row, because a
       continuously tracking output read once per clock is a clean sine
     - serious
     - Held as stated. The sfdr bench now reads every hold at 275 and 425 ps
       and prints the largest difference
     - Row hold_change (at most 1 % of full scale)
   * - 4
     - Gain error and model SFDR error have only an upper limit and are not
       defined as magnitudes, so an error of the other sign passes
     - serious
     - Held. gain_error_pct is the absolute difference, and its tests cover
       an error of either sign. The model is not built yet, and its figure is
       to be defined as an absolute difference too
     - tests/test_transfer.py; the model row on the pending list
   * - 5
     - A bias cell that never starts passes both start-up rows, because
       settling is measured against its own final (leakage) value
     - serious
     - Held. The startup bench prints the final current against the designed
       50 uA, and a cell with its injector removed stays at 6.8 nA
     - Row startup_current (within 20 % of 50 uA)

4 Not checked
=============

Neither review checked the test-mode pin toggled while the clock runs beyond
the Vce rows. The clock buffer's block bench toggles TM with the clock
running and prints the margin between the clock lines.
