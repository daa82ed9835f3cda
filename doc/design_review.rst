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
     - The error model, whose terms add as vectors (datasheet section 7.2),
       and row model_sfdr at tt
   * - 9
     - The planted fault "C_ff wired to its own side" leaves feedthrough
       passing
     - serious
     - That fault is aimed at the testmode_gain row
     - Fault cff_own_side, caught by row testmode_gain
   * - 10
     - With the clock resting in hold, droop turns the SEF on at 85 C
     - minor
     - Stop level nearer VCC at 85 C, so the stop carries most of the base
       current
     - Hold bench at rest, both feedthrough rows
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
       an error of either sign. The model's sfdr_error_db is the absolute
       difference too, and its tests cover both orders
     - tests/test_transfer.py, tests/test_model.py; row model_sfdr
   * - 5
     - A bias cell that never starts passes both start-up rows, because
       settling is measured against its own final (leakage) value
     - serious
     - Held. The startup bench prints the final current against the designed
       50 uA, and a cell with its injector removed stays at 6.8 nA
     - Row startup_current (within 20 % of 50 uA)

4 Review of the first cut
=========================

The first cut was run at the five corners and at crossed corners, and given
to one more reader with no part in it, who hunted faults at limits, errors
and mode changes. The following table gives its cases, the repair and the
run that covers each. Figures are from the CI run of commit 051fcbc on
2026-12-20, the run of the README's results table, unless a bench run is
named, with the input buffer and the switch extracted and the other blocks
as transistors.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The sfdr row carried mismatch samples, so it was judged at tt only;
       ff_hot read 57.2 dB and was in no figure
     - serious
     - sfdr at every corner and sfdr_mismatch with five samples at tt and
       ff_hot
     - Rows sfdr (67.3 dB worst, ss_cold) and sfdr_mismatch (73.8 dB worst,
       ff_hot sample 5)
   * - 2
     - In hold the SEF and the emitter stop were 0.50 and 0.61 V forward at
       the lowest held value at ff_hot, 0.77 and 3.0 uA into the hold node,
       so HD3 grew during the hold
     - serious
     - Clamp and stop levels made in the switch and moved away from VCC with
       temperature (design notes 1.8), and one collector resistor shared by
       both SEFs (1.9)
     - Rows sfdr and hold_leak (SFDR read at 200 and 450 ps within 1.75 dB at
       every corner)
   * - 3
     - CLKP equal to CLKN at ss_cold parked the steering pair half on, 1.547 V
       on the SEF and the stop; open clock pins put 1.83 V on stage 1
     - serious
     - Offset of V_T ln 3 toward hold in stage 1, resistive hysteresis from
       stage 2, on-die 50 ohm terminations to a biased centre tap
     - clock_dc at every corner: rows clock_dc_vce (1.421 V worst) and
       clock_dc_hold (0.319 V)
   * - 4
     - TM switched near VCC - 0.84 V, so 2.4 V might not select
       track-through and a slow TM edge passed the half-on state
     - serious
     - Two hv CMOS inverters at the pin, VIL 0.8 V and VIH 2.0 V, pull-down
       kept
     - clock_dc TM sweep and 10 ns ramp: rows tm_high (0.365 V) and
       clock_dc_vce
   * - 5
     - Bare-base clock inputs: an LVPECL level put 1.71 V on the off device
       by hand estimate, and AC coupling left the bases with no DC
     - serious
     - On-die terminations; window 0.2 to 0.4 Vpp per side, common mode
       VCC - 0.6 to VCC - 0.2 V or AC-coupled, stated in the pin table
     - clock_window at every corner: rows clock_window_vce (1.402 V) and
       clock_window_swing (0.328 V)
   * - 6
     - A clocked run at 1.5 times full scale reached 1.489 V on the SEF at
       ss_cold
     - minor
     - Kept as a bench and a row; the shared collector and the higher clock
       lines (section 5, case 1) leave 1.405 V
     - Row vce_overdrive at every corner
   * - 7
     - The untrimmed offset was never measured with mismatch
     - serious
     - Offset bench with five seeded samples; limit +-23 mV from a
       three-sigma hand estimate (design notes 4.4)
     - Row offset_untrimmed: -13.8 to 4.3 mV at tt
   * - 8
     - The operating point failed at ff_hot samples 2 and 4 (NaN in the
       self-heating limiter, then timestep too small)
     - serious
     - Cause: ngspice starts every HBT at a junction voltage taken at 27 C,
       which at 85 C drives small thermal nodes through 0 K. Thermal nodes are
       guessed at no rise, and the bias core takes its current from a
       resistor, so it has one DC state (design notes 2.4, 4.3)
     - Every run of that CI run solved, sfdr_mismatch at tt and ff_hot
       included
   * - 9
     - A supply ramp that outruns the start-up injector was never run
     - minor
     - The startup bench ramps a second cell in 100 ns; no failure was found
       in the old or the new cell
     - Rows startup_fast (0.54 us worst) and startup_fast_current

