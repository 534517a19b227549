* ------------------------------------------------------------------------------
* cleduty_ota.spice    Fully differential Miller OTA with CMFB
* ------------------------------------------------------------------------------
*
* The CMFB senses only at senp and senn, so a loop probe can sit between the
* output drains and the integrator outputs. Its error amplifier drives the
* first-stage load gates through a diode a quarter of one load.
*
* The input pair is cascoded by lvt devices whose gates sit on vcasc (vrefp,
* 1.15 V). Both are lvt at the same current density, so the pair keeps about
* 0.1 V over vdsat at every corner.

.subckt cleduty_ota inp inn outp outn senp senn vocm vcasc bias vdd vss

* ==============================================================================
* First stage
* ==============================================================================

* lvt pair for headroom at 0.9 V input; 150 uA each for 3 mS, 100 um2 for flicker and offset
XM1  drain1p inp      tail    vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=20 ad=29   as=31.9  pd=205.8 ps=226.38 mult=1 m=1
XM2  drain1n inn      tail    vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200 nf=20 ad=29   as=31.9  pd=205.8 ps=226.38 mult=1 m=1
* cascodes at the pair's current density, for the first-stage gain
XMC1 stage1p vcasc    drain1p vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=100 nf=10 ad=14.5 as=17.4  pd=102.9 ps=123.48 mult=1 m=1
XMC2 stage1n vcasc    drain1n vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=100 nf=10 ad=14.5 as=17.4  pd=102.9 ps=123.48 mult=1 m=1
* tail, 300 uA from thirty bias units
XMT  tail    bias     vss     vss sky130_fd_pr__nfet_01v8     L=2   W=4   nf=1  ad=1.16 as=1.16  pd=8.58  ps=8.58   mult=30 m=30
* Keep 10 uA in each cascode when the pair is off. Without it the first stage
* has a second DC state (pair off, loads off, outputs low) that the noise
* bench's level-shift paths reach at tt.
XMBP drain1p bias     vss     vss sky130_fd_pr__nfet_01v8     L=2   W=4   nf=1  ad=1.16 as=1.16  pd=8.58  ps=8.58   mult=1 m=1
XMBN drain1n bias     vss     vss sky130_fd_pr__nfet_01v8     L=2   W=4   nf=1  ad=1.16 as=1.16  pd=8.58  ps=8.58   mult=1 m=1
* loads near 0.3 V vdsat, so their gm stays a quarter of the pair's
XM3  stage1p loadgate vdd     vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=60  nf=8  ad=8.7  as=10.875 pd=62.32 ps=77.9   mult=1 m=1
XM4  stage1n loadgate vdd     vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=60  nf=8  ad=8.7  as=10.875 pd=62.32 ps=77.9   mult=1 m=1

* ==============================================================================
* Second stage
* ==============================================================================

* L=1 for gain; 1.9 mS at 200 uA keeps the second pole clear of the crossing,
* and vdsat stays under 0.2 V for 1.35 V out at ss_cold
XM5  outp    stage1p  vdd     vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=200 nf=20 ad=29   as=31.9  pd=205.8 ps=226.38 mult=1 m=1
XM6  outn    stage1n  vdd     vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=200 nf=20 ad=29   as=31.9  pd=205.8 ps=226.38 mult=1 m=1
* 200 uA sinks, several times the integrator's 30 uA peak signal current
XM7  outp    bias     vss     vss sky130_fd_pr__nfet_01v8     L=2   W=4   nf=1  ad=1.16 as=1.16  pd=8.58  ps=8.58   mult=20 m=20
XM8  outn    bias     vss     vss sky130_fd_pr__nfet_01v8     L=2   W=4   nf=1  ad=1.16 as=1.16  pd=8.58  ps=8.58   mult=20 m=20

* ==============================================================================
* Miller compensation
* ==============================================================================

* About 630 ohm, above 1/gm of the second stage even where low poly meets hot
* devices (ff at 1.62 V and 125 C), where 570 ohm left 54 deg. A larger value
* puts the zero under the crossing at ss_cold, where the poly and gm5 are high.
XRZP stage1p millerp  vss sky130_fd_pr__res_high_po w=2 l=2.7 mult=1
XRZN stage1n millern  vss sky130_fd_pr__res_high_po w=2 l=2.7 mult=1
* 6 pF against 3 mS puts the crossing in the integrator near 65 MHz at tt;
* bottom plate on the output
XCCP millerp outp sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 mult=1 m=1
XCCN millern outn sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 mult=1 m=1

* ==============================================================================
* Common-mode feedback
* ==============================================================================

* Two pairs compare each output with vocm. Narrow, so that their gm keeps the
* loop crossing near 20 MHz, under the load-gate pole; lvt, so that their tail
* sinks keep their headroom with vocm at 1.0 V.
XMA1 loadgate senp    cmtaila vss sky130_fd_pr__nfet_01v8_lvt     L=1   W=6   nf=2  ad=0.87 as=1.74  pd=6.58  ps=13.16  mult=1 m=1
XMA2 cmref    vocm    cmtaila vss sky130_fd_pr__nfet_01v8_lvt     L=1   W=6   nf=2  ad=0.87 as=1.74  pd=6.58  ps=13.16  mult=1 m=1
XMB1 loadgate senn    cmtailb vss sky130_fd_pr__nfet_01v8_lvt     L=1   W=6   nf=2  ad=0.87 as=1.74  pd=6.58  ps=13.16  mult=1 m=1
XMB2 cmref    vocm    cmtailb vss sky130_fd_pr__nfet_01v8_lvt     L=1   W=6   nf=2  ad=0.87 as=1.74  pd=6.58  ps=13.16  mult=1 m=1
* 40 uA each, so the diode carries a quarter of one load at balance
XMTA cmtaila  bias    vss     vss sky130_fd_pr__nfet_01v8     L=2   W=4   nf=1  ad=1.16 as=1.16  pd=8.58  ps=8.58   mult=4 m=4
XMTB cmtailb  bias    vss     vss sky130_fd_pr__nfet_01v8     L=2   W=4   nf=1  ad=1.16 as=1.16  pd=8.58  ps=8.58   mult=4 m=4
* diode of two load fingers; its twin keeps the reference drains at the same level
XMD1 loadgate loadgate vdd    vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=15  nf=2  ad=2.175 as=4.35 pd=15.58 ps=31.16  mult=1 m=1
XMD2 cmref    cmref   vdd     vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=15  nf=2  ad=2.175 as=4.35 pd=15.58 ps=31.16  mult=1 m=1

* ==============================================================================
* Estimated wire loads
* ==============================================================================

* first-stage outputs, metal 1 across the load, cascode and second-stage gates
CWSP stage1p  vss 60f
CWSN stage1n  vss 60f
* cascode sources, pair sources and the load gate line
CWDP drain1p  vss 20f
CWDN drain1n  vss 20f
CWT  tail     vss 30f
CWG  loadgate vss 20f

.ends cleduty_ota
