.. ------------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

====================
Cleduty design notes
====================

Each note is a failure seen in simulation or in a check of the kit, with its
cause and the fix. Figures are from the schematic unless the note names the
wiring estimates or the extracted layout.

1 Kit and devices
=================

1.1 pfet_01v8_lvt below its minimum length
------------------------------------------

The DAC's vrefp switch and the test switch's PMOS halves were first drawn at
L = 0.15 um. The kit bins pfet_01v8_lvt from L = 0.35 um only, which a look at
the model bins showed before any run. Both now use L = 0.35 um with more width.

1.2 pfet_01v8 model bin fault at W = 0.42, L = 20
-------------------------------------------------

A start-up pull-up of that size stopped the simulation at ss with "Pclm is not
positive" from its model bin. The pull-up is now L = 8 um.

2 Switches
==========

2.1 Test switch resistance at ss_cold
-------------------------------------

With 20 um lvt NMOS and 40 um lvt PMOS halves the series gate reached 585 ohm at
0.9 V, ss_cold, 1.62 V, because neither half has much gate drive there and the
NMOS also carries 0.9 V of body bias. Widening to 40 um and 100 um brought it to
59 to 238 ohm over 0.65 to 1.15 V. That is still above the 160 ohm of the plan
at mid-range, and it is counted in Rin. The duty nonlinearity it causes is part
of the linearity bench's figure.

2.2 DAC switch-node glitch
--------------------------

At every edge the DAC switch nodes overshoot the references through the
switches' gate-drain capacitance, by up to 0.39 V above vrefp and 0.28 V below
vrefn at tt (0.33 V and 0.24 V at ss_hot), and the charge goes through Rdac into
the virtual grounds. It was measured on the schematic by ``measure.glitch`` from
zero-input records of the limit_cycle deck run with a 0.02 ns maximum time step
at tt and ss_hot, before the comparator was drawn. The bench's own 0.1 ns step
resolves the 0.2 ns spike poorly and gave about 30% less charge. Each edge is
compared with a step between the node's settled levels at its own mid-level
crossing, from 1 ns before to 4 ns after, and the area is divided by Rdac
(15.87 kohm at tt, 18.95 kohm at ss_hot).

The table below gives the mean charge per edge into the virtual ground.

==========================================================  =========  =========
switch-node edge                                            tt         ss_hot
==========================================================  =========  =========
falling (p side at pwm rising, n side at pwm falling)       2.02 fC    2.35 fC
rising                                                      -1.04 fC   -1.17 fC
net per period, one side                                    0.97 fC    1.18 fC
net per period, p minus n                                   -0.010 fC  0.016 fC
==========================================================  =========  =========

The net charge of a side is under 1.2 fC per period against about 3 pC of DAC
charge. The two sides switch in opposite directions at every edge, so their nets
cancel in the differential integrator to within the measurement's resolution of
about 0.01 fC. The net charge times f times Rin acts as an input error. Because
f follows f0 (1 - (Vin / 0.5 V)^2), the error is an offset that falls with the
square of the input. Over the linearity bench's inputs of -0.3 to 0.3 V, a term
in Vin^2 departs from its best-fit line by 0.18 of its value at zero input. Even
a single side's net charge without the cancellation gives 78 uV at tt and
83 uV at ss_hot at zero input, and 0.0015 % FS of bow. That is under 0.3 % of
the 0.5 % FS limit, so the glitch needs no fix.

3 OTA
=====

3.1 Output common mode off vocm at ss_hot
-----------------------------------------

The first cut's outputs sat 8.7 mV from vocm at ss_hot. The first-stage loads
run at the second stage's Vsg while the CMFB diode runs at its own, a 0.27 V
difference worth 2% of current, and the CMFB pairs had too little gm to absorb
it. Widening the CMFB pairs from 4 to 16 um brought the error to 2.1 mV or less.

3.2 Over-compensation
---------------------

The first Miller capacitor of 2.6 pF gave 99 degrees and a 41 MHz crossing at
tt, which lengthens the loop delay. It is now 2.1 pF, for about 48 MHz.

3.3 Compensation zero too low
-----------------------------

In the second cut a 2 kohm zero resistor put the zero at 20 MHz, which made the
loop gain flat from 20 to 200 MHz and left 5 degrees at 540 MHz. The resistor is
now about 570 ohm, just above 1/gm of the second stage. At ss_cold the poly is
high and the second stage's gm is high, so a larger value drops the zero below
the crossing.

3.4 Bench-only state with the input pair off
--------------------------------------------

With a level shift from each output across C, a state exists with both outputs
near 0.1 V and the input pair off, which Newton found at ss_cold. The held
benches now close the DC loop from half the output difference into each virtual
ground, and a 10 uA bleeder on each cascode source removes the state from the
OTA itself.

3.5 Loop gain under 1 below 1 kHz
---------------------------------

With C open and the 1 GH bench inductor closing the loop only near DC, the
integrator's loop gain falls under 1 below about 1 kHz. A sweep from there has
no clean upper crossing to read, so the loop bench sweeps from 10 kHz.

4 Comparator and bias generator
===============================

4.1 Replica trip point off by a third
-------------------------------------

Two devices in a 4 to 1 width ratio, forced to a 0.2 V gate step, gave trips of
114 to 153 mV, spread by 15%. The latch regenerates before its cross device
saturates, so the real current ratio was 2.0 to 2.5 and moved with the corner.
The replica became half a copy of the latch with its drain held at the
regeneration level, which gave 198 to 206 mV.

4.2 Delay of 5.6 ns
-------------------

With 2 um PMOS fingers in the load the delay was 5.6 ns at tt and 8.6 ns at
ss_hot, because the losing latch node crosses the cross device's saturation
region on only the overdrive current. Narrower, denser PMOS fingers and wider
input fingers gave 1.3 to 2.7 ns.

4.3 Replica loop without gain
-----------------------------

