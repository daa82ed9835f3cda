=================================================
1 GS/s differential track-and-hold: datasheet
=================================================

1 Description
=============

The macro is an open-loop bipolar track-and-hold on IHP SG13G2 for the ADC
front end of an optical-link receiver. It samples a 1 Vpp differential
input at 1 GS/s and drives 150 fF on each output. The signal path has three
npn13G2 stages: a multi-tanh doublet input buffer with cascoded outputs (L),
a switched emitter follower (SEF) that charges cap_cmim hold capacitors (H),
and a cascoded emitter-follower output buffer. A CML clock buffer steers the
SEF's tail, and a bias cell fed from a reference resistor feeds every sink
through sg13_hv_nmos mirrors. Levels are referred to VCC, so supply
variation falls across the sinks and not across the HBTs, and no HBT sees
more than 1.5 V collector to emitter in any phase.

The macro tracks while CLKP is above CLKN and holds on the falling edge of
CLKP - CLKN. A held sample is read 375 ps after that edge. TM high forces
track mode whatever the clock does, so that a tester at DC can measure gain
and offset through the whole path.

Every figure below names its run and its kind. Sections 4 and 9 give the CI
run of commit a512b07 on 2026-12-24 (``.ci/run`` in a clean clone), whose
whole-macro benches simulate the flat extraction of the whole drawn macro
(capacitance only); there, "extracted" means that extraction. Elsewhere,
where no other run is named, a figure is from the CI run of commit 8f76b1c
on 2026-12-20, in which the input buffer and the switch were extracted and
the other blocks were schematic transistors ("extracted" there), and that
run is called the CI run. "Schematic" means every block from its schematic,
and "model" the error model.

2 Pins
======

The pins and their levels are given in the following table. Clock levels
are those at the pins, which equal a generator's amplitude into 50 ohm.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Type
     - Level
   * - VCC, VSS
     - supply
     - 3.135 to 3.465 V, 0 V
   * - INP, INN
     - analog in
     - Common mode VCC - 1.10 V +- 0.05 V. 1 Vpp differential full scale,
       1.5 times full scale without damage. 50 ohm source per side.
   * - CLKP, CLKN
     - clock in
     - 0.2 to 0.4 Vpp per side, common mode VCC - 0.6 V to VCC - 0.2 V or
       AC-coupled, 30 ps edges. 50 ohm on die per side to a centre tap held
       at VCC - 0.3 V through 6 kohm.
   * - TM
     - CMOS in
     - VIL 0.8 V, VIH 2.0 V, 100 kohm pull-down
   * - OUTP, OUTN
     - analog out
     - Common mode as in the table below. 0.56 to 0.61 Vpp differential
       for a full-scale 484.375 MHz input. 150 fF each.

With CLKP equal to CLKN, or with the clock pins open, the macro holds,
because the clock buffer has an offset of V_T ln 3 toward hold and switches
with hysteresis. An LVPECL or LVDS clock must be AC-coupled. A DC-coupled
clock whose common mode sits more than 0.76 V below VCC overstresses the
clock input pair at ss_cold, which is why the window above stops at
VCC - 0.6 V.

The output common mode follows VCC, less two Vbe and the input buffer's
load drop, so it moves with supply one to one and falls as the Vbe rise
when cold. Its value at zero input with TM high, from the function bench of
the CI run (extracted), is given in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - VCC (V)
     - Temperature (C)
     - Output common mode (V)
     - Below VCC (V)
   * - tt
     - 3.300
     - 27
     - 1.258
     - 2.042
   * - ss_cold
     - 3.135
     - -20
     - 1.027
     - 2.108
   * - ss_hot
     - 3.135
     - 85
     - 1.191
     - 1.944
   * - ff_cold
     - 3.465
     - -20
     - 1.342
     - 2.123
   * - ff_hot
     - 3.465
     - 85
     - 1.501
     - 1.964

The common mode sits 1.94 to 2.11 V below VCC. It rises by about 0.16 V
from -20 to 85 C at either supply, and process moves it by 0.02 V or less
against VCC.

3 Operating conditions
======================

The macro is specified over the conditions in the following table. The
corners of the sign-off are tt (3.3 V, 27 C), ss_cold and ss_hot (ss, wcs
resistor, capacitor and HBT, 3.135 V, -20 and 85 C) and ff_cold and ff_hot
(ff, bcs, 3.465 V, -20 and 85 C).

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 3.135 to 3.465 V
   * - Temperature
     - -20 to 85 C
   * - Sample rate
     - 1 GS/s, track and hold 500 ps each
   * - Input source
     - 50 ohm per side
   * - Clock
     - 1 GHz square wave, 30 ps edges, 50 ohm per side
   * - Load
     - 150 fF per output

