* ------------------------------------------------------------------------------
* cleduty_testsw.spice    Input test switch to common mode
* ------------------------------------------------------------------------------
*
* The series gates open in test mode and the shunt gates tie the Rin ends to
* vcm. A shunt alone cannot short a pin driven through 100 ohm, so both are
* needed. The series gates are wide because at ss_cold and 1.62 V neither half
* is strongly on at 0.9 V, and their Ron adds to Rin.

.subckt cleduty_testsw inp inn outp outn vcm en vdd vss

* ==============================================================================
* Enable inverter
* ==============================================================================

XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1

* ==============================================================================
* Series gates, closed in normal operation
* ==============================================================================

* lvt both, pins swing 0.65 to 1.15 V
XMSNP inp enb outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 mult=1 m=1
XMSPP inp en outp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 mult=1 m=1
XMSNN inn enb outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 mult=1 m=1
XMSPN inn en outn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=100 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38 mult=1 m=1

* ==============================================================================
* Shunt gates to vcm, closed in test mode
* ==============================================================================

* carry only the Rin current at vcm, a quarter of the series size
XMHNP outp en vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 mult=1 m=1
XMHPP outp enb vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 mult=1 m=1
XMHNN outn en vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 mult=1 m=1
XMHPN outn enb vcm vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 mult=1 m=1

.ends cleduty_testsw