The replica loop bench found about 0 dB of DC loop gain at tt, ss_hot and
ff_cold and 36 degrees of margin at ss_cold. In a pair without degeneration
the trip ratio barely depends on the tail current, so the bias was set by
device ratios rather than by feedback. The input pair is now degenerated by a
poly resistor between two tail halves, and the replica copies that pair, so the
loop's correction scales with the tail current. The loop gain is now 32 to
55 dB with 73 to 99 degrees of margin.

4.4 Trip ratio below the device ratio
-------------------------------------

With cross-coupled devices four times the diodes, the latch trips at a current
split of 2.1 (ss_hot) to 3.0 (ss_cold), because the cross device is still in
triode at the trip. A replica held at 4 to 1 mistracked by 20%. The replica's
comparison node now sits a few hundred mV below vdd through a weak-inversion
error amplifier, and the comparator's tails are 11.2 times the replica's. The
trip now runs from 280 mV (tt) to 315 mV (ss_cold) and falls by about
600 ppm/K, which offsets part of the RC drift.

4.5 Second state of the replica loop at ss_cold
-----------------------------------------------

With both replica tails in triode the degeneration disappears and RA beats four
times RB, which gave a second operating point with bias_cmp at the rail. RB is
now twice RA's width, which removes that state.

4.6 Bias noise in the trip point
--------------------------------

At ss_hot the replica and the tail sinks gave about three quarters of the latch
output noise. A 250 kohm and 1 pF filter on the tail gate, longer tails and
2 pF on bias_cmp brought the trip-level noise from 740 to 527 uV. The filter
costs about 0.1 ns of delay. The replica loop's margin at ss_cold fell to 39
degrees with 0.5 pF on bias_cmp, which is why it is 2 pF.

4.7 Delay over 3 ns
-------------------

With a 20 ps time step the comparator bench gives 2.85 ns at tt and 4.26 ns at
ss_hot for the first cut, and 3.09 ns and 4.57 ns for the degenerated second
cut, against 3 ns. With the OTA bias line loaded by its real 4 pF the second cut
gives 3.13 ns and 4.67 ns. The bench first allowed 1 ns steps, which could not follow
the slow approach to the trip and reported 1.9 and 2.7 ns. After a 10 mV step
the latch nodes must move about 0.3 V on a few uA of imbalance into 60 to 85 fF.
More current, a lower cross to diode ratio, and narrower loads each gained less
than 0.5 ns at ss_hot. These were the first two recorded attempts.

The third attempt began with the delay split by stage. At ss_hot on the
schematic the latch takes 4.07 ns of 4.71 ns, the current-comparing stage
0.36 ns and the buffers 0.28 ns. After the step the latch nodes creep for
about 2.5 ns and then flip in 0.5 ns, which is the slow passage past the fold
where the resting state vanishes. That passage goes roughly as C Vov / I times
1/sqrt(e), where e is the 10 mV overdrive over the 260 to 290 mV trip point,
about 4%, and is fixed by the specification and the noise budget. The scratch
runs below are at ss_hot on the schematic with 20 fF on x, y and the pair's
sources and 10 fF on rail_p and rail_n for the wiring, with the replica of
note 4.9. The supply current is that of the comparator and bias generator.

============================================  ==========  ========  ==============
change                                        delay, ns   current   pair, tail
                                                          uA        margin, mV
============================================  ==========  ========  ==============
none (RDEG 6 um)                              4.65        373       159, -52
RDEG 4 um                                     4.24        451       90, -102
RDEG 3 um                                     4.06        495       55, not read
RDEG 2 um                                     3.46        725       -67, not read
RDEG 3 um, cross to diode 3 (trip 152 mV)     3.36        724       -63, not read
RDEG 2 um, loads 2 um (trip 174 mV)           3.17        627       -229, not read
output stage at half width                    4.77        334       159, -52
first inverters at twice the width            4.69        373       159, -52
============================================  ==========  ========  ==============

More current is the only lever that moves this latch, and each step of it
takes the headroom that the saturation rule needs at 1.62 V. The lowest
figure within the 0.9 mW that the comparator may add (3.17 ns) still missed
2.5 ns on the schematic and left the pair 229 mV into triode. The first design
kept RDEG at 6 um. On the extracted first layout the bench gave 4.11 ns at
tt and 5.37 ns at ss_hot, with 22 fF of wiring on each latch node, and on the
compacted layout with the final replica (note 4.9) 3.71 ns at tt, 2.53 ns at
ff_cold, 3.32 ns at ss_cold and 5.02 ns at ss_hot (continuous-integration run
on commit d60d9dd).

That limit belongs to this polarity only. In an NMOS pair with
pfet_01v8_lvt loads the loads cannot be shorter than 0.35 um, and that length
fixes C Vov / I in the latch. The comparator was turned over to a
pfet_01v8_lvt pair into an nfet_01v8_lvt latch at L = 0.15 um, which meets
the row extracted (notes 9.2 and 9.3).

4.8 Input pair out of saturation after a trip
---------------------------------------------

Just after a trip the input device that carries four fifths of the current has
its drain pulled down by its diode load. Its drain-source margin is then
-156 mV at ss_hot and -121 mV at ss_cold, although it is 44 to 136 mV while the
input approaches the next trip. Passing the rule there needs the pair's
overdrive plus the load's to stay under about 0.58 V at ss_cold, which forces
wide, slow loads. The rule applies to the approach to a trip, where the
margin is now 201 mV or more (note 4.10). With vocm at 1.0 V the margin just
after a trip is -2 mV at ss_hot and 7 mV at ss_cold; it is printed as
margin_far_mv, and the kickback that follows a trip is measured by the
comparator bench (2.8 to 5.9 mV over the corners, 4.1 mV at tt, on the
extracted core).

4.9 Frequency spread from the replica
-------------------------------------

The 30-sample mismatch run spread the zero-input frequency by 6.4% (sigma) at
tt. A scratch run of the bias generator and comparator alone on the schematic,
30 seeds at tt, gave the
spread of the hysteresis width, which the frequency follows, with the mismatch
of one device group at a time. The sky130 models scale each device's mismatch
by 1/sqrt(w l mult), so a group was switched off by a huge ``mult`` in a
scratch copy of the netlists. The table gives the sigma of the width.

