* ------------------------------------------------------------------------------
* cleduty_ota.spice    Fully differential Miller OTA with CMFB
* ------------------------------------------------------------------------------
*
* The CMFB senses only at senp and senn, so a loop probe can sit between the
* output drains and the integrator outputs. Its error amplifier drives the
* first-stage load gates through a diode the size of one load, so the
* common-mode loop adds only that diode's pole to the differential path's.

.subckt cleduty_ota inp inn outp outn senp senn vocm bias vdd vss

* ==============================================================================
* First stage
* ==============================================================================

* lvt pair for headroom at 0.9 V input; 100 um2 each for flicker and a 0.8 mV pair sigma
XM1  stage1p inp      tail    vss sky130_fd_pr__nfet_01v8_lvt L=1   W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 mult=1 m=1
XM2  stage1n inn      tail    vss sky130_fd_pr__nfet_01v8_lvt L=1   W=100 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 mult=1 m=1
* tail, 80 uA from eight bias units
XMT  tail    bias     vss     vss sky130_fd_pr__nfet_01v8     L=2   W=4   nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58   mult=8 m=8
* loads at W/L 10: gm a quarter of the pair's, so their noise and offset stay small
XM3  stage1p loadgate vdd     vdd sky130_fd_pr__pfet_01v8_lvt L=2   W=20  nf=4  ad=2.9  as=4.35 pd=21.16 ps=31.74  mult=1 m=1
XM4  stage1n loadgate vdd     vdd sky130_fd_pr__pfet_01v8_lvt L=2   W=20  nf=4  ad=2.9  as=4.35 pd=21.16 ps=31.74  mult=1 m=1

* ==============================================================================
* Second stage
* ==============================================================================

* short lvt device for 0.75 mS at 80 uA, second pole clear of the 50 MHz crossing
XM5  outp    stage1p  vdd     vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40  nf=8  ad=5.8  as=7.25 pd=42.32 ps=52.9   mult=1 m=1
XM6  outn    stage1n  vdd     vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=40  nf=8  ad=5.8  as=7.25 pd=42.32 ps=52.9   mult=1 m=1
* 80 uA sinks, four times the integrator's peak signal current
XM7  outp    bias     vss     vss sky130_fd_pr__nfet_01v8     L=2   W=4   nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58   mult=8 m=8
XM8  outn    bias     vss     vss sky130_fd_pr__nfet_01v8     L=2   W=4   nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58   mult=8 m=8

* ==============================================================================
* Miller compensation
* ==============================================================================

* 2 kohm, above 1/gm of the second stage, moves the zero into the left half plane
XRZP stage1p millerp  vss sky130_fd_pr__res_high_po w=1 l=5 mult=1
XRZN stage1n millern  vss sky130_fd_pr__res_high_po w=1 l=5 mult=1
* 2.1 pF puts the crossing in the integrator near 50 MHz; bottom plate on the output
XCCP millerp outp sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5 mult=1 m=1
XCCN millern outn sky130_fd_pr__cap_mim_m3_1 w=32.5 l=32.5 mult=1 m=1

* ==============================================================================
* Common-mode feedback
* ==============================================================================

* two pairs compare each output with vocm. Wide, because the output error is
* the load-to-diode current error over their 0.33 mS (2 mV at ss_hot)
XMA1 loadgate senp    cmtaila vss sky130_fd_pr__nfet_01v8     L=1   W=16  nf=2  ad=2.32 as=4.64 pd=16.58 ps=33.16  mult=1 m=1
XMA2 cmref    vocm    cmtaila vss sky130_fd_pr__nfet_01v8     L=1   W=16  nf=2  ad=2.32 as=4.64 pd=16.58 ps=33.16  mult=1 m=1
XMB1 loadgate senn    cmtailb vss sky130_fd_pr__nfet_01v8     L=1   W=16  nf=2  ad=2.32 as=4.64 pd=16.58 ps=33.16  mult=1 m=1
XMB2 cmref    vocm    cmtailb vss sky130_fd_pr__nfet_01v8     L=1   W=16  nf=2  ad=2.32 as=4.64 pd=16.58 ps=33.16  mult=1 m=1
* 40 uA each, so the diode carries one load's current at balance
XMTA cmtaila  bias    vss     vss sky130_fd_pr__nfet_01v8     L=2   W=4   nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58   mult=4 m=4
XMTB cmtailb  bias    vss     vss sky130_fd_pr__nfet_01v8     L=2   W=4   nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58   mult=4 m=4
* diode equal to one load; its twin keeps the reference drains at the same level
XMD1 loadgate loadgate vdd    vdd sky130_fd_pr__pfet_01v8_lvt L=2   W=20  nf=4  ad=2.9  as=4.35 pd=21.16 ps=31.74  mult=1 m=1
XMD2 cmref    cmref   vdd     vdd sky130_fd_pr__pfet_01v8_lvt L=2   W=20  nf=4  ad=2.9  as=4.35 pd=21.16 ps=31.74  mult=1 m=1

* ==============================================================================
* Estimated wire loads
* ==============================================================================

* first-stage outputs, about 6 um of metal 1 each to the second stage
CWSP stage1p  vss 30f
CWSN stage1n  vss 30f
* pair sources and the load gate line
CWT  tail     vss 20f
CWG  loadgate vss 20f

.ends cleduty_ota
