============
Design notes
============

Each entry gives a failure met while the first cut was designed, its cause
and its fix. Figures are from ngspice 45 on the schematic with the kit's
models, at the corner named.

1 Signal path
=============

1.1 SEF over 1.5 V at the hold-to-track edge
--------------------------------------------

The function bench at tt showed 1.65 V across the SEF about 30 ps after each
hold-to-track edge. The steering current pulls the SEF emitter down as soon
as the track device turns on, while L is still rising out of its clamp near
VCC - 0.9 V, so the SEF conducts with its base low and its collector at VCC.
A 600 fF capacitor on the SEF emitter slowed the fall and brought the peak
to 1.54 V. A 78 ohm collector resistor, which drops 0.25 V while the SEF
conducts, brought it to 1.50 V at ss_cold. The clamp's collector was then
moved to the same node, so the clamp current holds that node down through
hold, and a 1 pF capacitor keeps it down through the edge. The peak is now
1.48 V at ss_cold.

1.2 SEF over 1.5 V after a long hold
------------------------------------

When the clock rests in hold, the output buffer's base current (about 4 uA)
discharges the hold node until the SEF conducts it again. The SEF then sits
at a few microamperes with its emitter near L - 0.67 V and its collector at
VCC, 1.63 V at ss_cold. Every clocked bench starts from such a state, because
its operating point is solved with the clock in hold. A follower with its
base at VCC - 0.70 V now catches the SEF emitter near VCC - 1.45 V, below the
lowest held value, and by hand calculation carries under 1 uA in normal
hold. Its first level
was taken from vcasc_hold through a 2 kohm resistor, which loaded the bias
cell's string by 50 uA and moved vcasc_hold by 60 mV. The level now has its
own resistor from VCC.

1.3 Sampled gain 1.7 % below the test-mode gain
-----------------------------------------------

With C_ff made of dummy junctions of Nx 4 against the SEF's Nx 8, the pedestal
was under-cancelled and the sampled gain was 1.7 % below the test-mode gain at
tt. The dummies were raised to Nx 8 (four unit instances each side), which
gave 0.03 %. The 600 fF on the SEF emitter also shares the pedestal charge.

1.4 Doublet degeneration and headroom
-------------------------------------

Degeneration in series with each emitter would need about 0.9 V of standing
drop for a gain of 0.6, which collapses the tail sinks at 3.135 V and -20 C.
Each pair instead has two half-tail sinks with its degeneration resistor
between the emitter nodes, so the resistor carries only signal current. The
resistor was first 1.55 kohm with 200 ohm unit ballasts, which gave a gain
of 0.557. With 100 ohm ballasts and 1.55 kohm the gain is 0.606 at tt.

1.5 Bleeds are resistors
------------------------

A degenerated hv PMOS bleed cannot reach the noise of a 1 kohm resistor in
the 1.15 V left above the cascode emitter node, because the PMOS needs about
0.9 V of source-gate voltage. The bleeds are rppd resistors to VCC, quieter
than 1 kohm, and their current moves about 7 % over temperature with the
cascode's Vbe.

1.6 SFDR lost to the input cascode near saturation
--------------------------------------------------

When the half-tail sinks were redrawn with 2 um fingers, they carried their
full 1.1 mA, and the bleeds were raised to 1.6 kohm for more cascode current
at ff_cold. L then sat 45 mV lower, and SFDR at tt fell from 71 to 60 dB with
the third harmonic at -60 dBc, while the doublet's static HD3 improved. At
the trough of L the input cascode's base-collector junction was about 0.3 V
forward, and its nonlinear charge at 484 MHz set the third harmonic. The
bleeds are now 1.3 kohm, which puts L near VCC - 0.36 V and gives 71.5 dB at
tt.

1.7 Doublet sinks near their knee at 3.135 V
--------------------------------------------

At ss_cold the doublet's static HD3 was -61.7 dBc, against -75 dBc at tt.
Raising the input CM by 0.1 V in the block bench gave -73 dBc, so the half-
tail sinks, whose drains fall to about 0.7 V at the lowest input, were the
cause. The unit ballasts were cut from 200 to 100 ohm, which raises those
drains by up to 0.11 V, and HD3 at ss_cold is now -63.8 dBc at -20 C. A unit
sink needs about 0.8 V at its drain, because the unit device (w=2u, l=1u at
50 uA) has about 0.55 V of overdrive above its 0.2 V source resistor.

2 Bias cell
===========

2.1 Junction areas in the wrong unit
------------------------------------

Junction areas written as as=4u (square metres) made every junction 4 mm2.
The core crawled for 20 us and settled at three times its current. The areas
are now given in p (w times 0.5 um).

2.2 Unit sink 2 % low
---------------------

With the reference diode at exactly 50 uA, a unit sink with its drain at
1.0 V carried 49.1 uA because of channel-length modulation (1.54 V on the
diode). The PTAT and Vbe resistors were shortened by 2 %.

2.3 Single-finger sinks low
---------------------------