=============================  ========
group                          sigma
=============================  ========
every device                   10.2%
replica loads XPD, XPC         7.9%
replica pair XRA, XRB          4.9%
comparator loads XM3 to XM6    1.9%
replica tails XMTA, XMTB       1.8%
RDEG, tails, pair, the rest    under 0.6% each
=============================  ========

The replica's 0.5 um loads have a threshold sigma of 26 mV and set the
replica's current ratio directly. The replica also sat at a common mode of
1.0 V while the comparator saw 1.15 V, so the integrator's output common mode
vocm now comes from the divider tap at 1.0 V, and both run at one operating
point. The replica itself is now sixteen times its first width at the same
lengths and current density (RA 16 um, RB 32 um, loads 8 um, tails 80 um, the
RDEG chain 16 um wide), which costs 0.36 mA and gives a width sigma of 2.4% at
tt in the scratch run. A replica of longer devices at the old current (pair
L = 1 um, loads L = 1.4 um) matched as well but failed in the replica loop
(note 4.12). C was then recentred (four 24.9 um units) for 4.95 MHz between
ss_hot and ff_cold. The whole loop with the extracted comparator runs at 3.74
to 4.02 MHz over 30 samples at ss_hot and 6.16 to 6.64 MHz over 30 at ff_cold
(sigma 1.95% and 2.0%, continuous-integration run on commit d60d9dd). That is
a little over the 1.9% budget, but the corners spread by 1.65 rather than the
1.78 the budget assumed, so each end keeps about 10% of room, and the
frequency_mismatch row holds every sample.

4.10 Saturation margin with vocm at 1.0 V
-----------------------------------------

With the comparator's input at 1.0 V the input pair keeps 201 mV over Vdsat
at ss_hot while the input approaches a trip (44 mV before), and -2 mV just
after a trip (-156 mV before). The tail halves lose theirs: their source sits
about 0.15 V lower, and they keep -22 mV at ss_hot and 0.6 mV at ss_cold
(comparator_margin bench of ``signoff/margins.toml``). The sum of the two margins is set by vdd, the loads' Vsg and
the two Vdsat, not by the common mode, and it is about 110 mV at ss_hot, so no
common mode gives both devices 50 mV. Wider or shorter tails gave back 40 to
70 mV but brought the replica's second state at ss_cold back (note 4.11) or
doubled the tails' mismatch. The tails in slight triode still set the
current, because the replica's tails sit at the same Vds, and the trip points
track. The row comparator_margin stands in ``signoff/pending``.

4.11 Replica's second state with wider tails
--------------------------------------------

Tail halves of 112 um (replica tails 10 um) or of L = 0.5 um, tried for
headroom, gave an operating point at ss_cold with replica_gate at the supply,
both replica tails in deep triode and drain_b at 0.07 V, the state of note 4.5.
The tails stay at W = 56 um, L = 1 um, with the replica's at 5 um.

4.12 Replica loop with long replica devices
-------------------------------------------

The first matching fix lengthened the replica (pair L = 1 um, loads
L = 1.4 um and W = 2 um) at its old current. The replica loop bench then gave
55 degrees at tt and 22 degrees at ff_cold, and at ss_hot its operating point
sat in the state of note 4.5, with replica_gate at the supply. The loads' gate
area grew sixteen times at the same current, which put the pole of the PD to
PC mirror near 130 kHz, inside the loop, and the mirrored path is one of the
two that the loop takes the difference of. A wider replica at the
comparator's own lengths keeps that pole where it was, and the loop holds 78
to 96 degrees.

4.13 OTA with vocm at 1.0 V
---------------------------

The OTA's cascode gates sat on vocm. With vocm at 1.0 V the input pair kept
-3 mV over Vdsat at tt, and the CMFB pairs' tail sinks left saturation, so the
outputs sat 13.8 mV from vocm at ss_hot and the held benches refused their
operating point. The cascodes now take vrefp (1.15 V) on their own port vcasc,
and the CMFB pairs are lvt. The pair keeps 92 mV or more and the outputs lie
within 4.2 mV of vocm at every corner.

5 Benches and measurements
==========================

5.1 Repeated time points in ngspice records
-------------------------------------------

``wrdata`` prints 9 significant digits by default, so the close time points
that ngspice takes after a breakpoint came out equal and the reader refused the
record. Every run now has ``set numdgt=15``.

5.2 Operating point on the comparator's balanced point
------------------------------------------------------

With the integrator held for .noise and the loop probe, Newton failed from a
zero start and gmin stepping, which ignores nodesets, landed on the comparator's
balanced point with pwm and pwmb both low. Both DAC sides then drove vrefp.
The loop bench gives a full set of nodesets. The noise bench first drives each
comparator beyond its lower trip point through series sources, solves, and then
returns the sources to zero and solves again from that solution. Both benches
check the branch and write no records when it is wrong.

5.3 Plot names in a deck with several analyses
----------------------------------------------

ngspice numbers plots across analysis types, so ``setplot noise1`` named the
wrong plot once a second op had run. The noise bench uses ``setplot previous``.

5.4 A save list that starved later analyses
--------------------------------------------

The noise bench's trip-point ramp saved three vectors, and ngspice kept that
list for the .ac and .noise runs after it, which then had no data. The list is
cleared with ``delete all`` after the ramp.

5.5 Too few periods at the slow corners
---------------------------------------

At ss_hot and ss_cold the -0.3 V input runs near 2.35 MHz, so a 2 us window
after the 4 us settling held only four complete periods and the linearity
measure refused it. Each linearity record is now 7 us long.

5.6 OTA bias line loaded by a guess
-----------------------------------

The start-up bench's bias generator alone first carried 0.2 pF on bias_ota, and
the comparator and replica benches 50 fF. The second OTA mirrors 80 units of
W = 4 um, L = 2 um from that line, about 4 pF of gate. The start-up bench now
loads it with a real OTA and the other benches with 4 pF.

5.7 Comparator noise integrated past its bandwidth
--------------------------------------------------

The comparator's input-referred density stays near 20 nV/rtHz up to 1 GHz,
because its output noise and its gain fall together. Integrated to 10 GHz this
gave 1.4 mV of trip-level noise. The noise that moves an edge is the latch-node
noise over the low-frequency gain, so measure.noise now weights every density at
the comparator input by the comparator's gain relative to 1 kHz.

