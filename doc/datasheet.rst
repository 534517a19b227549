.. ------------------------------------------------------------------------------
.. datasheet.rst    Cleduty APWM front end datasheet
.. ------------------------------------------------------------------------------

==================================================
Cleduty low-noise APWM front end for SKY130
==================================================

1 Description
=============

Cleduty is an asynchronous sigma-delta modulator, also called an asynchronous
pulse-width modulator (APWM), for the digital controller of a buck converter.
It encodes a differential voltage error as the duty cycle of the pulse train
``pwm``, so the controller handles edges only. With no clock the loop
oscillates at its limit cycle, near 5 MHz at zero input, and the duty follows
D = 1/2 + Vin / 1 V over a full scale of plus or minus 0.5 V at 0.9 V common
mode. The frequency falls with the input as f = f0 (1 - (Vin / 0.5 V)^2).

The loop is first order. The input drives an active-RC integrator (a fully
differential two-stage Miller OTA with continuous-time common-mode feedback,
res_high_po resistors and MIM capacitors) through Rin. A 1-bit resistive DAC
switched between vrefp and vrefn returns the full scale through Rdac, and a
hysteresis comparator closes the loop. The comparator is a degenerated
pfet_01v8_lvt pair between PMOS tail halves, driving an NMOS latch load (long
diodes for matching, short cross-coupled devices for speed) and an inverter
buffer. The buffer drives both ``pwm`` and the DAC, so the DAC
current edges follow the ``pwm`` edges. A bias generator fed by ``iref`` holds
the comparator's trip point through a replica loop. The integrator's output
common mode is 0.60 V, a tap of a reference string that runs from vrefp
through vrefn to vss at one unit current, so the string draws no DC current
through the vrefn pin. A transmission-gate test switch ties
the integrator input to ``vcm`` for production test, and a SystemVerilog
controller (``cleduty_counter``) counts the periods and the high time of
``pwm`` on the tester's 100 MHz clock.

The block diagram below shows the signal path.

::

    inp ─ sw ─┬─ Rin ─┬─────────┬── C ──┐
              │       │  ┌─────┐│       │
          shunt vcm   ├──┤ OTA ├┴───────┼── outp ─┐  ┌────────────┐ pwm
              │       ├──┤CMFB ├┬───────┼── outn ─┴─►│ comparator ├──┬──►
    inn ─ sw ─┴─ Rin ─┤  └─────┘│       │            │  + buffer  │  │
                      │         └── C ──┘            └────────────┘  │
                      └──── Rdac ◄── DAC (vrefp, vrefn) ◄─ pwm, pwmb ┘

2 Pins
======

The analog IP has the pins below. The controller's pins follow in section 6.

===========  ===========  =============================================================
pin          direction    function
===========  ===========  =============================================================
inp, inn     analog in    differential input, 0.9 V common mode, plus or minus 0.5 V
                          full scale
vcm          analog in    0.9 V reference that the test switch ties the input to
vrefp        analog in    1.15 V DAC reference, also the OTA's cascode bias
vrefn        analog in    0.65 V DAC reference
iref         analog in    10 uA reference current into the pin
test_en      digital in   1 opens the series gates and ties the modulator input to vcm
pwm          digital out  pulse train, D = 1/2 + Vin / 1 V, drives one standard-cell
                          input
vdd, vss     supply       1.62 to 1.98 V, 0 V
===========  ===========  =============================================================

3 Operating conditions
======================

Every figure in section 4 holds over the conditions below.

=====================================  =============  ======
condition                              range          unit
=====================================  =============  ======
supply vdd                             1.62 to 1.98   V
junction temperature                   -40 to 125     C
input common mode                      0.9            V
differential input, full scale         -0.5 to 0.5    V
differential input, characterised      -0.3 to 0.3    V
vrefp, vrefn                           1.15, 0.65     V
iref                                   10             uA
input source resistance, per side      0 to 100       ohm
test clock                             100            MHz
=====================================  =============  ======

The sign-off corners pair slow devices with high resistor and capacitor
values and fast devices with low ones, because the limit-cycle frequency goes
as 1/RC. The four corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 125 C, R and
C high), ff_cold (1.98 V, -40 C, R and C low) and ss_cold (1.62 V, -40 C, R
and C high).

Every bench drives ``inp`` and ``inn`` through 100 ohm per side. A source
resistance adds to Rin, so a lower one raises the duty gain by up to about
1.2%. Through 1 milliohm per side, a ``signoff sim`` of the linearity bench at
tt on commit 3e48d18 (drawn blocks extracted) read 0.48% FS for
transfer_corners, against 0.12% FS through 100 ohm.

4 Electrical characteristics
============================

The table below gives every row of the specification and the project's own
rows, as ``signoff run`` measured them in the run of ``bash .ci/run`` on a
clean clone of commit 33e3c2c (2026-12-21, 15:04 to 15:44 UTC). The
comparator, the bias generator and the DAC are simulated as their extracted
layouts (capacitance only) in every bench, the OTA and the test switch as
their schematics, all in ngspice at the corners named. Where a row spans corners, the figure gives its least and greatest
values and the corners where they occur. The table is written by
``doc/results.py`` from that run's reports.