5 Review of the re-split switch
===============================

The new switch stack and the new clock input were given, with the
specification alone, to a reader with no part in them. The other blocks
were stood in by simple circuits of the reader's own, so some of its
figures depend on those stand-ins. The following table gives its findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The track devices XQTP and XQTN passed 1.5 V just after the
       track-to-hold edge at the cold corners (1.554 V at ss_cold with the
       stand-ins), as the clock lines cross and the common emitter dips. The
       overdrive bench on the project's blocks showed it too, 1.465 V at
       ss_cold
     - fatal
     - Clock lines 0.1 V higher (270 ohm level shift). The overdrive bench at
       ss_cold then read 1.393 V, set by the SEF
     - Rows vce_overdrive (1.405 V worst, ff_cold) and vce_nyquist
   * - 2
     - A DC-coupled clock more than 0.76 V below VCC (ss_cold) or 0.87 V
       (ff_hot) puts over 1.5 V on the clock input pair, and a DC-coupled
       generator at 0 V puts 3.1 V there
     - serious
     - Not repaired. The pin table allows a common mode of VCC - 0.6 to
       VCC - 0.2 V, AC coupling or open pins, and the window is benched. An
       on-die coupling capacitor would remove the limit; the item is on the
       pending list
     - clock_window rows within the window
   * - 3
     - The clamp level misses its stated -20 and 85 C values when unloaded
       (0.033 and 0.132 V below VCC at tt), and the clamps' base current
       through 6.8 kohm moves it by 13 to 30 mV
     - minor
     - The stated values are those of the clocked macro, base current
       included; the comment now says so. The leak it leaves is within the
       hold_leak row
     - Row hold_leak
   * - 4
     - The bias cell's vclamp output drove nothing once the switch made its
       own clamp level
     - minor
     - Output removed from the bias cell
     - Netlist

Cases the reader ran and found holding: static Vce at every corner in track
and after a long hold (1.44 V highest), the hold-to-track edge with the
clock running, a balanced or open clock (hold), TM entered and left while the
clock runs, the stop level against base current and supply, the dummy
junctions in hold (under 0.01 nA), and power-up over 1 us with no clock.
Not run by the reader: the extracted layout, mismatch, noise, bandwidth,
feedthrough, power and test-mode gain, which the CI runs cover.

6 Crossed corners
=================

Each block's shortest bench was run once at commit 051fcbc, outside CI, at
ten crossings of the specification's ranges, with `signoff sim` on a copy
whose limits file had the ten crossings added as corners. The benches
simulate the netlists that CI simulates: the input buffer and the switch
extracted, the other blocks as transistors. The crossings and the closest
figures are given in the following table. No block stopped working and no
row was missed, so no crossing became a row.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS, resistor, capacitor, HBT
     - Temperature, supply
     - Closest figure
   * - X1, X2
     - ss, wcs, wcs, wcs
     - -20 and 85 C, 3.465 V
     - track bandwidth 1.282 GHz (X2)
   * - X3, X4
     - ff, bcs, bcs, bcs
     - 85 and -20 C, 3.135 V
     - input cascode current 0.530 mA (X4)
   * - X5, X6
     - ss, bcs, bcs, wcs
     - -20 and 85 C, 3.135 V
     - input cascode current 0.510 mA (X5), SFDR 64.1 dB (X5)
   * - X7, X8
     - ff, wcs, wcs, bcs
     - -20 and 85 C, 3.465 V
     - track bandwidth 1.370 GHz (X8)
   * - X9
     - ss, typ, typ, bcs
     - -20 C, 3.135 V
     - input buffer HD3 -72.1 dBc at 85 C
   * - X10
     - ff, typ, typ, wcs
     - 85 C, 3.465 V
     - overdrive Vce 1.446 V, sfdr Vce 1.450 V

The benches were input_buffer, clock_buffer, bias_cell, track and overdrive at
every crossing, and sfdr at X2, X5, X6 and X10. The clock buffer kept at
least 0.334 V between its lines and at most 1.34 V of Vce, the bias cell's
unit current stayed within 44.9 to 56.6 uA, and the sfdr runs held their
200 and 450 ps reads within 2.0 dB (X10).

7 Review of the drawn core
==========================