5.8 Device probes on the extracted comparator
---------------------------------------------

Extraction renumbers the comparator's devices, so the comparator bench's
margin table and the start-up bench's tail-current probe voided every run on
the drawn core. The margin table moved to the comparator_margin bench of
``signoff/margins.toml``, which keeps the schematic, and the start-up bench now
judges the replica tail XMTA of ``cleduty_bias``, whose gate the comparator's
tail halves follow through the filter.

5.9 Replica loop probe left behind by the filter
------------------------------------------------

When the tail-gate filter moved into ``cleduty_bias``, bias_cmp became the
filtered output, and the replica loop bench's probe, still on bias_cmp, broke
the loop behind the filter. It gave 3 to 20 degrees. The probe now sits on
replica_gate, the loop's own node.

5.10 Held benches on the balanced point again
---------------------------------------------

With vocm at 1.0 V the nodesets of the noise and loop benches no longer led
Newton to the comparator's out-low branch, and true gmin stepping found the
balanced point with pwm and pwmb both low. The first solution is now taken
with 50 uA pulling the latch node y down, which leaves one branch, and its
latch and OTA nodes become the nodesets of the second solution, taken without
the pull. With 100 uA Newton failed at ss_cold, and with 20 uA the first
solution could still land on the out-high branch.

5.11 Phase margin over 180 degrees
----------------------------------

``measure.loop`` took the margin from the unwrapped phase, and a loop whose
phase rose through 0 before its crossing (the OTA with its Miller capacitors
crossed) read 379.9 degrees and passed. The margin is now taken within one
turn, and a phase past a full turn of lag is refused.

5.12 Comparator configuration held on its schematic item
--------------------------------------------------------

The first clean-clone run failed in ``signoff/comparator.toml``: its bench
also instantiates the bias generator and the DAC, which are not drawn, so
signoff holds the delay row on a second item, comparator_delay/schematic,
which the pending list did not name. The item is now listed beside the row,
with the same figure, and the second run passed.

6 Loop figures
==============

6.1 Loop measured before the bias settled
-----------------------------------------

The comparator's tail takes about 3 us to settle after the supply ramp, through
the replica loop and the tail-gate filter. The first limit-cycle bench measured
from 1 us and reported 4.89 MHz at tt with a duty offset of -4.7 mV, where the
settled loop runs at 4.37 MHz with no offset (start-up bench, 8 us record).
Every transient bench now measures after 4 us, and the offset is gone.

6.2 Limit cycle under 3.5 MHz at ss_hot
---------------------------------------

The first whole loop ran at 5.80 MHz at tt, 6.03 MHz at ff_cold, 3.80 MHz at
ss_cold and 3.20 MHz at ss_hot, a spread of 1.89. The centre is high and ss_hot
is slow by more than its RC, because the comparator's delay and trip point grow
there. The second iteration raises the trip point and recentres C.

6.3 Noise over the limit
------------------------

With the comparator's noise folded at every edge, the first loop gave 45.3 uV at
tt and 74.9 uV at ss_hot, against 45 uV. The folded trip-level noise was 37 uV
at tt and 67 uV at ss_hot. The folded part goes as the trip-level noise over Vt
times RC, so the second cut raised Vt from 200 to about 300 mV with C cut to
4.6 pF, and the OTA's input pair went to 3 mS for half the broadband density.
The noise bench now gives 30.0 uV at tt and 38.5 uV at ss_hot.

6.4 Noise bench on the wrong branch
-----------------------------------

With the second comparator the noise bench's operating point fell on the
comparator's other branch or its balanced point at tt, ff_cold and ss_cold,
because the op after an alter does not restart from the previous solution. The
comparator alone now finds its own trip point from a slow ramp, and both
comparators and bias generators get nodesets. The bias nodes do not depend on
the latch state, so a first solution gives exact guesses for the second.
A DC sweep for the trip point was tried first and fell back to gmin stepping at
almost every point at ff_cold.

6.5 Frequency spread under mismatch
-----------------------------------

The 30-sample mismatch run of the limit-cycle bench at tt spreads the frequency
from 4.41 to 5.65 MHz (sigma 0.32 MHz), mostly through the comparator's trip
points. The limit_cycle_frequency row is judged at the corners without
mismatch, where it holds 3.67 to 6.51 MHz, so a slow part at ss_hot has about
one sigma of room above 3.5 MHz. Note 4.9 gives the cause and the fix, and the
project row frequency_mismatch now holds every sample at ss_hot and ff_cold.

7 Layout
========

7.1 Wiring capacitance on the latch nodes
-----------------------------------------

The first drawn comparator put 22 fF of wiring on each of x and y and 22 fF on
each pair source, against 3 fF and 2 fF in the schematic's estimate, because
the latch nets ran on long metal 3 trunks to their labels. Its extracted delay
was 4.11 ns at tt and 5.37 ns at ss_hot. The core was redrawn with the loads
flipped over the upper pair row, one short link between the two channels and
the supplies dropped straight to their taps, which brought x and y to 10.3 and
9.8 fF, the sources to 15 fF and the cell from 2375 to 1724 um2. The
remaining capacitance on x and y is mostly the devices' own diffusion and gate
wiring.


8 Model and test mode
=====================

8.1 Comparator parameter run on the wrong branch
------------------------------------------------

The model's comparator run first ramped its input from the trip point's
neighbourhood. At ss_cold the operating point put the latch on its high
branch, so the ramp that should find the upper trip found no edge and the
measurement stopped. Each ramp now starts 0.4 V beyond the far trip point,
where only one operating point exists.

8.2 Model resting on its balanced point
---------------------------------------

With every parameter in place the model's operating point was the loop's
balanced state (latch at zero, integrator outputs at vocm), and a transient
could stay there. The model now holds the latch low and the integrator reset at
time zero, which is the operating point of every analysis, and releases them
for the transient.

8.3 Test-mode record three times slower than the loop
-----------------------------------------------------

