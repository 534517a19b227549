* ------------------------------------------------------------------------------
* cleduty_bias.spice    OTA bias and comparator replica loop
* ------------------------------------------------------------------------------
*
* The replica is half of the comparator's latch held at its trip point. RA and
* RB see a step of 0.4 (vrefp - vrefn), RB's side has the diode load and RA's
* side the cross-coupled load, and the loop sets the tail current at which
* drain_a sits where the latch would regenerate. The comparator tail mirrors
* the replica tail.

.subckt cleduty_bias iref vrefp vrefn bias_ota bias_cmp vdd vss

* ==============================================================================
* OTA unit
* ==============================================================================

* the OTA mirrors this exact device; the resistor only filters the gate
XMO iref bias_ota vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XRO iref bias_ota vss sky130_fd_pr__res_high_po w=1 l=10 mult=1

* ==============================================================================
* Reference step
* ==============================================================================

* ten equal units, tap four units below vrefp
XRD1 vrefp step1 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD2 step1 step2 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD3 step2 step3 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD4 step3 tap vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD5 tap step5 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD6 step5 step6 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD7 step6 step7 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD8 step7 step8 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD9 step8 step9 vss sky130_fd_pr__res_high_po w=1 l=30 mult=1
XRD10 step9 vrefn vss sky130_fd_pr__res_high_po w=1 l=30 mult=1

* ==============================================================================
* Replica loop
* ==============================================================================

* replica pair, one comparator finger a side
XRA drain_a vrefp replica_source vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XRB drain_b tap replica_source vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* half of one comparator side: a diode finger and four cross fingers
XPD drain_b drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XPC drain_a drain_b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4

* second stage, near threshold so that drain_a rests where the latch regenerates
XPG amp_drain drain_a vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=4 m=4

* stability bench opens the loop across this resistor
XRL amp_drain bias_cmp vss sky130_fd_pr__res_high_po w=1 l=5 mult=1

* diode at about a fortieth of the replica tail, which keeps XPG near threshold
XMD bias_cmp bias_cmp vss vss sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
* replica tail, half the comparator tail
XMT replica_source bias_cmp vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=10 m=10

* dominant pole
XCC drain_a vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mult=1 m=1

* ==============================================================================
* Start-up
* ==============================================================================

* weak pull-up, a few hundred nA
XSP start vss vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 mult=1 m=1
* releases once the tail gate passes its threshold
XSN start bias_cmp vss vss sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
* kick current into the tail mirror diode
XSI vdd start bias_cmp vss sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

.ends cleduty_bias
