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

1.8 Hold node leaking at the hot corners
---------------------------------------

SFDR at ff_hot was 57.2 dB, with HD3 of the held value growing from
-70.6 dBc 50 ps after the track-to-hold edge to -57.1 dBc at 375 ps. A
short clocked run with a full-scale DC input printed each junction's
current on the hold node at 375 ps. On the low side the stop carried
3.0 uA and the SEF 0.77 uA (0.61 V and 0.50 V forward), against the output
follower's base current of 2.2 uA, which is the same for every held
value. Both leaks are exponential in the held value.

A level that keeps the leak under 0.1 uA at 85 C is 0.15 to 0.2 V deeper
than the old one, and the same depth when cold put the SEF at 1.49 V at
the hold-to-track edge at ss_cold (1.53 V at 1.5 times full scale). The
clamp and stop levels are therefore made in the switch and move with
temperature: the clamp from VCC - 0.06 V at -20 C to VCC - 0.20 V at
85 C, the stop from VCC - 0.75 V to VCC - 0.95 V. The sfdr bench now
reads 74.2 dB at ff_hot, and the SFDR read at 200 and 450 ps differs by
1.0 dB there.

The design aim for the re-split switch was 60 dB of SFDR or more at every
corner on the schematic. At commit 051fcbc the sfdr bench on the schematic
(`signoff sim signoff/track_hold.toml sfdr --corner C --schematic`, run
outside CI) read 76.9, 65.3, 67.2, 76.4 and 76.2 dB at tt, ss_cold, ss_hot,
ff_cold and ff_hot, so the least margin is 5.3 dB, at ss_cold. The CI run of
the same commit, with the input buffer and the switch extracted, read
67.3 dB at ss_cold, 7.3 dB over the aim. Why the extracted core reads 2 to
4 dB higher than the schematic was not looked into.

1.9 SEF over 1.5 V after a long hold, on the high side
------------------------------------------------------

With the deeper stop, the overdrive bench put 1.485 V on the SEF at tt at
the first hold-to-track edge, which follows the operating point solved
in hold. On the side with the highest input the clamp carried almost no
hold current, so that SEF's collector sat near VCC while the stop held
its emitter 0.1 V below the lowest held value. A 120 ohm collector
resistor per side lowered the other side's edge peak but not this one.
Both sides now share one 80 ohm collector resistor with 2 pF, which
carries both clamp currents in hold. The overdrive bench reads 1.445 V
at ss_cold and 1.394 V at tt.

1.10 Larger emitter capacitor
-----------------------------

A 1 pF emitter capacitor in place of 600 fF lowered the SEF's edge peak
by 20 mV, but SFDR at tt fell from 82 to 75 dB in an experiment with the
bias levels from ideal sources. The capacitor's current, C dV/dt, moves
the SEF's current and so its Vbe with the signal. It stays at 600 fF.

1.11 SFDR lost at the lower edge of the input window
---------------------------------------------------

At ss_cold the extracted core read 67.3 dB of SFDR with the input common
mode at VCC - 1.10 V and 63.8 dB at VCC - 1.15 V, the lower edge of the pin
table's window. The doublet's half-tail sinks were 22 fingers of 2 um with
0.2 V on their source resistors, and their drains fell to 0.67 V at the
lower edge, about 0.13 V below their knee. With the sinks redrawn as
three 40 um fingers each (2.7), the static HD3 of the input buffer bench at
the lower edge improved from -64 to -87 dBc, but the sfdr bench on the
schematic still lost 4.3 dB there (73.1 dB at the centre, 68.8 dB at the
edge). Fingers of 20 and 30 um lost 3.5 and 3.7 dB.