A k-unit sink drawn as one wide finger carried 3 to 8 % less than k units,
from the hv NMOS narrow-width effect. The level sink was redrawn with eight
fingers of 2 um. The signal-path sinks still use fingers wider than 2 um and
carry a few percent less than their nominal current.

2.4 Self-biased core left the operating point unsolved
------------------------------------------------------

The first cut fed the Delta-Vbe core from its own PMOS mirror and started it
with an injector. Once the thermal nodes were held (see 4.3), the switch
variant deck with that cell still found no operating point at ff_hot, nominal
and with seeds 1 and 2, while the same deck with the present cell solved
every point. The core's mirror now takes its current from the diode XMPR and
a 122 kohm rhigh resistor (XRIN, 17 uA), and the collector current of XQ2
has a mirror of its own (gate pptat) that feeds the outputs and the Vbe/R
branch. The cell has one DC state, so the injector and its
pull-up were removed.

The PTAT current now follows the reference as Vt ln(8 I_ref / I), a third of
its relative change. The output current moves by 0.9 % for a 5 % supply
change at tt, against 0.07 % before, and the overshoot after a 5 % supply
step rose from 0.25 % to 2.7 %. The output current spans 45.2 to 58.4 uA over
the corners, against 46.6 to 56.7 uA before.

2.5 Core collector without a DC path during power-up
----------------------------------------------------

With the new core, the bias_cell bench stopped at tt 0.66 us into its 1 us
supply ramp with a time step too small on XQ1. At that point vcc is 2.16 V,
XMN4 is nearly off and the collector of XQ4 is held by XQ4 alone. The run
went past that point with XQ4's self-heating switched off as a trial, and
with 0.1 ns steps. A 1 Mohm rhigh resistor now ties each core collector to
its base (XRC2, XRC4), which gives the collector a DC path while its cascode
is off, and the bench runs at every corner. In normal operation the two ends
are 1 to 3 mV apart, so each resistor carries a few nanoamperes.

2.6 Fast supply ramp
--------------------

The startup bench also ramps a second cell in 100 ns. Its currents settle
within 1 % 0.31 us (ff_hot) to 0.55 us (ss_cold) after the end of the ramp,
and the final current equals that after the 10 us ramp. The first-cut cell
with its injector also started on this ramp, in 0.26 to 0.48 us, so the fast
ramp found no failure in either cell.

3 Clock buffer
==============

3.1 Test-mode switching of sinks
--------------------------------

With a series switch in the stage-2 tail and a second switched sink on the
ck_hold side, each idle sink's drain fell to 0 V. When its switch closed, the
charge kicked the pair and put 1.63 V on an output follower. Test mode now
steers one stage-1 sink between the pair and the load.

3.2 Both steering switches on TM
--------------------------------

With one switch on TM and the other on inverted TM, both were off for a
moment at TM release. The sink drain collapsed to 0.2 V and the recovering
tail pulled a follower to 1.59 V. The pair-side switch now sits on a fixed
VCC - 0.8 V reference.

3.3 Follower and stage-2 Vce
----------------------------

A follower in its low state sat at Vbe + 0.4 V plus 70 mV of undershoot,
close to 1.5 V. A 100 ohm collector resistor per follower brought it to
1.25 V at tt and 1.34 V at ss_cold. The conducting stage-2 device fell to
0.34 V at ss_hot, so a shared 167 ohm resistor lowers the stage-2 bases by
0.1 V and the stage-1 swing was cut to 0.33 V (0.44 V at ss_hot).

3.4 Clock ripple on vbn
-----------------------

The clock buffer's tail currents put about 20 mV of clock-rate ripple on vbn.
A local 16 kohm, 0.6 pF filter inside the block brings it under 0.3 mV.

4 Simulation
============

4.1 Operating point unsolved
----------------------------

About one mismatch sample in five, and some corners of the clock buffer
alone, left the operating point unsolved. Gmin and source stepping failed,
the fallback transient stopped with a time step too small, and ngspice
reported a NaN from the self-heating of the bias core's unit HBT. Partial
nodesets and rshunt did not cure it. Nodesets on every node, generated by
scripts/nodesets.py from a tt solve, together with gmin = 1e-15 solved all
ten trial points (five samples, TM high and low), but a later sign-off run
still failed at one sample and one corner. Both solved once the guesses on
the nodes inside the kit's device subcircuits (thermal and contact nodes)
were dropped, so the generator now leaves those nodes free. The next CI
run still lost one operating point, at tt. The first NaN appears in the
direct Newton iteration and then spoils every later method, so the direct
iteration is now skipped (noopiter) and the solve starts with gmin stepping.
That solved the operating points of all 35 bench runs of that CI run, where
the previous options had failed one.

4.2 Noise contributions
-----------------------

ngspice writes each device's part of .noise only when the analysis is given
a points-per-summary argument, and a .save line in the deck removes those
vectors. The noise bench therefore saves nothing before .noise, and the
frequency grid runs past 50 GHz so that the integral can stop there.

4.3 Operating point at 27 C and above
-------------------------------------