The first testmode run took 3 CPU minutes at tt for 9.45 us of loop, against
43 s for the 6 us of the limit-cycle bench. Runs of 2 us showed that the
100 MHz clock edges and the d_cosim instance each add about a third to every
step. Clock edges of 300 ps or a sine clock changed nothing, nor did raising
trtol for the XSPICE devices. The bench now takes 0.2 ns steps, which halves
the cost, and the counts and the duty need no finer one. The limit-cycle bench
took the same step after a check at tt and ss_hot (README, section 5).

8.4 Test-mode counts short at ss_cold
-------------------------------------

The first whole run passed the testmode bench at tt, ss_hot and ff_cold, but
at ss_cold the registers read 7 periods and 137 high cycles against 10 and 129
from the pwm edges, and done rose after 392 clock cycles instead of 515. A
dump of the digital nodes showed the clock passing through X 255 times, at
time points that fell inside the 20 mV band between the bridge's in_low and
in_high. Icarus takes both 0 to X and X to 1 as a rising edge, so each such
clock edge counted twice. The bridge now has one threshold at mid-supply, and
the same corner then read 10 and 127, equal to the reference.

8.5 Start-up deck split with .if
--------------------------------

To cut the start-up bench's cost, the loop and the bias-alone circuit were
each wrapped in an ``.if`` on the parameter of its own run, so that neither
run carries the other's matrix. ngspice then stopped at tt with undefined
parameters inside the kit's model files, so the split was taken back and the
deck still builds both circuits in each run (16.4 CPU minutes over four
corners).

8.6 X detection in the controller benches
-----------------------------------------

In the first cut of the controller benches Icarus 13 evaluated ``$isunknown``
wrongly inside an ``if``, so the check could not be trusted to find an X on an
output. Both benches now detect X and Z with a reduction operator instead.

9 Turned-over comparator and its loop
=====================================

9.1 Comparator noise counted at half
------------------------------------

The noise bench drove the lone comparator with ac 1 on one input while a
B-source put the inverse on the other. The pair then saw 2 V per volt of
source, and inoise came out at half the differential density. Setting ac 0.5
on the source does not help, because ngspice's .noise drives its input source
at unit AC whatever the deck gives. The driving source is now the differential
level, and each input follows it by half. The test case deck
``tests/cases/noise_referral.sp`` puts known resistor noise behind an ideal
differential stage and checks the referral. On the first design with the
extracted comparator (run on commit c5efa62) the noise row read 35.5 uV at
ss_hot with the old count and 42.1 uV with the differential count, and
46.9 uV when folded at 2.24 MHz.

9.2 First turned-over cut too slow and too noisy
------------------------------------------------

The first turned-over cut had six 4/0.35 fingers a side in the pair, RDEG of
w = 2, l = 2, cross devices of six diode units and a replica step of 0.3 V.
The comparator bench gave 3.09 ns at ss_hot and a trip-level noise of 1.7e-3
of the trip, on the schematic with 20 fF wiring estimates. RDEG carried only
about 40 mV of the trip. The rest is the difference between the pair's two
Vsg at the latch's current ratio, so a shorter RDEG barely moved the tail
current. A replica step of 0.35 V raised the trip and the current together,
which cut the delay and also the noise relative to the trip.

9.3 Tail halves in triode at ss_cold
------------------------------------

With pfet_01v8 tails (W = 80, L = 1) the replica drove bias_cmp down to
0.06 V at ss_cold, and the tails still kept -193 mV over Vdsat. The lvt
pair's own Vsg at -40 C leaves them only about 0.14 V. Wide lvt tails (40
fingers of 12/0.5 a half) brought the margin to 1 to 40 mV. The common mode
vocm then moved from 0.60 to 0.575 V, a unit and a half below vrefn on the
reference string, which gave the tails 74 mV at ss_cold. The latch loads grew
from 3.0 to 3.5 um, so that the latch node x sits lower and the pair keeps
62 mV at ss_hot. The margins are from the comparator_margin bench on the
schematic; with the final error amplifier the run on commit 39a079a gives
72 mV (pair, ss_hot) and 81 mV (tails, ss_cold). A cross-to-diode ratio of seven instead of nine trips at a higher
current, which bought back the delay. The comparator bench gives 2.38 ns at
ss_hot on the schematic with 20 fF wiring estimates and 2.67 ns extracted.

9.4 Latch loads not judged by the margin row
--------------------------------------------

The comparator_margin bench first took the latch loads into its minimum and
read -176 mV at ss_hot on the schematic. A cross device holds its node low in
triode until the trip, and a diode cannot leave saturation, so BSIM's Vdsat
gives no headroom figure for either of them. The off-side diode, in
subthreshold, even reads a negative margin. The row now judges the pair and
the tail halves, and the bench prints the loads' figures beside it.

9.5 Frequency spread from the latch loads
-----------------------------------------

A 32-sample mismatch run of the lone comparator's trip points at tt gave a
sigma of the hysteresis width of 4.1 to 5.5% over the sizings tried, against
the 1.9% that the frequency_mismatch row allows. Further runs switched off
one group's mismatch at a time with a very large ``mult``, which scales only
the kit's mismatch term and leaves the current alone. Of a 28 mV width sigma,
the comparator's latch loads gave about 24 mV and the replica's latch loads
about 17 mV, while the pair, the tails, RDEG and the error amplifier were
negligible. The L = 0.15 um loads that the delay needs are only 0.5 um2 each.

The sizings below were tried. The width figures are from the schematic and
the delays from the schematic with 20 fF wiring estimates. The first design's
figure is the frequency sigma of its extracted loop (commit d60d9dd).

=============================================  ===========  ==================
change                                         width sigma  delay
=============================================  ===========  ==================
loads of four times the area at L = 0.3 um     2.6%         5.6 ns at ss_hot
replica loads at L = 0.45 um                   3.4%
two diode units, cross devices doubled         no gain      3.7 ns
replica four times larger                      3.5%
first design (NMOS pair, PMOS loads)           1.96%        5.02 ns at ss_hot
=============================================  ===========  ==================