The figures of the following paragraphs are from one-off runs outside CI,
on copies of the circuit of commit a626c61 with the sinks changed as
stated, on the schematic. A track-mode run (TM high, full-scale
484.375 MHz, ss_cold) printed the third harmonic at each stage. With ideal current sources in place of the
four sinks, L read -67.5 dBc at both common modes: the doublet's collector
currents carry -76.7 dBc and the input cascode stage adds the rest, of
which ideal bleeds remove about 4.5 dB (the bleed current follows the
cascode's Vbe). The real sinks add a term of their own at the doublet's
collectors, -69 dBc at the centre and -64.6 dBc at the edge. At the centre
it cancels most of the cascode term (L at -87.6 dBc), and at the edge
much less (-73.2 dBc), so the centre figure rested on a cancellation. The
term stayed when the sinks' drain junctions were removed, and when vbn was
held by 100 pF, so it is the channel's own response near the knee and not
the junction or the shared gate line.

The unit source resistor was then cut from 0.2 V (545 ohm) to 0.1 V
(272 ohm), which moves the knee 0.1 V down. The sink term fell to -80 and
-74.5 dBc, L read -71.1 and -74.6 dBc, and the sfdr bench on the schematic
read 75.9 dB at the centre and 76.8 dB at the lower edge at ss_cold, while
tt fell from 74.1 to 71.5 dB. The cascode term is now the largest at L. The
sinks' noise rose with the smaller resistors: the noise bench on the
schematic at tt and 85 C read 331 uV at 0.2 V and 340.6 uV at 0.1 V.

1.12 SEF on again in a resting hold at 85 C
-------------------------------------------

With the clock resting in hold, the output buffer's base current discharges
the hold nodes until the stop catches the SEF emitter. The hold bench read
feedthrough from 2 to 10 ns after the clock stopped, before that, and gave
-60.5 dB at ss_hot. Read at rest, it gave -47.2 dB at ss, 3.465 V and 85 C.
An operating point there printed the SEF (Nx 8) at 0.562 V and 3.2 uA and
the stop (Nx 1) at 0.616 V and 2.2 uA. With L clamped, the SEF takes
8 exp((L - vstop)/V_T) times the stop's current, and the stop sat only
54 mV above L, so the conducting SEF coupled L's residual signal into the
hold node. The stop is held off in a clocked hold by sitting below the
lowest held value, which is 0.35 to 0.37 V below L at 85 C: the two needs leave a
narrow range, and at 85 C the stop level lay at the bottom of it.

The figures of the following paragraph are from one-off runs outside CI,
on copies of the flat extraction of commit 4cf1351 with one resistor's
length or one sink's gate changed as stated: resting operating points and
AC at ss, tt and ff with 3.465 V and at ss with 3.135 V, all at 85 C, and
the sfdr bench at ss_hot and ff_hot.

- A larger stop, Nx 8 with its level V_T ln 8 deeper so that its leak in
  a clocked hold stays the same: -48.3 dB, because the SEF's share depends
  only on L - vstop and the deeper level moves it the wrong way.
- A clamp level 0.09 V deeper at 85 C: -54.6 dB, but the SFDR read 200 and
  450 ps after the edge drew 3.7 dB apart at ss_hot (the project's limit is
  3 dB), and at rest the SEF rose to 1.43 V, because a lower L leaves the
  clamp less current and the shared collector rises.
- The stop level nearer VCC by the same factor at every temperature,
  0.09 and 0.11 V at ss_hot: -56.9 to -58.4 dB and -59.4 to -59.9 dB,
  with the two reads 2.8 and 3.2 dB apart at ss_hot. The stop's leak at
  the lowest held value, from its exponential law at the emitter level of
  a full-scale DC input in track, rose from 5 to 86 and 184 nA at ss_hot.

The stop level now takes one PTAT eighth and two constant eighths (it was
two and one) over 5.5 kohm (5.8 kohm). At 85 C it sits 72 to 108 mV nearer
VCC, at 27 C and tt 40 mV, and at -20 C within 16 mV of the old level, so
the cold Vce figures stay where they were set.

In the CI run of commit 03147b4 the resting feedthrough reads -56.7 dB at
ss_hot and -56.5 dB at ss, 3.465 V and 85 C, and twelve mismatch samples
there read -57.6 to -54.8 dB (``signoff sim --samples 12``, outside CI).
Operating points outside CI give the SEF's part of the base current at rest
at 85 C: 8 % at ss_hot, 21 % at tt and 37 % at ff, both at 3.465 V, because
the stop level sits 52 mV deeper at ff than at ss while the clamp level
does not move. The SFDR read 200 and 450 ps after the edge lies 2.59 dB
apart at ss_hot (2.38 dB in a rerun of the old circuit outside CI) and
1.81 dB at ss_cold (2.40 dB in the CI run of 96b3b8c), SFDR
fell from 70.26 to 69.97 dB at tt and from 68.71 to 68.58 dB at ff_hot,
and the largest Vce (clock pins open, ss_cold) is 1.457 V.

The model bench's hold deck started from the operating point with the
clock resting in hold and a full-scale DC input, which was no longer found
at tt with the new level; it now starts in test mode, as the sfdr bench
does (4.9). The hold bench keeps the overdrive bench's gmin of 100 fA per
volt, because at the default one of the twelve mismatch samples lost the
operating point with the clock pins open.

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
fingers of 2 um. Since 2.7 every sink and both references are built from
one wide unit finger, so no ratio depends on the width any more.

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

2.7 Wide unit sink
------------------

Magic extracts every MOS finger as a device, and each costs about 1 s of
CPU in every 80 ns run of the whole macro, so the drawn core's 225 fingers
of 2 um made the extracted sfdr run 3.4 times slower than the schematic's.
The unit sink is now one finger of 40 um at 367 uA (1.1 mA / 3), l = 1 um,
over a unit source resistor of 272 ohm (rppd w=2u l=1.83u, 0.1 V). A k-unit
sink is k such fingers over one resistor k times as wide, and the bias
cell's two references (vbn and vbn_ptat) are one unit each, so every ratio
is a count of identical fingers and the narrow-width loss of 2.3 does not
arise. The sinks are given in the following table.

.. list-table::
   :header-rows: 1

   * - Sink
     - Units
     - Current at tt (mA)
   * - Doublet half-tail, four
     - 3
     - 1.10
   * - Switch tail, two
     - 9
     - 3.30
   * - Output follower, two
     - 5
     - 1.83
   * - Clock stages 1 and 2
     - 2 each
     - 0.73
   * - Clock followers, two
     - 4
     - 1.47
   * - Level string of the bias cell
     - 1
     - 0.37

The sinks below one unit (keep-alives, stop level, clock centre tap and
steering reference at 46 uA, clamp level at 183 uA) are an eighth or a half
of a unit: one finger of 5 or 20 um over eight or two unit resistors, at
the unit's current density. The drawn core holds 36 hv NMOS devices in
place of 225. The switch tail carries 3.3 mA in place of 3.2 mA, and the
output followers 1.83 mA in place of 2.0 mA. The level string's resistors
were shortened for its 367 uA. The PMOS mirrors that feed each reference
are 22/3 times the core's own unit, given as eight fingers of 7.3 um.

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

3.5 Balanced or open clock leaves the switch half on
----------------------------------------------------

The clock_dc bench at ss_cold, with a full-scale DC input, showed the clock
lines 20 uV apart when CLKP equalled CLKN. The steering pair then sat half on
and put 1.547 V across the SEF. With the clock pins open the bare bases of
stage 1 floated down, and 1.83 V stood across a stage 1 device. The pins are
now terminated on die with 50 ohm each to a decoupled centre tap held at
VCC - 0.3 V, and the CLKN side of stage 1 has three unit devices against one
on the CLKP side. A balanced or open clock then gives hold, with the lines
0.33 V apart at every corner.

3.6 Hysteresis too weak to reach full swing
-------------------------------------------

A first latch of two hv NMOS on the stage 1 nodes, driven from the output
followers, gave 1 mV of hysteresis at ss_cold in the clock_dc sweep, and none
at ff_hot in a DC sweep of the clock buffer alone, where the lines passed
continuously through zero. A second latch of two HBTs driven from stage 2,
with a 0.1 mA tail, snapped with the lines only 0.08 V apart, because its own
pair saturates within a few V_T. By hand estimate the steering pair still
carried 2.5 % of its current there, and in the clock_dc sweep at ss_cold the
SEF reached 1.539 V. Resistors of 800 ohm from each stage 2 output back to the
stage 1 node of the same phase stay linear over the whole swing. In the
clock_dc sweep the lines are now at least 0.19 V apart at every corner before
they snap, and the SEF stays at 1.436 V through the sweep at ss_cold. At
650 ohm the rising threshold moved beyond 0.1 V differential at the pins,
half the smallest clock amplitude. The feedback damps the overshoot of
stage 2, so the rise of ck_track at tt is 14.7 ps against 11.0 ps before, and
the delay is 1.7 ps longer.

3.7 Operating point lost in the TM sweep
----------------------------------------

Separate DC sweeps lost their starting operating point at a balanced clock
or with TM high at some corners, and a DC sweep of TM downward lost the
solution where TM releases at ff_hot, with a NaN in the self-heating of a bias
cell HBT. The clock_dc bench therefore makes one DC sweep that starts in
hold, and brings TM down in a 10 ns transient ramp.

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
and the same seeds at ff_hot gave 1.00, -6.61, 4.60, 15.62 and 6.49 mV.
Since the switch was re-split (1.8), the same seeds give 4.29, 2.27,
-13.77, -2.24 and 1.59 mV at tt (CI runs of commits 051fcbc to a626c61; see 4.10 for the wide-unit circuit). With
the measured bleed mismatch the estimate would be 8.2 mV, so the row has
little margin for a sample near three sigma.

4.5 Offset wider than the estimate
----------------------------------

Thirty seeded samples at tt (make mismatch30, extracted core) gave an
untrimmed offset of -14.07 to 18.52 mV with a sigma of 9.09 mV, against the
7.6 mV of the hand estimate in 4.4, or 8.2 mV with the measured bleed
mismatch. The +-23 mV of the offset row is then about 2.5 sigma, and the
five samples of the row are all within it. The source of the extra spread
was not looked into, and it stays on the pending list.

4.6 Short bench for the gain faults
-----------------------------------

The two planted faults that change the pedestal (C_ff on its own side, and
the other side's L under C_E) were caught by the function bench, an 80 ns
run at every corner for each fault. The hold_gain bench instead holds two
DC levels 0.8 V apart for a few clocked holds each (10.5 ns) and compares
the held step with the same step in test mode at DC. Its first form solved
the operating point with the clock resting in hold, so the SEF started
cold. The SEF units' thermal time constant is about 5 ns (Nx 2: 6.1 K/mW,
0.83 pJ/K), so the reads at 3 to 10 ns caught the SEF still heating, and
the clean circuit of commit a626c61 read 0.27 to 0.73 % (extracted core).
The run now starts in test mode, with TM falling at 0.3 ns, so the SEF
starts at its test-mode temperature, and the same circuit read 0.12 to
0.55 % at tt, ss_cold, ff_cold and ff_hot. On that circuit the first form
read 2.37 to 2.90 % with C_ff on its own side and 1.60 to 2.42 % with the
layout fault, at tt, ss_cold, ff_cold and ff_hot.

4.7 Largest time step of the transients
---------------------------------------

The whole-macro transients ran at a largest step of 5 ps, the clock window
at 1 ps. At 10 ps the extracted sfdr run at tt took 125 s of ngspice time
in place of 162 s (14175 time points in place of 20377). Each bench was run
at both steps on the same circuit at tt and ss_cold, extracted core, and the
figures are given in the following table. No figure moved by more than
0.44 dB, 0.001 % or 5 mV, so the transients now run at 10 ps and the clock
window at 2 ps.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - tt, 5 ps (1 ps)
     - tt, 10 ps (2 ps)
     - ss_cold, 5 ps (1 ps)
     - ss_cold, 10 ps (2 ps)
   * - sfdr, sfdr_db
     - 71.365
     - 71.657
     - 75.650
     - 75.210
   * - function, gain_error_pct
     - 0.2405
     - 0.2413
     - 0.0488
     - 0.0496
   * - function, sample_error_pct
     - 0.02131
     - 0.02105
     - 0.01785
     - 0.01785
   * - hold_gain, gain_error_pct
     - 0.3674
     - 0.3681
     - 0.1553
     - 0.1557
   * - overdrive, vce_max_v
     - 1.4069
     - 1.4068
     - 1.4108
     - 1.4112
   * - clock_window, vce_max_v
     - 1.3531
     - 1.3483
     - 1.4044
     - 1.4013
   * - clock_window, swing_min_v
     - 0.3521
     - 0.3522
     - 0.3777
     - 0.3778

4.8 CPU of the benches
----------------------

The CPU time of one run of each bench at tt, with the core extracted, was
measured with /usr/bin/time around `signoff sim ... --corner tt --samples 0`,
four benches running at once on an otherwise idle machine of eight cores,
at commit a626c61 (2 um sinks, 5 ps steps) and again on the wide-unit
circuit with the steps of 4.7. The following table gives each figure and the
number of runs that the CI makes of that bench, faults and mismatch samples
included.

.. list-table::
   :header-rows: 1

   * - Bench
     - Before (s)
     - Runs before
     - After (s)
     - Runs after
   * - sfdr
     - 357
     - 15
     - 110
     - 15
   * - function
     - 366
     - 15
     - 116
     - 5
   * - model
     - 620
     - 2
     - 252
     - 2
   * - overdrive
     - 116
     - 5
     - 40
     - 5
   * - hold
     - 119
     - 5
     - 48
     - 5
   * - clock_dc
     - 86
     - 5
     - 54
     - 5
   * - clock_window
     - 70
     - 5
     - 96
     - 5
   * - noise
     - 59
     - 5
     - 26
     - 5
   * - track
     - 35
     - 5
     - 18
     - 5
   * - clock_buffer
     - 22
     - 5
     - 23
     - 5
   * - offset, one sample
     - 16
     - 5
     - 15
     - 5
   * - input_buffer
     - 11
     - 5
     - 9
     - 15
   * - startup
     - 7
     - 5
     - 7
     - 5
   * - bias_cell
     - 3
     - 5
     - 3
     - 5
   * - hold_gain
     - not built
     - 0
     - 20
     - 15

Summed over the CI's runs these give 247 CPU minutes before and 80 after,
without the layout, extraction, DRC, LVS and pytest. The whole-macro
transients run three times faster, because the extracted core holds 36 hv
NMOS in place of 225 and because of the 10 ps step. The clock window bench
is slower, because its operating point now needs true gmin stepping after
dynamic gmin stepping fails (about 75 s of the 96 s), and no guess of the
node voltages, taken from the solved point itself, let the direct iteration
converge. Note that a run's CPU time grows when more runs share the
machine, so the CI, which keeps all eight cores busy, reads more than the
sum above.

4.9 Operating point lost after the sinks were widened
-----------------------------------------------------

The first CI run of the wide-unit circuit (commit 8e5c978) found no
operating point for the sfdr, function, hold, overdrive and clock_dc benches
at ff_hot, nor for the sfdr bench at tt with mismatch samples 1 and 5. Each
failed the same way: a NaN in an HBT's temperature limiting function in the
first iterations, then dynamic and true gmin stepping, source stepping and
the transient fallback. The same decks solved in about 330 iterations with
the bias cell of commit a626c61, and with either the new references or the
new 22/3 PMOS outputs alone, but not with both. None of these solved every
failing deck: noopiter, gmin of 1e-14 or 1e-13, more gmin and source steps,
guesses on the bias lines and the PMOS gates, and thermal guesses for the
19 extracted HBTs that lose their names (parallel units). The operating
point with TM high, in track, solved every one of them in 340 to 900
iterations.

The sfdr, function and hold benches therefore start their transient in
test mode, and TM falls at 0.3 ns, before the first clock edge at 0.485 ns.
The overdrive bench keeps its start from the clock resting in hold, which
stands for a long hold and gives the first track edge its largest Vce, and
solves it with a gmin of 1e-14 of its own. The clock_dc bench's DC sweep
stopped where the clock buffer's hysteresis snaps (0.092 V of generator at
ff_hot), so the clock and TM are now ramped in a transient, 10 ns a
segment. Its thresholds then include the buffer's lag on the ramp: at tt
the clock crossed at 48 mV on the rising ramp (39 mV in the DC sweep) and
TM at 1.70 V (1.29 V at DC). The hold and track margins that the rows read
moved by 10 mV or less, and the largest Vce rose by up to 25 mV, to 1.460 V
at ff_cold.

