* ------------------------------------------------------------------------------
* cleduty_comparator.spice    Hysteresis comparator with complementary buffers
* ------------------------------------------------------------------------------
*
* The cross-coupled loads are four times the diode loads, which sets the
* hysteresis. cleduty_bias holds half a copy of this latch at its trip point
* with a 0.2 V input step, and the tail here mirrors that replica's tail, so the
* trip point follows the reference and not the mobility. Both buffer chains
* start from identical stages on the two latch nodes and end in equal drivers.

.subckt cleduty_comparator inp inn out outb bias vdd vss

* ==============================================================================
* Input pair and tail
* ==============================================================================

* two fingers a side, each matched to the replica's unit finger
XM1A x inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XM1B x inp tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XM2A y inn tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XM2B y inn tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1

* twice the replica tail, long against the replica's lower drain voltage
XM0 tail bias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=20 m=20

* ==============================================================================
* Positive-feedback load
* ==============================================================================

* diode loads, short for a low Vsg at ss_cold
XM3 x x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XM4 y y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2

* cross-coupled pair, four times the diode: the hysteresis ratio
XM5 x y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8
XM6 y x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=8 m=8

* ==============================================================================
* Current-comparing output stages
* ==============================================================================

* out side: x copy against a mirrored y copy
XM7 rail_p x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XM8 mirror_y y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XM9 mirror_y mirror_y vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XM10 rail_p mirror_y vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* outb side, the same stage with x and y swapped
XM11 rail_n y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XM12 mirror_x x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XM13 mirror_x mirror_x vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XM14 rail_n mirror_x vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* ==============================================================================
* Buffer chains
* ==============================================================================

* out chain: a small first inverter on the current-limited stage, then the
* driver for about 130 fF of DAC switch gates
XM15 drive_p rail_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XM16 drive_p rail_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XM17 out drive_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XM18 out drive_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4

* outb chain, identical
XM19 drive_n rail_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1 m=1
XM20 drive_n rail_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XM21 outb drive_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=2 m=2
XM22 outb drive_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=4 m=4

* ==============================================================================
* Estimated wire loads
* ==============================================================================

* latch nodes, about 20 um of metal 1 across the loads
CWX x vss 3f
CWY y vss 3f
* tail, about 15 um
CWT tail vss 2f

.ends cleduty_comparator