The drawn core of commit a626c61 was run whole in a clean clone and timed
bench by bench, run at the edges of the input common-mode window, at two
tighter solver settings and three netlist forms, and with five mismatch
samples at ss_cold. The following table gives its four cases, each with its
fix and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - The whole CI run took 238 CPU minutes, about two hours on a machine of
       two cores. The extracted core held 225 hv NMOS fingers of 2 um, each
       a device of its own in every whole-macro transient, and two faults
       reran the 80 ns function bench at five corners
     - serious
     - Every sink and both bias references built from one unit finger of
       40 um (design notes 2.7), so the core extracts to 36 hv NMOS. The two
       gain faults aim at the 10.5 ns hold_gain bench (design notes 4.6).
       The whole-macro transients run at a 10 ps largest step (design notes
       4.7). .ci/run prints its CPU time
     - .ci/run's CPU line: 4772 s (79 minutes) in the CI run of commit
       8f76b1c, 698 s of wall time on eight cores; the design notes give the
       CPU of every bench at tt before and after (4.8)
   * - 22
     - At ss_cold the SFDR fell 3.5 dB for every 50 mV that the input common
       mode dropped, 63.8 dB at the window's lower edge against 67.3 dB at
       its centre
     - serious
     - The unit's source drop cut from 0.2 to 0.1 V with 40 um fingers, so
       the doublet's sinks stay clear of their knee (design notes 1.11).
       make window at ss_cold, extracted core (commit 5b9f02e): 73.44, 74.65
       and 75.81 dB at VCC - 1.05, 1.10 and 1.15 V, so the lower edge gains
       1.2 dB
     - The doublet rows at VCC - 1.05, 1.10 and 1.15 V at every corner;
       doc/sweeps/window.csv
   * - 23
     - The SFDR at tt was 76.9 dB on the schematic, 81.2 dB extracted and
       84.6 dB with merged sink fingers, a partial cancellation of
       third-order terms
     - minor
     - Figures at tt are quoted with their netlist, and the margin of the
       design is stated at its worst corner and at the window's edges in
       the datasheet and the README. The cancellation found at ss_cold
       (design notes 1.11) is gone with the 0.1 V unit; the extraction is
       simulated as Magic gives it
     - Datasheet section 4, README section 2
   * - 24
     - sfdr_mismatch ran its samples at ff_hot, which since the switch was
       re-split is not the corner of least SFDR (ss_cold)
     - minor
     - Locked limits copied: the row runs five samples at tt and at ss_cold
     - Row sfdr_mismatch: 70.6 to 72.0 dB at tt and 74.2 to 75.9 dB at
       ss_cold in the CI run of commit 8f76b1c

8 Review of the plan for the whole macro
========================================

The plan for the whole drawn macro and the interleaved pair was worked by
hand from the kit's cards by one more reviewer. The following table gives
the three of its cases that bear on the single macro, each with its fix and
the run that covers it. The other cases concern the pair.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 25
     - Two clock buffers on one pair of clock pins, each with its own 50 ohm
       terminations, would load each pin with 25 ohm and reflect a third of
       the edge
     - serious
     - The terminations, the centre tap with its 6.5 kohm bias and its
       decoupling moved into a cell of their own, clock_input, which the
       top cell places once, beside the channel that holds the clock buffer
     - LVS of the drawn top cell against its schematic, which places
       clock_input once (signoff/track_hold_layout.toml, SIGNOFF PASS in the CI run of commit 96b3b8c); the
       clock_input_termination row, 91.5 to 108.5 ohm over the corners
   * - 30
     - With 2 um sink fingers the drawn macro could not fit the CPU that a
       landing allows, about 85 fingers in the whole macro
     - serious
     - The new blocks' sinks drawn from the 40 um unit finger; the bias
       cell's output mirrors cut from eight fingers to two (about 1 % of current)
       and the clock buffer's steering devices from six to two; the two
       pedestal faults rerun their short bench at tt alone
     - The flat extraction holds 75 hv NMOS and 20 hv PMOS devices
       (signoff extract); the CI run of commit 96b3b8c took 96 CPU minutes (5794 s, 997 s on eight cores), with the sparse solver's pivot order mended (design notes, section 5.19)
   * - 31
     - The supply straps were sized for 21 mA, while the macro draws 24 mA at
       ff_cold
     - minor
     - VSS on TopMetal1 and VCC on TopMetal2, 4 um straps down both sides,
       sized by the kit's technology LEF (15 and 16 mA per um) for 24 mA
       with the rule in a comment of the layout script. The pair's single
       TM input cell and its power belong to the pair, which is not built
     - Datasheet section 9; the top cell's LVS and drc in the CI run of
       commit 96b3b8c

9 Not checked
=============

Neither review checked the test-mode pin toggled while the clock runs beyond
the Vce rows. The clock buffer's block bench toggles TM with the clock
running and prints the margin between the clock lines.

The crossed corners were run without mismatch, and the function, hold,
noise, clock_dc, clock_window, offset and startup benches were not run at
them.