4.10 Offset of the wide-unit circuit
-----------------------------------

The CI run of commit a1c6779 read 12.85, 25.37, -4.54, -2.31 and -4.32 mV
of untrimmed offset at the five seeded samples at tt, so the offset row
(+-23 mV) is missed at sample 2. Thirty samples (make mismatch30 at commit
05982eb) gave a sigma of 10.14 mV against 9.09 mV before the sinks were
widened, and sample 24 found no operating point. At sample 2 the zero-input
operating point in test mode put -8.3 mV between the two L nodes and
-14.2 mV between the hold nodes, so the SEF halves alone add 5.8 mV of Vbe
difference, about three sigma of their four Nx 2 units a side; the doublet's
sinks of pair A differ by 0.77 % of current. A trim, or more SEF and output
follower instances a side, would close the row; neither was tried then.
Section 4.11 finds the terms and closes the row.

4.11 Offset by device group
---------------------------

``make offset_groups`` (scripts/offset_groups.py) reruns the offset bench's
DC sweep with the mismatch of one group of devices on and that of every
other device off (the kit's instance parameter mm_ok), for 30 seeds a group,
and with every device's mismatch on for 100 seeds. A device whose mismatch is
off draws no random number, so a group's runs are samples of their own, and
the groups' spreads add as squares, not their values seed by seed. Each run
is read as the offset bench reads it. The following table gives the rms of
the input offset, extracted core, at tt: before the change below (the
script of commit dd2cbbd run on the offset deck of make mismatch30 at commit
05982eb) and after it (doc/sweeps/offset_groups.csv, the circuit of commit
dd2cbbd), with the hand estimate of 4.4.

.. list-table::
   :header-rows: 1

   * - Group
     - Before (mV)
     - After (mV)
     - Hand estimate (mV)
   * - Every device, 100 seeds
     - 8.71
     - 7.87
     - 7.6
   * - Root sum of the groups
     - 9.45
     - 7.57
     -
   * - Bleeds
     - 4.77
     - 2.29
     - 3.9
   * - Loads
     - 4.22
     - 2.07
     - 3.4
   * - SEF halves
     - 4.22
     - 4.22
     - 3.0
   * - Output followers
     - 3.54
     - 3.39
     - 3.0
   * - Doublet units
     - 2.92
     - 2.92
     - 2.2
   * - Sink resistors and half-tail sinks
     - 1.87 and 1.73
     - 1.87 and 1.75
     - 2.6
   * - Input cascodes
     - 1.67
     - 1.67
     - not in the estimate
   * - Unit ballasts
     - 0.66
     - 0.66
     - 0.6
   * - Each other group
     - 0.31 or less
     - 0.31 or less
     -

Before the change the loads and bleeds, each one pair of small resistors,
were the largest terms, above their hand estimate, and the input cascodes,
which the estimate left out, added 1.7 mV. The change, which keeps every
resistance and current:

- loads rppd w=8u l=8.02u in place of w=4u l=3.88u (64 against 15.5 um2),
  so their match is twice as good;
- bleeds rppd w=2u l=9.62u in place of w=1u l=4.7u (19 against 4.7 um2);
- output followers as eight Nx 1 instances a side in place of four Nx 2,
  because the kit spreads each instance's area by 10 % whatever its Nx.
  Thirty seeds do not resolve the expected fall of this term by a factor of
  1.4 (3.54 to 3.39 mV; the rms of 30 samples has a sampling error of about
  13 %).

The SEF halves are now the largest term. Eight Nx 1 instances a side, with
matching C_ff dummies, would take it to about 3.0 mV, but change the drawn
switch; it was not done. The largest of the 100 seeds with every device's
mismatch on is 20.59 mV, within the +-23 mV of the offset row, and the
row's five samples read -5.53 to 17.40 mV. The larger loads add
capacitance at L: the track bandwidth at ss_hot went from 1.575 to 1.562 GHz
and the SFDR at tt from 70.99 to 70.80 dB (extracted core; the CI run of
commit f65dbfd before, signoff sim runs of commit dd2cbbd after). Runs with only the clock buffer's mismatch on found
no operating point at 3 (before) and 9 (after) of their 30 seeds; the ones
that solved read 0.000 mV, since the clock buffer does not reach the signal
path in test mode. One seed with every device's mismatch on (before) and
one with only the half-tail sinks' (before) also failed.

The first CI run of the change (commit 6b54f95) lost the overdrive bench's
operating point at ff_hot, which starts with the clock resting in hold and
its own gmin of 1e-14 (4.9). Its deck at the five corners solved with a gmin
of 1e-15, 1e-13 and 1e-12, and with 1e-14 everywhere but ff_hot, so the bench
now takes 1e-13. Its largest Vce reads 1.360 to 1.422 V over the corners
(signoff sim at commit 6b54f95 with the new gmin), against 1.4185 V at most
before.

5 Layout
========

The input buffer and the sample switch are drawn by layout/core.py. Figures
in this section are from the extracted netlist with capacitance only,
simulated with the other blocks as transistors. From 5.6 on, both drawn
blocks are extracted.

5.1 Sink junctions by the single-finger rule
--------------------------------------------

The half-tail sinks (w=44u, ng=22) gave 11 pF of area and 66 um of
perimeter to each of source and drain. The drawn 22 fingers have the sources
on the outer strips and give 8.96 pF and 56.96 um of source and 8.36 pF and
52.36 um of drain, which the extraction of every sink confirms. The
schematic now carries the drawn totals.

5.2 Doublet emitters lost their names
-------------------------------------

The first extraction matched the schematic, but units A1 and A2, and B2 and
B3, are alike in every connection. LVS resolved the symmetry by chance, so
the nets ea1, ea2, eb2 and eb3 came out under generated names that the HBT
probes and the nodesets of every whole-macro bench do not know. The emitter
nets are now labelled in the top cell, and every net and every doublet HBT
keeps its schematic name.

5.3 Load resistor renumbered
----------------------------

With the extracted input buffer, the noise bench at tt failed because the
load resistor xrlp was no longer there: the extraction renumbers every
resistor and MOS. The deck now writes every noise part to a rawfile, and its
post finds the rppd from vcc to outn in the netlist that was simulated.

5.4 Coupling across the degeneration
------------------------------------

With Metal3 buses across the whole block, the degeneration nodes sa1 and
sa2, sb1 and sb2, and sa2 and sb1 each had about 8 fF between them, across
the 1.55 kohm resistors. The buffer's gain at L rose by 3.5 % at 1.6 GHz and
by 18 % at 4 GHz, and the track bandwidth at tt rose from 1.70 to 1.90 GHz.
Without those three capacitors it was 1.68 GHz. Each bus now runs only
between its own taps, which leaves 3.4, 2.4 and 2.0 fF. The track bandwidth
at tt is then 1.71 GHz, against 1.70 GHz on the schematic, from the extracted
netlist with its lines reordered, because the bench itself loses its
operating point at tt (see 5.5).

5.5 Operating point lost
------------------------

The operating point of the whole macro is still found by chance (see 4.1).
With the sinks' drawn junctions on the schematic, the noise bench at ff_cold
and ff_hot lost it. With the extracted input buffer, so did the track bench
at tt and ff_hot. The four extracted runs each solved when the netlist was
changed in ways that leave the circuit as it is: the isolated nets of the
resistor bodies were dropped, and for the track bench at tt the dummy HBTs
were also moved to the end of the subcircuit. No single device is the
cause. With the extracted switch, the track bench at tt solved again, but
the hold bench at tt on the schematic lost its operating point (time step
too small). The cause was found later (4.3), and with the thermal guesses
and the new bias cell every bench of the whole sign-off run solved.

5.6 Notch at the keep-alive resistor
------------------------------------

The first DRC run of the switch found four Metal1 notches (M1.b) where a box
narrower than the keep-alive resistor's bar joined the bar to the vss rail.
The box now has the bar's width.

5.7 L buses side by side
------------------------

Each side's C_ff dummies take the other side's L, so both L buses run over
the whole width of the switch. In the first extraction they were 1.2 um
apart, centre to centre, with 7.6 fF between them. The track bandwidth was
1.552 GHz at tt and 1.275 GHz at ss_hot, against 1.686 and 1.381 GHz on the
schematic. Row 2 and everything below it were moved down by 2 um, which puts
the buses 2.6 um apart with 2.8 fF between them. The bandwidth is now
1.571 GHz at tt and 1.290 GHz at ss_hot. Most of the remaining loss is the
buses' own capacitance, about 14 fF each to vss, which comes on top of the
12 fF that the top level still estimates for the wire between the blocks.

5.8 Dummy wiring adds to C_ff
-----------------------------

A C_ff dummy has its collector and base joined, so its emitter strap sees
the hold node on both bars, while the SEF's strap sees its own L on the base
bar only. The extraction gives 4.0 fF from each hold node to the other
side's L and 1.5 fF from each emitter node to its own L, so the pedestal is
slightly over-cancelled. The gain error at tt is 0.24 % extracted against
0.07 % on the schematic, with the sampled gain above the test-mode gain.

5.9 L coupling barely moves the feedthrough
-------------------------------------------

The layout fault planned for the feedthrough row was an L wire run beside a
hold node. In hold, L sits on its clamp and carries little of the input, so
the held value hardly sees it. The following table gives the runs at tt,
each on a copy of the layout with one wire added.

.. list-table::
   :header-rows: 1

   * - Wire added
     - Coupling a side
     - Feedthrough
     - Gain error
   * - none
     - 0
     - -63.5 dB
     - 0.24 %
   * - own L beside the hold bus, 28 um, P half only
     - 4.6 fF
     - -64.6 dB
     - 0.07 %
   * - other side's L beside the emitter and hold buses, 56 um, both halves
     - 9.4 fF
     - -58.0 dB
     - 0.84 %

By these figures the feedthrough row fails only with about 40 fF a side,
some 240 um of wire beside the hold nodes, more than four times the length
of the emitter and hold buses together. The layout fault aims at the gain
row instead (5.10).

5.10 Planted layout fault
-------------------------

The planted layout slip lays the other side's L as a wide Metal4 strap under
each side's C_E, whose bottom plate is the SEF emitter node. It passed DRC
and LVS on a copy of the layout, and the extraction gave 22.6 fF from each
emitter node to the other side's L. The function bench at tt then read a
gain error of 1.75 %, and the track bench at ss_hot a bandwidth of
1.188 GHz. The fault entry expects the testmode_gain row to fail.

5.11 Circuit fault hidden by the layout
---------------------------------------

The planted circuit fault that wires C_ff to its own side first changed the
schematic alone. Once the switch was drawn, the benches simulated its
extracted netlist, which still had C_ff on the other side, so the sign-off
run found the testmode_gain row met under the fault. The fault now moves the
dummies' emitters to their own side's L in the schematic and in the layout
alike. It passes DRC and LVS on a copy, and the function bench at tt then
reads a gain error of 2.92 %.

5.12 Supply rails read at the wrong height
-----------------------------------------

The first LVS of the whole macro shorted the bias cell's three unit source
resistors to vss and left its PMOS well off vcc. The top-level script took
each supply rail's height from the bounding box of the merged metal under
the rail's label, which also held every shape that touches the rail, so the
extensions to the straps ran through the cell at other heights. A rail is
now read as the run of metal along its label's own height, with its width
taken in a narrow column at the label, and the macro passes LVS.

5.13 Reference sink renumbered in the flat extraction
-----------------------------------------------------

Every whole-macro bench printed the bias current from the reference sink's
drain current by device name, and the bias cell's own benches did the same.
Magic numbers every MOS of an extraction afresh, so the probe failed once the
bias cell was drawn. The whole-macro benches now read the drop across the
reference sink's unit source resistor, a net that the extraction keeps by
name, over the resistor's typical 272 ohm (so the figure carries the
resistor's corner spread). The bias cell's start-up and block benches read
stand-in unit sinks of their own on vbn and vbn_ptat, as the block bench
already did for its current rows.

5.14 Blocks defined twice in the bench netlist
----------------------------------------------

The channel cell is listed by its schematic, so the sign-off's netlist
holds each block's schematic after its extraction. ngspice keeps the first
definition and ignores the others, but the project's netlist reader stopped
on the second one, and every post that lists the HBTs failed. The reader
now keeps the first definition, as ngspice does.

5.15 Reference-resistor fault drawn
-----------------------------------

The planted fault that gives the bias reference a four-unit resistor changed
the schematic alone. Once the bias cell was drawn, that copy would fail LVS
instead of reaching the model. The fault now draws the reference sink's
resistor 3 um wide and 0.55 um long (about 71 ohm against 272 ohm) in the
schematic and in the layout alike, so the resistor fits beside its
neighbours. It passes DRC and LVS on a copy, and the model bench at tt then
gives 57.50 dB against the 60 dB row.

5.16 Operating point of the flat macro
--------------------------------------

The first sign-off runs of the whole drawn macro lost the operating point in
clock_dc at every corner and in some runs of function, hold_gain, noise and
offset, with every node NaN. The benches held each HBT's thermal node at no
rise for the first solution, but the sign-off reads a dotted path in a deck
as a schematic net and names it after the flat extraction (v(xdut.x201.t)
became v(xdut.x201_t)), so none of the 76 nodesets reached a node. A copy of
the clock_dc deck at tt with the thermal nodes named as ngspice names them
solved all three of its analyses. Without them, noopiter alone solved the
first and lost the one with the clock pins open, ngspice's transient
operating point (optran, with and without a supply ramp) failed at once,
and a guess of the clock buffer's hold state on its nets solved clock_dc at
tt but not hold_gain at ss_hot. The thermal nodesets, generated from the
extraction, are now given through the configuration's spice include, which
ngspice reads as written, and hold_gain at ss_hot solves in 47 s of CPU.

Once the clock buffer's steering devices were redrawn in two fingers, the
next CI run lost the operating point of overdrive and of clock_window at
ss_cold, with noopiter in the options. Without noopiter the overdrive bench
solved at all five corners. The clock window bench, which holds six clock
buffers on their own extraction, now gets the zero-rise nodesets of its
buffers' HBTs from the same include, and still failed at ss_cold in the
sign-off's own ngspice set-up (its start-up file and source path; the same
deck solved with a start-up file of the project's own). In that set-up it
solved with a 1 Tohm shunt on every node (rshunt), and with noopiter and a
gmin of 1e-13, and failed with more gmin steps and iterations. A CI run
without noopiter (commit 7111517) lost the model bench's track deck at tt
and took 180 CPU minutes, because many operating points then took the slow
true-gmin path. noopiter stays; the clock window bench sets a gmin of 1e-13
and the overdrive bench adds rshunt to its gmin of 1e-13, each tried at
ss_cold in the sign-off's set-up, and overdrive at all five corners.

5.17 Current density inside the blocks
--------------------------------------

The supply straps of the top cell carry the macro's 24 mA many times over,
but the first-cut blocks' own rails do not meet the kit's 1 mA per um of
Metal1. The input buffer's 0.8 um Metal1 rails carry its 4.4 mA to the west
strap, the switch's 0.8 um Metal1 vss rail and 0.5 um Metal3 vcc bus carry
its 6.5 mA, and the clock buffer's 3 um rails its 5 mA, each from one end,
because the clock input cell blocks the east side and the switch the west.
Widening those rails changes the drawn blocks and is not done yet.

5.18 CPU of the whole drawn macro
---------------------------------

With every block drawn, the flat extraction first held 87 hv NMOS and 26 hv
PMOS devices, where the schematic blocks and the drawn core had held about
half as many, and an sfdr run at tt took 171 s of CPU against about 120 s.
The clock window bench, which holds six clock buffers, took 228 s at tt; a
5 ps step in place of 2 ps saved only 9 % of it and was not kept. The whole
CI run of commit 22884b9 passed every configuration in 123 CPU minutes. Two
devices were then cut to fewer fingers of the same total width: the bias
cell's six output mirrors from three fingers to two (the output currents
fell 0.16 to 0.18 % on the schematic at tt, ss_cold and ff_hot), and the
clock buffer's three steering devices from six fingers to two (every figure
of its bench within 0.1 ps and 0.5 mV). The macro now extracts to 75 hv NMOS
and 20 hv PMOS devices. The pedestal faults rerun the hold_gain bench at tt
alone, and the noise and track benches print the bias after 200 ns of
transient instead of 2 us, because that transient starts from the
operating point and is there only to read the bias current in a transient.