.. include:: results_table.rst

Every row is met. The mismatch samples spread f0 by 1.64% (sigma) at tt,
1.69% at ss_hot and 1.49% at ff_cold. That run's planted model fault did not
run, because its patch no longer applied to the DAC's netlist, and the patch
was rewritten after it (section 1 of the README). A second clean-clone run
on commit ce1ce6e caught all four faults and gave the same figures, and so
did a third on commit 3e48d18, which changed only documents.

The comparator delay is taken for a step from 100 mV short of the trip point
(read on a slow ramp) to 10 mV beyond it, through 500 ohm per side, from the
moment the input crosses the trip point to ``pwm`` at half supply. A step
from further away, such as from the centre of the hysteresis, takes longer
and misses the 3 ns limit at ss_hot.

5 Typical characteristics
=========================

The curves below are drawn by ``doc/plots.py`` from the tt records of the run
named in section 4, with the drawn blocks extracted, and the layouts by
``doc/layout_plot.py`` from the GDS files that the scripts in ``layout/``
write.
``make plots`` draws them again from ``signoff sim`` runs at tt.

.. figure:: transfer_tt.png

   Duty and its error from the ideal transfer against DC input, transistors.

.. figure:: frequency_tt.png

   Limit-cycle frequency against DC input, transistors, with the ideal
   f0 (1 - (Vin/Vfs)^2) through the zero-input point.

.. figure:: limit_cycle_tt.png

   Zero-input limit cycle: ``pwm`` and the DAC's p-side switch node.

.. figure:: noise_tt.png

   Input-referred noise density from .noise. The comparator's part is shaped
   by the integrator's inverse gain and shown without the folding of its
   wideband noise, which the noise figure in section 4 includes.

.. figure:: comparator_layout.png

   Comparator core as drawn by ``layout/cleduty_comparator.py``.

.. figure:: bias_layout.png

   Bias generator as drawn by ``layout/cleduty_bias.py``: the reference
   string at the bottom, the two MIM capacitors beside it, the replica's tails
   at the top.

.. figure:: dac_layout.png

   DAC as drawn by ``layout/cleduty_dac.py``, its two sides mirrored about
   the centre line.

6 Test mode
===========

6.1 Procedure
-------------

A production tester checks each part through the controller
``cleduty_counter`` on the tester's 100 MHz clock. In test mode the series
gates open and the shunt gates tie the modulator input to ``vcm``, so the
loop sees a shorted input whatever the source on ``inp`` and ``inn`` does.
The tester runs two windows, each from its own ``start``, with inp - inn
driven to +0.3 V in one and to -0.3 V in the other, at 0.9 V common mode and
through at most 100 ohm per side.

1. Apply the supply, the references and ``iref``, hold ``rst_n`` low, and run
   the 100 MHz clock.
2. Release ``rst_n`` and wait until the loop has started (the startup row of
   section 4).
3. Drive inp - inn to +0.3 V.
4. Raise ``start``. The controller raises ``test_en``, waits 256 clock cycles
   for the loop to settle on the shorted input, and then counts over WINDOW
   clock cycles (2048 in the product).
5. Wait for ``done``. The controller drops ``test_en`` at the same edge.
6. Read ``period_count`` and ``high_count`` and compare them with the pass
   window of section 6.3.
7. Drop ``start``, drive inp - inn to -0.3 V, and repeat steps 4 to 6.

A good part reads a duty of 1/2 within the pass window in both windows, and
it passes only when both windows pass. A series gate that stays closed lets
the driven source reach the integrator and moves the duty out of the window
in at least one of them. A single window spanning both polarities would
average such a duty back to 50%, which is why each polarity is counted from
its own ``start``. A shunt gate that stays open is not caught, because the
open series gates keep the source away, and it does no harm in normal
operation, where the shunts are open.

6.2 Controller pins and registers
---------------------------------

The controller has the pins below. ``pwm`` passes a two-flop synchroniser
before either counter.

=============  =========  ====  =======================================================
pin            direction  bits  function
=============  =========  ====  =======================================================
clk            in         1     100 MHz test clock
rst_n          in         1     asynchronous reset, active low, released on the clock
start          in         1     a rising edge starts a measurement when none is running
pwm            in         1     modulator output, asynchronous to clk
test_en        out        1     high from start to done, drives the IP's test_en pin
done           out        1     high once the window has ended, until the next start
period_count   out        10    rising pwm edges in the window, saturating
high_count     out        12    clock cycles with pwm high in the window, saturating
=============  =========  ====  =======================================================

6.3 Pass window
---------------

