* ------------------------------------------------------------------------------
* cleduty.spice    Cleduty modulator top level and loop
* ------------------------------------------------------------------------------
*
* cleduty_loop keeps the OTA's output drains (drvp, drvn) apart from the
* integrator outputs so that a loop probe can be placed between them. The
* product top ties them together and adds nothing else.

* ==============================================================================
* Product top
* ==============================================================================

.subckt cleduty inp inn vcm vrefp vrefn iref test_en pwm vdd vss
XLOOP inp inn vcm vrefp vrefn iref test_en pwm pwmb vgp vgn outp outn outp outn vdd vss cleduty_loop
.ends cleduty

* ==============================================================================
* Modulator loop
* ==============================================================================

.subckt cleduty_loop inp inn vcm vrefp vrefn iref test_en pwm pwmb vgp vgn drvp drvn outp outn vdd vss

* test switch
XSW inp inn rinp rinn vcm test_en vdd vss cleduty_testsw

* Rin: 7.9 kohm of poly, the series gate makes 8 kohm; the four resistors
* are most of the integrator's noise, so R is low and C large
XRINP rinp vgp vss sky130_fd_pr__res_high_po w=1 l=23.7 mult=1
XRINN rinn vgn vss sky130_fd_pr__res_high_po w=1 l=23.7 mult=1

* C: 9.4 pF in four 34.2 um units, top plate on the virtual ground; with 8 kohm
* it centres the limit cycle between its limits
XCP vgp outn sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2 mult=4 m=4
XCN vgn outp sky130_fd_pr__cap_mim_m3_1 w=34.2 l=34.2 mult=4 m=4

* integrator amplifier, output common mode from the bias divider
XOTA vgp vgn drvp drvn outp outn vocm vrefp bias_ota vdd vss cleduty_ota

* comparator, its buffer drives pwm and the DAC alike
XCMP outp outn pwm pwmb bias_cmp vdd vss cleduty_comparator

* feedback DAC
XDAC pwm pwmb vrefp vrefn vgp vgn vdd vss cleduty_dac

* bias generator
XBIAS iref vrefp vrefn bias_ota bias_cmp vocm replica_gate replica_gate vdd vss cleduty_bias

* ==============================================================================
* Estimated wire loads
* ==============================================================================

* virtual grounds, about 40 um of metal 2 between Rin, Rdac, C and the OTA
CWVP vgp vss 8f
CWVN vgn vss 8f
* integrator outputs to the comparator, about 60 um
CWOP outp vss 12f
CWON outn vss 12f
* pwm to the pin and the DAC, about 100 um
CWPWM pwm vss 20f
CWPWMB pwmb vss 20f

.ends cleduty_loop