The CI runs of the drawn macro took 123 CPU minutes (commit 22884b9, every
configuration passed), 116 (commit 539b913, after the two finger cuts, with
the operating points of overdrive and clock_window lost at ss_cold), 180
(commit 7111517, without noopiter) and 130 (commit 72fc8db, every
configuration passed), against the 120 that a landing allows. The last run
spent about 10 CPU minutes on clock_window at ff_cold alone, whose operating
point takes the slow true-gmin path; section 5.19 found that most of that
time goes to factoring in the transient that follows. The CPU row stayed on
the pending list with 130 minutes until the change of that section.

5.19 Pivot order of the sparse solver
-------------------------------------

After the run of section 5.18, ngspice's own account (rusage) of single
runs, taken in the sign-off's set-up from the decks of the CI run of commit
72fc8db, showed where the time went. The clock window bench at ff_cold took
512 s, of which 415 s went to factoring the matrix and 56 s to loading the
devices; at tt it took 165 s with 58 s of factoring. A 20 ns cut of the sfdr
deck took 32 s at tt with 5.6 s of factoring, and 66 s at ss_cold mismatch
sample 4 with 22.5 s of factoring, for the same number of time points and
iterations. The slow runs were those whose operating point had taken true
gmin stepping, which points to a pivot order that the sparse solver (Sparse
1.3) chose then and kept through the transient, with several times the
fill of the factors.