A part passes when both registers lie in the window below in both of its
windows. The limit cycle of a part within the specification runs at 3.5 to
7 MHz, so ``period_count`` lies within WINDOW times 3.5 MHz / 100 MHz to
WINDOW times 7 MHz / 100 MHz. The production window of 2048 cycles rounds
these limits inward (71.68 up to 72, 143.36 down to 143). Because a window
can count one edge more or less than WINDOW times f / 100 MHz, depending on
where the first edge falls, a part within one count outside 3.5 to 7 MHz can
still pass, and one within one count inside can fail. The testmode bench's
window of 256 cycles rounds them outward (8.96 down to 8, 17.92 up to 18), so
that no design inside the specification fails on the count's phase, and the
bench also holds both registers to the counts of the sampled ``pwm`` edges.
The duty of a shorted part is 1/2, but when the limit cycle lies within a few
kHz of 100 MHz / n every edge meets the same clock phase, and a window that
ends inside a period adds up to a quarter of one. The window for ``high_count`` therefore allows
one count per counted period and a quarter period besides.

=============  ==========================================  ============  ==========
register       pass window                                 WINDOW 2048   WINDOW 256
=============  ==========================================  ============  ==========
period_count   3.5 to 7 MHz over WINDOW cycles, rounded    72 to 143     8 to 18
               inward at 2048 and outward at 256
high_count     WINDOW/2 plus or minus (period_count +      1024 +- 108   128 +- 19
               WINDOW / (4 period_count) + 1)              at 5 MHz      at 5 MHz
=============  ==========================================  ============  ==========

The test mode does not screen the input offset. The ``high_count`` window
spans about plus or minus 53 mV of offset at 5 MHz in 2048 cycles, so the
offset is covered by the mismatch run of section 4 instead.

7 Noise
=======

The noise figures are estimates from .noise, because ngspice has no periodic
noise analysis and its devices make no noise in a transient. The integrator is
linearised with its DAC held and its input at the full scale that cancels it,
and its output noise is referred to the input through its own gain. The
comparator's noise is referred to its differential input. With the
integrator's noise above the limit-cycle frequency, it is sampled at every
edge, folded and shaped by the integrator's inverse gain. The input_noise row
folds it at twice 3.5 MHz, the lowest zero-input frequency that the
specification allows. The input_noise_range row folds it at twice 2.24 MHz,
the lowest limit-cycle frequency at plus or minus 0.3 V (3.5 MHz times
1 - 0.6^2). Both limits are 45 uV. The two parts are added in power over
1 kHz to 500 kHz, and the noise bench prints the comparator's largest noise
contributors.

8 Model
=======

``model/cleduty_apwm.va`` is a continuous-time Verilog-A model of the loop,
compiled by OpenVAF. It holds the integrator with the OTA's finite gain and
gain-bandwidth, the DAC levels through Rdac, and the comparator as a fast
bistable state equation with its two trip points and delays. Every parameter
is taken at the same corner from block benches, and the model's limit-cycle
frequency is compared with the transistors at -0.3, 0 and 0.3 V (the
model_agreement row). Long records, such as the SNDR of a tone, use the model.

The table below gives the parameters at tt from the model_zero bench of the
run named in section 4.

==========================================  ============  =======================
parameter                                   value at tt   block run
==========================================  ============  =======================
Rin with its series test gate (r_in)        8.14 kohm     switch and resistor .op
Rdac (r_dac)                                8.08 kohm     DAC .op
DAC switch node on vrefp, vrefn             1.142, 0.654  DAC .op under load
                                            V
integrating capacitor (c_int)               9.44 pF       MIM .ac at 1 MHz
other virtual-ground capacitance (c_vg)     0.62 pF       held integrator .ac
OTA DC gain (a0)                            105.5 dB      held integrator .ac
OTA gain-bandwidth with its loads (gbw)     69.3 MHz      held integrator .ac
output common mode (vocm)                   0.601 V       held integrator .op
comparator trip points (trip_hi, trip_lo)   +273.0,       slow ramps, vocm common
                                            -273.0 mV     mode
delay to the DAC switch nodes, rise, fall   1.90, 1.94    ramps at the loop's
                                            ns            slope (6.0 mV/ns)
==========================================  ============  =======================

The model's own zero-input frequency is 4.03 (ss_hot) to 6.15 MHz (ff_cold),
5.06 MHz at tt, and it agrees with the transistor loop within 2.03% at every
corner. On a 100 kHz tone at -6 dBFS it gives 81.8 dB of SNDR over 500 kHz at
tt, taken from the exact edge times of 100 us of record with a
Blackman-Harris window.

9 Controller implementation
===========================

The controller is synthesised and routed by the PDK's stock OpenROAD flow on
sky130hd (``flow/run.sh``) at a 10 ns clock with a 5% timing derate. The
kit has no Liberty at 1.62 V and 125 C or at 1.98 V, so the flow times the
nearest corners, ss_100C_1v60 and ff_n40C_1v95. The table below gives the
routed figures of the run named in section 4.

=====================================  =============
figure                                 value
=====================================  =============
cells after synthesis                  206
worst setup slack, slow corner         4.39 ns
worst setup slack, fast corner         4.81 ns
worst hold slack, slow corner          0.234 ns
worst hold slack, fast corner          0.110 ns
routing and antenna violations         0
=====================================  =============

``pwm``, ``start`` and ``rst_n`` are asynchronous to ``clk`` and each enters
through two flops, so they carry a 5 ns bound on their wire and no hold check.
