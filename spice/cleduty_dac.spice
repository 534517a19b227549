* ------------------------------------------------------------------------------
* cleduty_dac.spice    One-bit resistive feedback DAC
* ------------------------------------------------------------------------------
*
* Each side is an inverter fed from the references, so the DAC current edges
* follow d and db after one gate delay. When d is high the p side pulls its
* virtual ground toward vrefn, which is the sign the loop needs. The two
* switches of a side differ in Ron, but the sides swap states together, so the
* difference reaches the integrator as common mode only. The drawn DAC
* carries the wiring, so this schematic has no estimated wire loads.

.subckt cleduty_dac d db vrefp vrefn outp outn vdd vss

* ==============================================================================
* P side, driven by d
* ==============================================================================

* vrefp switch, lvt: only 1.15 V of gate drive, under 0.5 kohm at ss_cold
XMPP swp d vrefp vrefp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=7.68 as=9.6 pd=35.84 ps=44.8 mult=1 m=1
* vrefn switch, Ron below the vrefp switch's at every corner
XMNP swp d vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=2.88 as=5.76 pd=12.96 ps=25.92 mult=1 m=1
* Rdac: same poly as Rin, so the switches' Ron appears as gain error only
XRP swp outp vss sky130_fd_pr__res_high_po w=1 l=23.7 mult=1

* ==============================================================================
* N side, driven by db
* ==============================================================================

XMPN swn db vrefp vrefp sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 nf=8 ad=7.68 as=9.6 pd=35.84 ps=44.8 mult=1 m=1
XMNN swn db vrefn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 nf=2 ad=2.88 as=5.76 pd=12.96 ps=25.92 mult=1 m=1
XRN swn outn vss sky130_fd_pr__res_high_po w=1 l=23.7 mult=1

.ends cleduty_dac