4 Specification
===============

The rows of the specification are given in the following table, with the
worst value over the corners of the CI run of commit a512b07. The whole-macro rows simulate the
flat extraction of the whole drawn macro (capacitance only).

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - Row
     - Limit
     - Worst
     - Where
     - Kind
   * - SFDR, 484.375 MHz, full scale, 64 held samples
     - >= 50 dB
     - 68.5 dB
     - ff_hot
     - extracted
   * - SFDR with five mismatch samples
     - >= 50 dB
     - 69.9 dB
     - tt
     - extracted
   * - Track-mode -3 dB bandwidth
     - >= 1.2 GHz
     - 1.567 GHz
     - ss_hot
     - extracted
   * - Hold-mode feedthrough, 484.375 MHz, clock resting in hold
     - <= -50 dB
     - -56.7 dB
     - ss_hot
     - extracted
   * - The same at 3.465 V and 85 C, typical and slow transistors
     - <= -50 dB
     - -56.5 dB
     - ss, 3.465 V, 85 C
     - extracted
   * - Output noise in hold at 85 C
     - <= 400 uV
     - 336.4 uV
     - ff
     - extracted, estimate from .noise plus kT/C
   * - Test-mode DC gain against sampled gain
     - <= 1 %
     - 0.47 %
     - ff_hot
     - extracted
   * - Power at typical
     - <= 80 mW
     - 69.8 mW
     - tt
     - extracted
   * - Model SFDR against transistor SFDR, 484.375 MHz
     - <= 3 dB
     - 0.59 dB
     - tt
     - model against extracted
   * - Stretch: SFDR at typical
     - >= 60 dB
     - 70.6 dB
     - tt
     - extracted
   * - Largest HBT Vce, every bench that checks it
     - <= 1.5 V
     - 1.457 V
     - ss_cold
     - extracted