The nodesets and noopiter of 4.1 did not remove the cause, and the sfdr deck
still found no operating point at ff_hot for mismatch samples 2 and 4. ngspice
starts every HBT with its junctions at the critical voltage, which it takes
from the saturation current at the nominal temperature. That start carries
about 18 mA at 27 C and roughly a thousand times more at 85 C, at a Vce of
twice the critical voltage, so the thermal node of a small HBT (11 K/mW at
Nx 1) is linearised beyond thermal runaway and driven towards 0 K in the next
iterations. ngspice replaces the first NaN of a process by zero and reports
it once, and any later one spreads through the solution. Dynamic gmin
stepping restarts from zero node voltages after a failed step, source
stepping starts again from the junction guess and the transient fallback from
zero with the supplies on, so a NaN in the first step usually ended every
later method as well. Whether a run met a second NaN depended on the seed and
on blocks that take no part in the failing node. The bias cell and the clock
buffer placed in one deck without any connection failed 13 of 30 corner and
seed points, while each alone solved all 30, and the clock buffer with the
input or the output buffer solved 30 of 30.

scripts/nodesets.py now writes one guess per HBT thermal node, at no rise,
from the netlists, and no guess on electrical nodes. ngspice holds the
guesses through the first iterations and then releases them, so the junction
start can no longer run a temperature away. The tt voltages of 4.1 were
dropped because they kept the sfdr deck at ff_hot sample 2 from converging,
while the thermal guesses alone solved it. noopiter was dropped from the
spice options, since the direct iteration from the held thermal nodes no
longer meets a NaN. The table below gives the points that solved, from
operating-point decks with the bench's sources and the header that signoff
writes. Each deck ran at the five corners, nominal and with seeds.

.. list-table::
   :header-rows: 1

   * - Deck
     - Points
     - First cut with the options and guesses of 4.1
     - Present cell and settings
   * - sfdr, clock resting in hold
     - nominal and seeds 1 to 9
     - 45 of 50
     - 50 of 50
   * - test mode, TM high
     - nominal and seeds 1 to 5
     - 27 of 30
     - 30 of 30
   * - switch variant with ideal clamp and stop levels
     - nominal and seeds 1 to 4
     - 10 of 25
     - 25 of 25

The switch variant deck has no guesses of its own, and the thermal guesses
were added to it for the last column. Without them it solved 19 of 25 points
with the present cell and options, and failed at nominal tt, so a deck must
include benches/nodesets.inc as every bench does.
With the first-cut cell and the present settings, the sfdr and test-mode
decks solved 60 of 60 points and the switch variant 12 of 15, which is why
the cell was changed as well (see 2.4). Note that a guess on a node that no
longer exists stops ngspice with a syntax error when its value is an
expression, so the guesses are written as plain numbers and a test fails when
the file is stale.

4.4 Untrimmed offset
--------------------

The offset bench sweeps the input over +-0.5 V differential with TM high and
the clock resting in hold. The limit of the offset row is three times a hand
estimate of the input-referred offset. Each source is taken from the kit's
mismatch parameters: an area spread of 10 % for every npn13G2, whatever its
Nx, so 2.6 mV of Vbe per device, 7 mV um of threshold and 0.5 % um of gain
factor for the hv NMOS, and 1.5 % um of sheet resistance for rppd, the last
three divided by the square root of the device area. A run of 40 seeded resistor pairs gave 0.41 %,
0.88 %, 0.64 % and 0.40 % for the load, bleed, ballast and sink resistors,
against 0.38 %, 0.69 %, 0.66 % and 0.47 % from this rule. Stages after the
doublet are divided by its gain of 0.6. The half-tail sink difference flows
through half the degeneration resistor, because the output is balanced only
when the resistor carries half of it. The estimate is given in the following
table.

.. list-table::
   :header-rows: 1

   * - Source
     - Mismatch of one part
     - Input-referred sigma (mV)
   * - Doublet units, two pairs
     - 2.6 mV of Vbe
     - 2.2
   * - Unit ballasts, 100 ohm at 0.55 and 1.1 mA
     - 0.66 %
     - 0.6
   * - Half-tail sinks, 1.1 mA into 1.55 kohm
     - 3.3 uA
     - 2.6
   * - Loads, 270 ohm at 1.4 mA
     - 0.38 %
     - 3.4
   * - Bleeds, 1.3 kohm at 0.88 mA
     - 0.69 %
     - 3.9
   * - SEF halves, four Nx 2 units
     - 1.3 mV of Vbe
     - 3.0
   * - Output followers, four Nx 2 units
     - 1.3 mV of Vbe
     - 3.0
   * - Root sum of squares
     -
     - 7.6

Three sigma is 22.7 mV, so the row allows +-23 mV. The five samples at tt
gave 0.85, -6.44, 4.37, 14.16 and 5.13 mV (seeds 1 to 5), an rms of 7.6 mV,
and the same seeds at ff_hot gave 1.00, -6.61, 4.60, 15.62 and 6.49 mV. With
the measured bleed mismatch the estimate would be 8.2 mV, so the row has
little margin for a sample near three sigma.