Only the first design's polarity held the matching row, and it could not
meet the delay. The sizings above grew the diodes and the cross devices
together, which grows the latch capacitance with the area. A long diode with
short cross devices adds far less, and section 10 takes that route.

9.6 CMFB sinks in the noise path
--------------------------------

The OTA's integrating CMFB injects its correction at the cascode sources, so
its sinks sit in the signal path. With sinks of W = 4, L = 0.5 their flicker
and channel noise made 35% of the integrator's noise at ss_hot (33.4 uV).
Sinks of W = 8, L = 2 brought the integrator to 28.2 uV at 12 kohm, but their
gate capacitance took the CMFB margin down to 50 degrees at ff_cold, and
sinks of W = 16 to 38 degrees. A lag network of 10 kohm and 12.8 pF, with its
zero near 1.2 MHz, restored 62 to 70 degrees. The figures are from the
ota_loop and noise benches on the schematic.

9.7 Integrator resistors
------------------------

At 12 kohm the four integrator resistors made three quarters of the
integrator's noise. R fell to 8 kohm with C grown to 9.3 pF. The tail-gate
filter went from 250 kohm and 1 pF to 60 kohm and 3.2 pF, which leaves about
a quarter of its thermal noise power. The noise bench then read 37.9 uV
(input_noise) and 43.3 uV (input_noise_range) at ss_hot, on the schematic
with 20 fF wiring estimates.

9.8 OTA for vocm near 0.6 V
---------------------------

Moving the output common mode near 0.6 V met five failures in the OTA, all
on the schematic. Degenerated PMOS CMFB pairs with a proportional CMFB left
-21 mV of output offset at ff_cold, a mirror error divided by a
transconductance that stability limits, and an integrating error amplifier
with an RC lag replaced them. The same pairs put their tails in triode at
ss_cold, where the lvt PMOS threshold is about 0.71 V, with 112 mV of offset,
and a wide undegenerated pair on a 100 kohm resistive average took their
place. Too much Miller resistance put the zero under the crossing at ss_cold
(crossing 146 to 280 MHz), and Rz is now about 0.85 over the second stage's
gm at tt. An error amplifier pair at L = 0.5 um gave 5 mV of offset from its
drain mismatch, and it is now at L = 1 um. Bypass capacitors of 0.5 pF on the
sense resistors lowered the second pole, and they are now 0.2 pF.

9.9 Held benches on the balanced latch point
--------------------------------------------

With the new OTA the first Newton solve of the held benches failed, and gmin
stepping, which drops nodesets, found the comparator's balanced point
(x = y = 0.67 V on the schematic, with pwm and pwmb both high). The benches
now give guesses for the CMFB's nodes (cmgate, cmlag, cmsense, cmtail,
cmmirror), tailbias, the Miller nodes, pbias, start and the comparator's
mirror nodes, and Newton converges directly. The guesses were refined from a
first solve with 500 uA pulled out of y.

9.10 Replica loop slow out of its triode state
----------------------------------------------

The start-up bench's forced case holds replica_gate and bias_cmp at vss until
1 us. With a 1 uA pull-up the error amplifier took tens of microseconds to
charge about 14 pF of tail gates and capacitors, and the loop still ran at
2 mA of tail current at 13 us. A 10 uA pull-up settles the forced case in
2.4 to 3.1 us over the corners (start-up bench on the schematic with 20 fF
wiring estimates). The larger
current lifted drain_a and lowered the trip by about 6%, so XNG is three
times wider, which keeps the trip within 3% and the replica loop at 60 to
74 degrees.

9.11 Figures that differ between signoff and plain ngspice
----------------------------------------------------------

The kit's spinit sets ngbehavior=hsa. A held bench run in plain ngspice
without it chose another latch branch, and a trip point moved by 11 mV on the
schematic. Runs outside signoff copy the kit's spinit as ``.spiceinit``.

9.12 Layout of the turned-over core
-----------------------------------

The first reorder of the latch split it into two diffusion islands and left
the second island's gates unconnected, which LVS reported as a mismatch. The
latch is now one island with the diodes at its ends. The planted cross-gate
fault then failed DRC (npc.2), because the y gate bar took npc over XM4 only.
Every stacked gate bar now takes npc over every gate of its island. A vss
shield between the x and y buses cut their coupling to 2.8 fF but added 2 fF
to ground on each, and the extracted delay at ss_hot grew from 2.68 to
2.73 ns. An empty bus level is left between them instead.

The table below gives the extracted wiring capacitance of the final core,
whose area is 4044 um2. Most of the source capacitance lies inside the
12 um tail fingers.

=========  ===========
net        capacitance
=========  ===========
x          14.6 fF
y          16.6 fF
source_p   62.6 fF
source_n   64.8 fF
=========  ===========

9.13 Start-up bench over the time-out
-------------------------------------

The first whole run put the forced start in the startup deck as a third
record, at 0.1 ns steps. With the extracted core each record of 13 us took
about 19 minutes on a loaded machine, and signoff stopped the deck at its
30-minute limit at every corner. The forced start is now its own deck,
``benches/startup_forced.sp``, judged against the bias generator alone after
a slow ramp, and both loop records take 0.2 ns steps, as the limit_cycle
bench does. Each deck then took about 5.5 minutes a corner.

9.14 Extracted tail fingers
---------------------------

Extraction keeps every drawn finger as its own device. With the tails in 40
fingers of 12 um a half, the extracted comparator held 141 devices, and a
limit_cycle record took twice as long as on the schematic (118 s against
55 s at tt). The tails are now 20 fingers of 24 um a half, with an n-well
tap row between their two rows for the latch-up rule, which leaves 101
devices. The extracted delay at ss_hot went from 2.76 to 2.74 ns on the same
bench.

9.15 Linearity records at 0.2 ns steps
--------------------------------------

The linearity deck took 60 CPU minutes at 0.1 ns steps. At 0.2 ns the
nonlinearity at ss_hot moved from 0.0272 to 0.0311 % FS and the transfer
error from 0.323 to 0.334 % FS (schematic with 20 fF wiring estimates), both
far inside their limits, so the deck now takes 0.2 ns steps.

