* ------------------------------------------------------------------------------
* cleduty_bias.spice    OTA bias and comparator replica loop
* ------------------------------------------------------------------------------
*
* The replica is the comparator's degenerated pair and latch load, with its
* gates 0.3 V apart (vrefp and a tap of the vrefp - vrefn divider) at the
* comparator's input common mode vocm. drain_a compares RA's current with four
* times RB's, and the loop sets the tail bias at which the two are equal, so
* the trip point follows RDEG and the reference rather than mobility.
* replica_gate is the loop's high-impedance node and holds its dominant pole,
* and bias_cmp is its filtered copy for the comparator's tail halves. vocm also
* sets the integrator's output common mode, so the replica and the comparator
* share one operating point.

.subckt cleduty_bias iref vrefp vrefn bias_ota bias_cmp vocm vdd vss

* ==============================================================================
* OTA unit
* ==============================================================================

* the OTA mirrors this exact device; the resistor only filters the gate
XMO iref bias_ota vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XRO iref bias_ota vss sky130_fd_pr__res_high_po w=1 l=10 mult=1

* ==============================================================================
* Reference step
* ==============================================================================

* 23 equal units of 50 mV from vrefp to vss. vrefn sits 13 units up, so the
* string draws the same current above and below it and the vrefn pin carries
* no DC. vocm is one unit below vrefn; the replica's gates take step_high
* (0.75 V) and step_low (0.45 V), 0.3 V apart about vocm.
XRD1  vrefp  step21 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD2  step21 step20 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD3  step20 step19 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD4  step19 step18 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD5  step18 step17 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD6  step17 step16 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD7  step16 step15 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD8  step15 step_high vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD9  step_high step13 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD10 step13 vrefn  vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD11 vrefn  vocm   vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD12 vocm   step11 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD13 step11 step10 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD14 step10 step_low vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD15 step_low step8 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD16 step8  step7  vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD17 step7  step6  vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD18 step6  step5  vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD19 step5  step4  vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD20 step4  step3  vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD21 step3  step2  vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD22 step2  step1  vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD23 step1  vss    vss sky130_fd_pr__res_high_po w=1 l=30 mult=1

* ==============================================================================
* Replica pair and latch load
* ==============================================================================

* The replica is twice a comparator side (RA 16 um against four 2 um fingers)
* at about its current density, because its offset moves both trip points and
* so the limit-cycle frequency. RB is twice RA, so that RA cannot win with both tails in triode,
* which would otherwise hold replica_gate at the rail at ss_cold.
XRA drain_a vrefp source_a vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 mult=1 m=1
XRB drain_b step17 source_b vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 mult=1 m=1

* eight comparator RDEG lengths in series, 16 um wide for the replica's current
XRR1 source_a degeneration1 vss sky130_fd_pr__res_high_po w=16 l=6 mult=1
XRR2 degeneration1 degeneration2 vss sky130_fd_pr__res_high_po w=16 l=6 mult=1
XRR3 degeneration2 degeneration3 vss sky130_fd_pr__res_high_po w=16 l=6 mult=1
XRR4 degeneration3 degeneration4 vss sky130_fd_pr__res_high_po w=16 l=6 mult=1
XRR5 degeneration4 degeneration5 vss sky130_fd_pr__res_high_po w=16 l=6 mult=1
XRR6 degeneration5 degeneration6 vss sky130_fd_pr__res_high_po w=16 l=6 mult=1
XRR7 degeneration6 degeneration7 vss sky130_fd_pr__res_high_po w=16 l=6 mult=1
XRR8 degeneration7 source_b vss sky130_fd_pr__res_high_po w=16 l=6 mult=1

* 80 um a side, so the comparator's 56 um tail halves carry 0.7 of the
* replica's current
XMTA source_a replica_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 mult=1 m=1
XMTB source_b replica_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=80 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6 mult=1 m=1

* diode on the low side, four diodes' worth of cross device on the high side,
* at the comparator loads' length and current density
XPD drain_b drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=1 m=1
XPC drain_a drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 mult=4 m=4

* ==============================================================================
* Error amplifier
* ==============================================================================

* wide and in weak inversion, so that drain_a rests a few hundred mV below vdd
* like x at the comparator's trip and XPC sees the latch's drain voltage
XPG amp_drain drain_a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1

* 1 uA pull-down, a tenth of the OTA unit current
XNB amp_drain bias_ota vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=1 m=1

* stability bench opens the loop across this resistor
XRL amp_drain replica_gate vss sky130_fd_pr__res_high_po w=1 l=5 mult=1

* dominant pole, in parallel with the comparator and replica tail gates
XCB replica_gate vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1 m=1

* ==============================================================================
* Tail-gate filter
* ==============================================================================

* The replica loop's own noise would move the trip point at full strength, so
* the comparator's tail gates see it through a pole near 500 kHz.
XRF replica_gate bias_cmp vss sky130_fd_pr__res_high_po w=0.35 l=270 mult=1
XCF bias_cmp vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 mult=1 m=1

* ==============================================================================
* Start-up
* ==============================================================================

* weak pull-up, a few hundred nA
XSP start vss vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
* releases once the tail gate passes its threshold
XSN start replica_gate vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* kick current into replica_gate
XSI vdd start replica_gate vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

.ends cleduty_bias
