* ------------------------------------------------------------------------------
* cleduty_dac.spice    One-bit resistive feedback DAC
* ------------------------------------------------------------------------------
*
* Each side is an inverter fed from the references, so the DAC current edges
* follow d and db after one gate delay. When d is high the p side pulls its
* virtual ground toward vrefn, which is the sign the loop needs. The two
* switches of a side differ in Ron, but the sides swap states together, so the
* difference reaches the integrator as common mode only.

.subckt cleduty_dac d db vrefp vrefn outp outn vdd vss

* ==============================================================================
* P side, driven by d
* ==============================================================================

* vrefp switch, lvt: only 1.15 V of gate drive, under 0.5 kohm at ss_cold
XMPP swp d vrefp vrefp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 mult=1 m=1
* vrefn switch, Ron near the vrefp switch at tt
XMNP swp d vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 mult=1 m=1
* Rdac: same poly as Rin, so the switches' Ron appears as gain error only
XRP swp outp vss sky130_fd_pr__res_high_po w=1 l=23.7 mult=1

* ==============================================================================
* N side, driven by db
* ==============================================================================

XMPN swn db vrefp vrefp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 mult=1 m=1
XMNN swn db vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 mult=1 m=1
XRN swn outn vss sky130_fd_pr__res_high_po w=1 l=23.7 mult=1

* ==============================================================================
* Estimated wire loads
* ==============================================================================

* switch node to resistor head, about 10 um of metal 1
CWP swp vss 2f
CWN swn vss 2f

.ends cleduty_dac
