.. ------------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ------------------------------------------------------------------------------

====================
Cleduty design notes
====================

Each note is a failure seen in simulation or in a check of the kit, with its
cause and the fix. Figures are from the schematic.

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

3.3 Loop gain under 1 below 1 kHz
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
ff_cold and 36 degrees of margin at ss_cold. The bias was set by device ratios
rather than by feedback.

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

5.4 Comparator noise integrated past its bandwidth
--------------------------------------------------

The comparator's input-referred density stays near 20 nV/rtHz up to 1 GHz,
because its output noise and its gain fall together. Integrated to 10 GHz this
gave 1.4 mV of trip-level noise. The noise that moves an edge is the latch-node
noise over the low-frequency gain, so measure.noise now weights every density at
the comparator input by the comparator's gain relative to 1 kHz.

6 Loop figures
==============

6.1 Limit cycle under 3.5 MHz at ss_hot
---------------------------------------

The first whole loop ran at 5.80 MHz at tt, 6.03 MHz at ff_cold, 3.80 MHz at
ss_cold and 3.20 MHz at ss_hot, a spread of 1.89. The centre is high and ss_hot
is slow by more than its RC, because the comparator's delay and trip point grow
there. The second iteration raises the trip point and recentres C.

6.2 Noise over the limit
------------------------

With the comparator's noise folded at every edge, the first loop gave 45.3 uV at
tt and 74.9 uV at ss_hot, against 45 uV. The folded trip-level noise was 37 uV
at tt and 67 uV at ss_hot. The folded part goes as the trip-level noise over Vt,
so the second iteration raises Vt from 200 to 300 mV with C cut to match and
lowers the comparator's and the OTA's broadband noise.