The KLU solver factored the clock window's matrix in 6 s at ff_cold (52 s
for the whole run) and gave the same least swing and largest Vce at all
five corners. It saved 13 % of the 20 ns sfdr cut at tt, and the sfdr bench
at tt read the same SFDR with it (70.174 dB). It was then tried for every
bench (a sign-off run of track_hold.toml): ngspice can't run a noise
analysis with KLU, and KLU lost the operating points of function, hold_gain
and one input_buffer run at tt, because it has no absolute pivot tolerance
and so meets more singular matrices in gmin stepping. KLU is kept for the
clock window bench alone, whose operating point at ss_cold then also needs
the shunt below.

A 1 Tohm shunt on every node (rshunt, picoamperes at the macro's voltages)
lets the operating point of sample 4 solve by dynamic gmin stepping, and
its 20 ns cut then took 42 s with 5.5 s of factoring. Every configuration
now has the shunt in its options, and the overdrive bench no longer sets it
on its own. A sign-off run of track_hold.toml at commit b6519ad passed all
37 rows and the three faults in 5498 CPU s (14 minutes on eight cores); its
runs took 5348 s in all, against 7218 s for the same runs in the CI run of
commit 72fc8db (each run's time read from its files). The SFDR at the five
corners and the tt samples moved by up to 0.2 dB (70.17 to 70.26 dB at tt),
gains and held-sample errors by less than 0.001 %. The
ss_cold mismatch samples, at 73 to 76 dB, moved by up to 1.2 dB (sample 2,
76.57 to 75.37 dB), and hold_leak at ss_cold from 2.13 to 2.40 dB. Sample 2
rerun with reltol = 1e-5 read 75.46 dB, so the new figure is within 0.1 dB
of the tighter run and the old one was not (one run each, outside CI). The
CI run of commit 96b3b8c took 96 CPU minutes (5794 s, 997 s on eight
cores).

5.20 Layout runs side by side
-----------------------------

The landing's CI run of commit 543cd8e failed: the other_l_under_ce fault's
build stopped with "No such file or directory: '/tmp/via_stack_code_pre.py'"
from the kit's PCell library. The sign-off builds the three planted faults
at once, each with `make layout`, and the library writes each PCell module,
preprocessed, under a fixed name in the temporary folder, loads it and
deletes it, so one run deleted the other's file. `make layout` and
`make picture` now give each run a temporary folder of its own (TMPDIR), and
the sign-off run above built the three faults side by side without error.

5.21 Tail fingers out of a substrate tie's reach
------------------------------------------------

Latch-up rule LU.b of the kit asks that no part of the N+ diffusion outside
NWell lies more than 20 um from a substrate tie. The clock buffer's four
tails are 40 um fingers, and their only ties were on the vss rail below them
and one beside the steering reference sink, so the middle of each finger and
the upper half of the track side's stage 2 tail lay beyond reach. The kit's
KLayout deck did not report them, because it passes a diffusion shape whole
when any part of it lies within reach. A substrate tie strip now runs the
length of the tails, one between the two stage 1 tails and one inside each
stage 2 tail, with its Metal1 carried on down to the vss rail.
``scripts/latchup.py`` measures every part of the diffusion: it found four
parts beyond reach in the clock buffer as drawn before (and the same four in
the top cell), and finds none in any block or the top cell now. A pytest
test runs it on every drawn block and the top cell.

6 Error model
=============

The figures in sections 6.1 to 6.5 are from the model bench and from one-off
runs at tt on the extracted input buffer and switch (commit 368b8c4), against
the transistors' 81.18 dB SFDR at 484.375 MHz (third harmonic at bin 29,
-81.2 dBc). Section 6.6 names its own run.

6.1 Hold errors taken from steps between levels
-----------------------------------------------

The first hold bench held six levels in a de Bruijn sequence, so that every
ordered pair of levels followed once, and fitted the held error against the
previous and the present level. The model then read 73.2 dB, 8.0 dB below
the transistors. The step error fitted this way is in phase with the
samples, while the clocked transistors differ from a continuous track (TM
high, same tone) by a third harmonic of -75.1 dBc at 103 degrees, so the
held error of a moving input is not that of a step. The drift after a step
also carried the self-heating history of the two levels. The acquisition
term was dropped.

6.2 Levels alternating with their mirror image
----------------------------------------------

A second hold bench alternated each level with its mirror image, as a tone
near Nyquist does, so that the previous sample and the self-heating match
the tone. Its drift agreed with the transistors' (a cubic term of
-4.0e7 V/s/V^3 against -3.2e7 from the sfdr run), but its first read
carried a cubic error of -75 dBc from the full step between mirror levels,
and the model read 67.8 dB. The hold bench now holds each level after a
settled track of itself, which leaves the acquisition out; its pedestal and
drift give -93.5 and -117 dBc at tt.