Every binding row is met, and so is every one of the project's own rows
(hold leak, start-up, clock margins, doublet rows, offset and the rest, in
the README's results table of the same run).

Feedthrough is read with the clock resting in hold, once the output
buffer's base current has discharged the hold nodes to the emitter stop:
the worst of AC about that operating point with the clock held, with CLKP
equal to CLKN and with the clock pins open, and of the full-scale tone run
from it. Twelve seeded mismatch samples at ss, 3.465 V and 85 C read
-57.6 to -54.8 dB (``signoff sim`` with ``--samples 12`` at commit 03147b4,
outside CI).

The SFDR of the CI run at each corner is given in the following table, on
the extracted macro. The least is at ff_hot, 8.5 dB
over the 60 dB that the design aims at and 18.5 dB over the limit.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - SFDR (dB)
     - 70.6
     - 75.0
     - 70.3
     - 71.4
     - 68.5

At tt the figure depends on the netlist, because the third harmonic is the
sum of terms of opposite sign (design notes, section 1.11): 70.6 dB on the
extracted macro in the CI run of commit a512b07, 70.8 dB with the core alone
extracted in the CI run, 71.5 dB on the schematic (signoff sim with
--schematic at commit 5b9f02e, outside CI, before the stop level of design
notes section 1.12).
The input common mode may sit anywhere in its window. At ss_cold the
recorded sweep of the window (``make window``, doc/sweeps/window.csv) reads
73.4, 74.6 and 75.8 dB at VCC - 1.05, 1.10 and 1.15 V (commit 5b9f02e), so
the lower edge gains 1.2 dB and the upper edge costs 1.2 dB against the
centre.

The model row compares the model's SFDR with the transistors' at typical.
Off typical it stays close as well: at ss_cold it reads 73.79 dB at
484.375 MHz against the transistors' 74.65 dB (section 5).

5 SNDR and SFDR against frequency
=================================

The model's SFDR and SNDR against input frequency at tt and ss_cold are
drawn below with the transistors' SFDR at six coherent tones. The model
curves come from ``make model_curves`` and the transistor points from
``make tones``. doc/sweeps/model.csv and doc/sweeps/tones.csv hold the
numbers and name their runs.

.. image:: model_curves.png
   :alt: Model SFDR and SNDR against frequency with transistor SFDR points

The model's SFDR and the transistors' at the six tones are compared in the
following table (model bench runs of ``make model_curves`` and sfdr runs of
``make tones``, both at commit 5b9f02e with the extracted core; the runs
name themselves in doc/sweeps/).

.. list-table::
   :header-rows: 1

   * - Tone (MHz)
     - tt, model (dB)
     - tt, transistors (dB)
     - ss_cold, model (dB)
     - ss_cold, transistors (dB)
   * - 46.875
     - 69.99
     - 69.51
     - 71.34
     - 70.76
   * - 109.375
     - 69.95
     - 69.61
     - 71.40
     - 71.28
   * - 203.125
     - 69.91
     - 69.87
     - 71.61
     - 72.37
   * - 296.875
     - 69.94
     - 69.17
     - 72.02
     - 70.52
   * - 390.625
     - 70.10
     - 68.63
     - 72.71
     - 69.62
   * - 484.375
     - 70.47
     - 70.80
     - 73.79
     - 74.65

At tt the model is within 1.5 dB of the transistors at every tone, and at
ss_cold within 3.1 dB, most optimistic at 390.625 MHz. The model's SNDR is
56.5 to 56.8 dB at tt and 57.4 to 57.8 dB at ss_cold, set by the held noise
(301 uV at tt and 269 uV at ss_cold, at the corner's own temperature) rather
than by distortion.

6 Input buffer
==============

6.1 Doublet
-----------

The input buffer is a multi-tanh doublet: two emitter-degenerated
differential pairs in parallel, pair A with two unit cells on INP and one on
INN, pair B the mirror. Each unit cell is one npn13G2 (Nx 2) with its own
100 ohm ballast to its half-tail node. Each pair has two half-tail sinks of
1.1 mA and a 1.55 kohm degeneration resistor between its half-tail nodes,
so the resistor carries signal current only. The two pairs share the
cascodes and the 270 ohm loads.

At balance each side of a pair carries 1.1 mA, so each unit on the two-unit
side carries 0.55 mA and the single unit 1.1 mA. The pair therefore balances
at an input of

.. math::

   V_{os} = V_T \ln n + I_u r_b \left(1 - \frac{1}{n}\right)

with n = 2, I_u = 1.1 mA and r_b = 100 ohm, that is 15.1 + 55 = 70 mV at
-20 C, 17.9 + 55 = 73 mV at 27 C and 21.4 + 55 = 76 mV at 85 C, pair A to
one side and pair B to the other. Away from balance each pair's
transconductance is 1/(R_D + r_1 + r_2), with r_1 and r_2 the emitter and
ballast resistance of each side at its current, so the curvature of each
pair comes from the emitter terms alone and the degeneration sets its width.
The two offsets put the two transconductance peaks either side of zero, so
that their sum is flat at zero input and its third-order term cancels. With
the degeneration this strong, the flat region narrows as n grows, so n is 2
rather than the near-4 of undegenerated pairs. The ballast term moves only
with the resistor's temperature coefficient, and the V_T term moves by
6 mV from -20 to 85 C, about 9 % of the offset, which the HD3 rows below
show to be tolerable at both ends.

The doublet's static HD3 over +-0.5 V differential, from the input_buffer
bench of the CI run (extracted input buffer, ideal bias), is given in the
following table at the centre of the input common-mode window and at its
edges (VCC - 1.05 and VCC - 1.15 V).

.. list-table::
   :header-rows: 1

   * - Process corner
     - HD3 at -20 C (dBc)
     - HD3 at 85 C (dBc)
     - Lowest sink drain at +-0.75 V (V)
   * - tt
     - -69.2 to -69.6
     - -68.0 to -68.3
     - 0.888
   * - ss (wcs resistor, capacitor and HBT, 3.135 V)
     - -76.0 to -82.2
     - -74.4 to -79.7
     - 0.665
   * - ff (bcs, 3.465 V)
     - -64.6 to -64.6
     - -63.8 to -63.8
     - 1.031

The limit of both HD3 rows is -62 dBc, and the least margin, 1.8 dB, is at
ff at 85 C. The half-tail sinks are three unit fingers of 40 um each over a
0.1 V source resistor. In a DC sweep of one unit at ss_cold its output
resistance falls to half of its value at 1.5 V near 0.7 V of drain, where
the 2 um unit with 0.2 V on its resistor reached half near 1.0 V. The
drains fall to 0.665 V at ss_cold at the window's lower edge and at 1.5
times full scale (design notes, sections 1.11 and 2.7).

7 Budgets as measured
=====================

7.1 Noise
---------

The held noise is an estimate, because ngspice has no periodic noise
analysis. It is the track-mode .noise at the hold nodes from every source
but the SEF and R_d, integrated to 50 GHz because sampling folds all of it
into the first Nyquist zone, plus 2kT/C_h for the sampling, plus the
hold-mode output noise integrated to 5 GHz. The parts at 85 C from the
noise bench of the CI run (extracted) are given in the following table.

.. list-table::
   :header-rows: 1

   * - Part (uV rms, differential)
     - ss, 3.135 V
     - tt, 3.3 V
     - ff, 3.465 V
   * - Track noise at the hold nodes, to 50 GHz
     - 262.6
     - 276.1
     - 292.1
   * - Sampling, 2kT/C_h
     - 86.8
     - 90.5
     - 95.0
   * - Hold-mode output noise, to 5 GHz
     - 146.7
     - 144.2
     - 142.2
   * - Held noise (limit 400)
     - 313.0
     - 324.4
     - 338.5

C_h is the hold node's capacitance in hold at 100 MHz: 1.31 pF at ss,
1.21 pF at tt and 1.10 pF at ff, including the SEF's and the dummies'
junctions. The track noise is the largest part, and is largest at ff,
where C_h is smallest and the track pole highest. The wide sinks' own noise
raised it by about 30 uV against the 2 um sinks (design notes, section
1.11).

7.2 Distortion
--------------

The third harmonic sets the SFDR at every tone of make tones, at tt and
ss_cold. Where the transistors make it was printed stage by stage at ss_cold,
on the schematic in track (TM high, full-scale 484.375 MHz, design notes,
section 1.11): with the unit sinks of 0.1 V, L carries -71.1 dBc at the
centre of the input window and -74.6 dBc at its lower edge, and most of it
is made by the input cascode stage, whose emitter node follows the
cascode's Vbe while the bleed current follows that node. These stage
figures were not rerun at tt on the extracted core. The model's terms at tt (parameters of the model bench at
commit bccb400) are given in the following table. Each term is the change
in the third harmonic when it is added to the ones above it, and the terms
add as vectors. In the first row the SEF charges a tenth of its capacitance,
which leaves its own term out.

.. list-table::
   :header-rows: 1

   * - Term
     - Source of its parameters
     - HD3 of the term (dBc)
     - HD3 so far (dBc)
   * - Static curves of input buffer, follower and output buffer
     - DC sweep, TM high
     - -72.0
     - -72.0
   * - Delay at L, moving with the level
     - phase of AC runs at eleven levels, TM high
     - -73.3
     - -69.3
   * - SEF's exponential law on the capacitance it charges
     - operating point and the hold node's capacitance in hold
     - -85.5
     - -70.4
   * - Pedestal of a settled level
     - hold bench, seven levels
     - -93.6
     - -70.9
   * - Drift to the read
     - hold bench, seven levels
     - -93.4
     - -70.4

The SEF term nearly opposes the delay term at L and takes 1.1 dB off the
third harmonic. The model leaves out the acquisition of each track phase: L
climbing out of its clamp and the SEF re-acquiring a moving input.
On the circuit with 2 um sinks this left the model 5.6 dB optimistic at
ss_cold (design notes, sections 6.1 to 6.5). On the present circuit it is
within 3.1 dB of the transistors at both corners and six tones (section 5).

8 Offset and test mode
======================

The offset is untrimmed. Thirty seeded mismatch samples at tt (``make
mismatch30`` at commit 5b9f02e, extracted, run named in
doc/sweeps/README.rst) and the 100 seeds of ``make offset_groups`` (same
circuit, doc/sweeps/offset_groups.csv) gave the test-mode input offset in
the following table, with the hand estimate of the design notes (section
4.4) beside it.

.. list-table::
   :header-rows: 1

   * - Figure
     - 30 samples
     - 100 seeds
     - Hand estimate
   * - Mean
     - 2.95 mV
     - 0.46 mV
     - 0
   * - Sigma (rms for the 100 seeds)
     - 9.91 mV
     - 7.87 mV
     - 7.6 mV
   * - Largest magnitude
     - 20.59 mV
     - 20.59 mV
     -

The offset row's +-23 mV limit is 2.9 times the rms of the 100 seeds, and
every sample of both runs lies within it; the row's five samples read -5.5
to 17.4 mV. The loads, the bleeds and the output followers were enlarged
for this (design notes, section 4.11); the SEF halves are now the largest
part, 4.2 mV rms. The same thirty samples gave an SFDR of 69.85 to 73.00 dB
at 484.375 MHz (mean 70.98 dB, sigma 0.65 dB).

In test mode (TM at or above 2.0 V) the switch stays on and the output
follows the input at DC. A tester sweeps the input over +-0.5 V
differential and fits a straight line: its slope is the gain (0.593 to
0.607 over the corners in the CI run's function bench) and its intercept
over the slope the input offset. The
test-mode gain agrees with the sampled gain at 1 GS/s within the figure of
the testmode_gain row above, so the DC gain stands for the sampled one.

9 Layout
========

The whole macro is drawn by ``layout/track_hold.py`` from the kit's PCells,
one short file a block (``layout/input_buffer.py`` and its siblings) over a
shared module of drawing helpers, ``layout/draw.py``. The same script
writes the macro's LEF abstract, ``lef/track_hold.lef``. The macro is
562.1 by 296.3 um. The top cell track_hold holds the bias cell, the clock
input cell and one channel, and the channel holds the input buffer, the
switch, the output buffer and the clock buffer.

The signal runs from the south edge to the north edge. The input buffer sits
above the input pins, drawn mirrored so that each L wire leaves on the side
of its own half of the switch, and both L wires rise on Metal5 outside the
switch into the outer ends of its L buses. The output buffer sits directly
above the switch, and each hold capacitor's top plate rises about 20 um on
TopMetal1 to its follower bases. The two halves of the input buffer, the
switch and the output buffer are mirror images about the centre line, and
every wire between them has a twin of the same length and layer. The clock
enters on the east edge into the clock input cell and runs to the clock
buffer, which sits east of the switch at the height of its steering pairs.
The clock lines cross the N side's L wire once, at right angles, over a
grounded Metal4 plate, and the P side's L wire has the same plate. The bias
cell sits on the west side, away from the clock, and its four lines run on
a Metal4 spine to the blocks that use them.

VSS runs on TopMetal1 and VCC on TopMetal2, each as a 4 um strap down both
sides joined along the south edge. The kit's technology LEF allows 15 mA per
um of TopMetal1 and 16 mA per um of TopMetal2, so each strap carries the
24 mA that the macro draws at ff_cold many times over. Every block's supply
rail reaches the strap of its side through a via stack of 20 cuts a level
or more where the rail is 3 um wide.

The pins are given in the following table, in um from the macro's lower
left corner (the LEF's origin). Every pin is a label on metal at its edge.

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 10

   * - Pin
     - Layer
     - x
     - y
     - Edge
   * - INP
     - Metal4
     - 344.1
     - 0.5
     - south
   * - INN
     - Metal4
     - 302.1
     - 0.5
     - south
   * - OUTP
     - Metal3
     - 293.9
     - 295.8
     - north
   * - OUTN
     - Metal3
     - 352.3
     - 295.8
     - north
   * - CLKP
     - Metal3
     - 561.6
     - 120.5
     - east
   * - CLKN
     - Metal3
     - 561.6
     - 119.0
     - east
   * - TM
     - Metal3
     - 561.6
     - 189.8
     - east
   * - VCC
     - TopMetal2
     - 0 to 4 and 558.1 to 562.1
     - 0 to 296.3
     - west, east
   * - VSS
     - TopMetal1
     - 7 to 11 and 551.1 to 555.1
     - 0 to 296.3
     - west, east

Every block passes DRC, LVS and extraction in its own sign-off
configuration, and the top cell passes DRC, LVS, extraction and the LEF
check in its own (``signoff/track_hold_layout.toml``). No part of the N+
diffusion outside NWell in any block or the top cell lies more than 20 um
from a substrate tie (latch-up rule LU.b, each part measured by
``scripts/latchup.py`` in the pytest run of the CI run of commit
a512b07). The whole-macro benches
simulate the flat extraction of the top cell.

.. image:: track_hold.png
   :alt: Macro layout

.. image:: input_buffer.png
   :alt: Input buffer layout

.. image:: sample_switch.png
   :alt: Sample switch layout

.. image:: output_buffer.png
   :alt: Output buffer layout

.. image:: clock_buffer.png
   :alt: Clock buffer layout

.. image:: clock_input.png
   :alt: Clock input layout

.. image:: bias_cell.png
   :alt: Bias cell layout

10 Not met or not built
=======================

Every binding row of the specification is met in the CI run of commit
a512b07. What is still open
is the following.

- A DC-coupled clock more than 0.76 V below VCC overstresses the clock
  input pair. The pin table forbids it.
- The whole CI run of commit a512b07 took 22.5 minutes on two cores of its
  machine (43 CPU minutes), within the 30 that the specification aims at,
  but the machine of the CI run of commit 03147b4, which lacks only the
  clock buffer's substrate ties, took 90 CPU minutes, so two cores of that
  speed need at least 45 (design notes, sections 5.18 and 5.19).
- The supply rails inside the input buffer, the switch and the clock buffer
  carry more than the kit's 1 mA per um of Metal1 (design notes, section
  5.17). The top cell's straps are sized for the macro's current.
