* ------------------------------------------------------------------------------
* cleduty_bias.spice    OTA bias and comparator replica loop
* ------------------------------------------------------------------------------
*
* The replica is the comparator's degenerated PMOS pair and NMOS latch load,
* with its gates 0.30 V apart on taps of the reference string about the
* comparator's input common mode vocm. drain_a compares RA's current with seven
* times RB's, and the loop sets the tail bias at which the two are equal, so
* the trip point follows the reference rather than mobility. replica_gate is
* the loop's high-impedance node and holds its dominant pole, and bias_cmp is
* its filtered copy for the comparator's tail halves. vocm also sets the
* integrator's output common mode, so the replica and the comparator share one
* operating point.

.subckt cleduty_bias iref vrefp vrefn bias_ota bias_cmp vocm loop_out replica_gate vdd vss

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
* no DC. vocm sits one unit below vrefn (0.60 V), where the pair keeps its
* margin at ss_hot and the tails theirs at ss_cold. The replica's gates take
* step_high (0.75 V) and step_low (0.45 V), 0.30 V apart about vocm, which
* sets the trip point.
XRD1  vrefp     step22    vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD2  step22    step21    vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD3  step21    step20    vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD4  step20    step19    vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD5  step19    step18    vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD6  step18    step17    vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD7  step17    step16    vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD8  step16    step_high vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD9  step_high step14    vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD10 step14    vrefn     vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD11 vrefn     vocm      vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD12 vocm      step11    vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD13 step11    step10    vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD14 step10    step_low  vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD15 step_low  step8     vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD16 step8     step7     vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD17 step7     step6     vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD18 step6     step5     vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD19 step5     step4     vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD20 step4     step3     vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD21 step3     step2     vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD22 step2     step1     vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD23 step1     vss       vss sky130_fd_pr__res_high_po w=1 l=30 mult=1

* ==============================================================================
* Replica pair and latch load
* ==============================================================================

* The replica is one comparator side at its lengths and current density, so
* it draws the comparator's tail current. Its offset moves both trip points
* together and so reaches the hysteresis width twice, which is why it is no
* smaller. RB is twice RA, so that RA cannot win with both tails in triode,
* which would otherwise hold replica_gate at vss.
XRA drain_a step_low source_a vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=4.64 as=6.96 pd=34.32 ps=51.48 mult=1 m=1
XRB drain_b step_high source_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=64 nf=16 ad=9.28 as=12.76 pd=68.64 ps=94.38 mult=1 m=1

* the comparator's RDEG
XRR source_a source_b vss sky130_fd_pr__res_high_po w=4.0 l=1.3 mult=1

* replica tails, equal to the comparator's tail halves, lvt and wide for
* headroom at ss_cold; drawn in 80 um fingers, because they carry only DC
* and every extracted finger slows the loop
XMTA source_a replica_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=720 nf=8 ad=104.4 as=117.45 pd=722.32 ps=812.61 mult=1 m=1
XMTB source_b replica_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=720 nf=8 ad=104.4 as=117.45 pd=722.32 ps=812.61 mult=1 m=1

* Diode on the low side at the comparator diode's W/L but four times its
* area, because its mismatch moves both trip points. Seven diodes' worth of
* cross device on the high side, longer than the comparator's for area: it
* also tilts the trip down where devices are slow and hot, which narrows the
* limit cycle's spread over the corners.
XND drain_b drain_b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.9 W=11 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58 mult=1 m=1
XNC drain_a drain_b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=3.6 nf=1 ad=0.99 as=0.99 pd=4.65 ps=4.65 mult=7 m=7

* ==============================================================================
* Error amplifier
* ==============================================================================

* In weak inversion, so that drain_a rests near the latch's own level at the
* trip and XNC sees the latch's drain voltage. One narrow finger: its gate
* is the loop's second pole, and three 10 um fingers took the drawn loop's
* margin under 55 degrees at ss_cold.
XNG amp_drain drain_a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1

* 10 uA pull-up through a PMOS mirror; it slews replica_gate out of the
* triode state within a few us, where 1 uA took tens
XNM pbias bias_ota vss vss sky130_fd_pr__nfet_01v8 L=4 W=0.8 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 mult=1 m=1
XPM pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XPB amp_drain pbias vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 mult=1 m=1

* The loop leaves the cell at loop_out and returns at replica_gate; the
* level above joins the two, and the stability bench puts its probe between.
XRL amp_drain loop_out vss sky130_fd_pr__res_high_po w=1 l=5 mult=1

* dominant pole, to vdd so that a supply ramp leaves the tails off
XCB replica_gate vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32 mult=1 m=1

* ==============================================================================
* Tail-gate filter
* ==============================================================================

* The replica loop's own noise would move the trip point at full strength, so
* the comparator's tail gates see it through a pole near 500 kHz.
XRF replica_gate bias_cmp vss sky130_fd_pr__res_high_po w=0.35 l=60 mult=1
XCF bias_cmp vdd sky130_fd_pr__cap_mim_m3_1 w=40 l=40 mult=1 m=1

* ==============================================================================
* Start-up
* ==============================================================================

* weak pull-up, a few hundred nA
XSP start vss vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
* releases once RB's diode conducts; lvt, because drain_b rests near 0.45 V
XSN start drain_b vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* kick current out of replica_gate
XSI replica_gate start vss vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

.ends cleduty_bias