6.3 Switch pole from AC runs at DC levels
-----------------------------------------

With a single pole from L to the hold node, its level dependence taken from
AC runs at eleven DC levels, the model read 77.9 dB, 3.3 dB away. A
transient in track (TM high, full-scale 484.375 MHz) showed where the
difference is made: the third harmonic is -76.0 dBc at L, -80.5 dBc at the
SEF emitter and -80.9 dBc at the hold node. The model's L matched
(-75.7 dBc), but its switch passed L's harmonic on, because an AC run at a
DC level does not see the SEF's charging current. The switch is now the
SEF's exponential law, I_T exp((V_B - V_E)/V_T) against the tail I_T, on the
capacitance that the SEF charges, followed by the hold node's pole. I_T was
first taken as V_T over the emitter's resistance in track, which reads
13.9 ohm, of which 5.9 ohm is the base side seen through the SEF; that gave
1.86 mA and 74.3 dB. I_T is now the SEF units' emitter current at the
operating point (3.23 mA a side), and the model reads 82.55 dB, 1.37 dB from
the transistors.

6.4 Two switch capacitors do not part
-------------------------------------

A two-node switch (C_E on the emitter, C_h behind R_d) fitted to the
measured transfer from L to the hold node at three frequencies ran to the
edge of its range, with almost all the capacitance on the emitter. Fixing
the hold node's share anywhere from 8 % to 60 % moved the model's SFDR by
only 0.4 dB. The switch is therefore one capacitance (the hold node's in
hold, 1.24 pF at tt) charged by the SEF and a pole to the hold node
(93 ps at tt), fitted within 1.5 % of the measured transfer.