9.16 Model fault after the integrator change
--------------------------------------------

The planted model fault is a patch on the DAC resistors' length. When Rdac
went from 15.9 to 8 kohm the patch no longer applied, and the first whole run
reported the fault as an error. The patch now shortens the 23.7 um resistors
to 2.37 um, and a patched copy gave model frequencies of 15.0 to 27.9 MHz.

9.17 OTA margins at the hot crossings
-------------------------------------

The crossings run on commit 39a079a gave the OTA 53.5 degrees of differential
margin and 54.0 degrees of CMFB margin at ff_hot_low (ff, 1.62 V, 125 C, low
R and C), and 52.7 degrees of CMFB margin at ss_low_rc, against 55. Hot
devices lower the second stage's gm while low poly lowers the Miller zero
resistor, as in the first OTA (crossings document, section 7.2), and the
CMFB's lag zero rises with low R and C. No run has separated the two causes.
The locked corners do not hold that pairing. No fix has been tried yet, and
the item stands in ``signoff/pending``.

9.18 Margin probes on the wrong model name
------------------------------------------

When the tails became pfet_01v8_lvt, the comparator_margin bench still probed
them as pfet_01v8. ngspice found no such vectors and its foreach loop kept the
previous device's values, so the tails printed the pair's margin. The probes
now name the tails' own model, and the bench was rerun at ss_hot and ss_cold.

10 Matching restored and the blocks drawn
=========================================

10.1 Long latch diodes against the pair's margin
------------------------------------------------

Latch diodes of 5.5/0.45 (2.5 um2 against 0.53 um2) with the tail halves 1.5
times wider and vocm one unit below vrefn (0.60 V) took the hysteresis width
sigma from 6.0% to 3.1% at tt (30 samples, schematic with the bias
generator). The long diode is weaker than the short one at the same current,
so it lifts the latch nodes, and the pair kept only 50.8 mV at ss_hot and the
tails 51.4 mV at ss_cold. The replica's gates then moved to 0.45 and 0.75 V,
centred on vocm, and the tails grew to twice the first width, which gave 59
and 60 mV. The final tails are 1.5 times the first width again (note 10.8),
with 62.7 mV for the pair at ss_hot and 58.5 mV for the tails at ss_cold.

10.2 Replica dominates the width spread
---------------------------------------

With the long diodes, runs that switched off one group's mismatch at a time
(a very large ``mult``) gave the comparator alone 7.1 to 7.3 mV of width
sigma at tt against 13.7 to 14.1 mV in all. The replica's cross devices, its
pair and its diode gave about 7.4, 7.7 and 5.7 mV, the tails, the error
amplifier and RR under 3 mV. The replica's error moves both trip points
together, so it reaches the width twice.

10.3 Attempts on the replica
----------------------------

The attempts below were run with the 30- or 60-sample width bench at tt on
the schematic, the margins on the project's margin deck. The current is the
comparator's and the bias generator's supply at tt.

=======================================================  ===========  =========  ===========================
replica                                                  width sigma  current    result
=======================================================  ===========  =========  ===========================
three quarters of a side, diode 8.25/0.9, gates 0.35 V   2.36%        1.29 mA    trip 307 mV, over budget
pair at L = 0.5 um, W/L kept                             2.05-2.42%   1.18 mA    tails 7.5 to 14 mV at ss_cold
one side, diode 11/0.9, cross 3.5/0.15                   2.63%        1.15 mA    margins 59 and 60 mV
the same, gates 0.35 V apart                             2.22%        1.42 mA    pair 16 mV at ss_hot
the same, twice the area and current                     2.10%        1.52 mA    over the power budget
one side, cross devices 4.375/0.25                       2.67%        1.10 mA    trip 231 mV at ss_hot
one side, cross devices 3.6/0.25 (built)                 2.58%        1.22 mA    margins 62.7 and 58.5 mV
=======================================================  ===========  =========  ===========================

The width sigma stayed near 13 to 14 mV in absolute terms through every
change that kept the current. Only a larger trip or a larger replica at the
same current density moved it, and both cost current that the 3.4 mW budget
does not hold. A longer pair tilts the trip up where it is cold, which takes
the tails out of saturation at ss_cold. The longer cross devices tilt the
trip down where devices are slow and hot (231 to 281 mV from ss_hot to
ff_cold for 4.375/0.25), which narrows the limit cycle's corner spread, and
their W sets the trip. The built replica is one comparator side with a
four-times-area diode and cross devices at L = 0.25 um.

10.4 Width-to-frequency ratio
-----------------------------

A first 30-sample loop run at ss_hot, on an earlier replica (cross devices
3.5/0.15) in a scratch 3.6 us record measured from 2 us, gave an f0 sigma of
2.53% against a width sigma of 2.66% at ss_hot on the schematic, and two of
its samples had fewer than five periods in the window. With the
comparator's and the replica's mismatch switched off the rest of the loop
gave 0.43%. The built design in the bench's own 4 us record gave 1.64% at tt,
1.69% at ss_hot and 1.49% at ff_cold, about 0.6 of its width sigma at tt
(2.58%), so the scratch record's figure is not trusted: its slow samples had
not settled.

10.5 Latch diodes in the cross devices' island
----------------------------------------------

The layout script drew the diodes inside the latch island, which joins
fingers of one W and L only. At L = 0.45 um the island split into pieces, the
gate bars no longer met, and LVS found x and y in four pieces with a li.3
spacing fault. The diodes are now islands of their own beside the cross
devices, an outer island carries a neighbour's bar to its far edge, a
diode's drain column meets its own bar, and the fourteen cross fingers take
single-finger ABBA order.

10.6 Delay with the long diodes and the tilt
--------------------------------------------

The extracted comparator gave 2.87 to 2.97 ns at ss_hot as the replica's
cross devices changed, against 2.20 ns on the schematic. A scratch deck with
the extraction's wiring capacitance on the schematic put 0.32 ns of the
difference on x and y, 0.33 ns on the output stages' nodes and 0.09 ns on
the pair sources. The delay goes about as the trip to the power -1.5 at a
fixed replica, because the tail current grows as the square of the trip, so
a trip tilted down at ss_hot costs delay there. Wider output stages and lvt
buffers gained nothing on the schematic with the wiring added. The replica's
cross devices set the trip at about 250 mV at ss_hot, where the drawn loop
gives 2.88 ns.