6.5 Model optimistic at ss_cold
-------------------------------

At ss_cold the model reads 72.98 dB against the transistors' 67.34 dB, so it
is 5.6 dB optimistic there (model bench at ss_cold, outside CI, which runs
the model row at tt alone). The static curve of the whole path gives
-72.7 dBc there, while L in the clocked run already carries -68.8 dBc at
the track-to-hold edge. The missing part is made at L in the clocked
circuit, where L climbs out of its clamp at each track phase, and the model
tracks continuously. It is left as a stated limit of the model.

6.6 Lead at L after the wide sinks
----------------------------------

Once the doublet's sinks were redrawn as wide fingers, the model bench
stopped at tt with "transfer 0.3033+0.00747j is no single pole at
4.844e+08 Hz". The wide fingers put more capacitance on the degeneration
nodes, and L now leads the input by 1.41 to 1.59 degrees at 484.375 MHz over
the eleven levels (2.9 to 3.2 degrees at 968.75 MHz, 4.1 to 4.5 degrees at
1453.125 MHz). A single pole cannot lead. Read as delays, the three
frequencies give -8.1 to -9.1 ps, -8.2 to -9.1 ps and -7.9 to -8.5 ps, so
the lead is close to a pure negative delay.

L is now the buffer's static curve of a delayed input, L(t) = buffer(x(t -
d(L))), with d taken from the phase at 484.375 MHz at each level and fitted
as a quadratic in L. The same form holds a lag. The delay is evaluated at
the undelayed level, and the input tone is known at every instant, so a
lead needs no future samples.

The model bench at tt (commit bccb400, extracted input buffer and switch)
gave the following figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Model SFDR
     - 70.42 dB
   * - Transistor SFDR
     - 71.37 dB
   * - Model error
     - 0.94 dB
   * - Model SNDR
     - 56.45 dB
   * - Model HD3
     - -70.42 dBc
   * - Delay at L, input -0.5, 0 and +0.5 V
     - -8.08, -8.93 and -9.06 ps

The delay's curvature (15.6 ps/V^2) adds -73.3 dBc of third harmonic to the
static curves' -72.0 dBc, nearly in quadrature. At L alone it would give
-71.3 dBc (w d_2 a^2/4 for an amplitude a of 0.151 V at L), but the
harmonic at 1453.125 MHz passes the hold node's 93 ps pole at 0.79 of the
fundamental's gain.