10.7 Tail fingers and latch-up
------------------------------

Tail halves drawn in 48 um fingers between two n-well taps failed Magic's
LU.3 rule (p-diffusion within 15 um of an n-tap) at 42 places. The tails stay
in 24 um fingers, and fewer of them: 30 a half at 720 um.

10.8 Extraction and simulation time
-----------------------------------

With the bias generator drawn and extracted, one 4 us limit_cycle record at tt
took 117 s against 77 s before, because every drawn finger is a device. The
tail halves at 960 um in 40 fingers a half added 40 more devices to the
comparator. The tails went back to 720 um (30 fingers a half, the replica's
tails 8 fingers of 90 um), the error amplifier and the pull-up to one finger
each.

10.9 Replica loop margin once drawn
-----------------------------------

The drawn bias generator gave the replica loop 51.6 degrees at ss_cold
against 56.6 on the schematic. Spacing drain_a and amp_drain apart and
narrower source and drain strips recovered part of it. A dominant pole of
twice the area gave 59.6 degrees but slowed the start to 2.6 us at ss_hot,
and a longer loop resistor lowered the margin (43.7 degrees with twice the
length). The second pole was the error amplifier's gate on drain_a, three
10 um fingers. One 10 um finger gave 61.3 to 63.8 degrees with the first
dominant pole, and raised drain_a by about 40 mV, which lowered the trip by
2.5%. The replica's cross devices went from 4.0 to 3.6 um to restore it.

10.10 OTA margins at the hot crossings
--------------------------------------

The two causes of note 9.17 were separated by printing gm5, the Miller zero
resistor and the CMFB's lag network at each crossing. At ff_hot_low the zero
resistor (614 ohm) was below 1/gm5 (806 ohm), a right-half-plane zero at
156 MHz against a 49.5 MHz crossing. With low R and C the CMFB's lag zero
rose to 1.6 MHz. The zero resistor alone at four lengths never moved the CMFB
margin beyond 55.4 degrees, and no lag network change moved the differential
margin. The second stage now runs at 12 units with a 1.11 kohm zero resistor
at tt, and the lag network at 13.4 kohm and 16.3 pF puts the lag zero at
0.73 MHz. At the crossings the two margins are at least 61.8 and 59.3
degrees, and the OTA draws 78 uA less. A second stage at 12 units with the
old zero resistor gave 47.4 degrees at ff_hot_low, and a zero resistor of
6.4 um gave 47.6 degrees at ss_cold, where the crossing rose to 243 MHz.

10.11 Start-up records with an idle circuit
-------------------------------------------

The start-up decks held the whole loop and the bias generator alone in one
simulation, each idle while the other ran, and the idle circuit still cost
every time step. Each is now a deck of its own, run one after the other by
``measure.decks``, which cut the bench from 484 to 156 CPU seconds at tt.

10.12 Loop records that end before the loop settles
---------------------------------------------------

The limit cycle settles more slowly at ss_hot than before (the startup row
reads 2.3 us there against 1.4 us for the first turned-over design), and the
cause was not separated. In the shortened 4 us record, which measures from 2 us, the
periods at ss_hot were still rising by 1% at 2.4 us, and the record's figure
came out 0.4% (dominant pole as built) to 0.6% (twice the area) below the
loop's final frequency. The record was not lengthened, for the time of the
run, so f0 at ss_hot reads about 0.4% low.

10.13 Layout fault no longer built
----------------------------------

The planted layout fault ties a cross device's gate to its own drain. With
the diodes in islands of their own, the patched script took the gate bars
from the cross devices' island alone, found no bar for y and stopped with a
KeyError, so the comparator configuration's fault check failed as an error
in a clean-clone run. The bars now follow the gates of every island in the
row, main island first. The unpatched core draws the same layout as before,
and the patched copy builds and fails LVS.

10.14 Model fault patch on the drawn DAC
----------------------------------------

The model fault shortened both Rdac resistors in the DAC's schematic. Once the
DAC was drawn, that netlist's junction figures and comments changed, the
patch no longer applied, and the clean-clone run on commit 33e3c2c reported
the fault as an error. A schematic change alone would not have reached the
simulation either, because every bench now runs the extracted DAC. The patch
now enters the short length in the schematic and in the layout script alike,
and the fault rebuilds the DAC's layout. On a patched copy, signoff sim of
model_zero extracted Rdac at 1.15 kohm (tt) and gave model frequencies of
15.7 to 26.1 MHz.

10.15 First checks of the drawn bias generator and DAC
------------------------------------------------------

The DAC's first LVS failed on its estimated wire capacitors, which are ideal
elements; they left the schematic once the DAC was drawn. The bias
generator's first DRC found side-tap contacts overlapping the bottom rail's
contacts, the 0.08 um li and met1 gap that moving them left, and 0.29 um
source and drain strips beside 0.15 um gates, which now keep 0.48 um. Its
first drawing gave the replica loop 50.9 degrees at tt, from 4 to 12 fF of
coupling between the long drain_a and amp_drain wires, and rows rearranged
to space them apart gave 55.8 degrees before the error amplifier's change of
note 10.9. The replica pair keeps 4 um fingers, because 8 um fingers moved
the comparator's trip from 259 to 271 mV at tt through the model bins.

10.16 Record lengths
--------------------

A 3 us limit_cycle record measured from 1.5 us moved the offset at tt by
0.29 mV against the 6 us record, because the offset still drifts by about
0.1 mV a microsecond in the first microseconds, so the records are 4 us
measured from 2 us. Linearity windows under 3 us held fewer than five
periods at plus or minus 0.3 V at ss_hot and failed there, so those records
are 5 us measured from 2 us. A start-up deck that chose its circuit with
``.if`` blocks stopped ngspice at tt, where the corner's resistor parameters
leave some unused resistor models of the kit undefined, and the decks were
split into files of their own instead (note 10.11).
