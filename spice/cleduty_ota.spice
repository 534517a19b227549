* ------------------------------------------------------------------------------
* cleduty_ota.spice    Fully differential Miller OTA with CMFB
* ------------------------------------------------------------------------------
*
* The CMFB senses only at senp and senn, so a loop probe can sit between the
* output drains and the integrator outputs.
*
* The outputs rest at vocm = 0.6 V, where an nmos sense pair would leave its
* tail sink no headroom. A pfet_01v8_lvt error amplifier fed from vdd compares
* a resistor average of senp and senn with vocm instead, and the average stays
* linear over the whole output swing. It drives two small sinks at the cascode
* sources, while the loads sit on a fixed mirror. That mirror misses the
* needed current by several percent across corners, which a proportional CMFB
* at a stable bandwidth turns into 10 to 20 mV of output offset. The amplifier
* output is therefore a high-impedance node with a series RC to ground, so the
* loop integrates at low frequency and is proportional near its crossing.
*
* The input pair is cascoded by lvt devices whose gates sit on vcasc (vrefp,
* 1.15 V). Both are lvt at the same current density, so the pair keeps about
* 0.1 V over vdsat at every corner.

.subckt cleduty_ota inp inn outp outn senp senn vocm vcasc bias vdd vss

* ==============================================================================
* First stage
* ==============================================================================

* lvt pair for headroom at 0.9 V input; 135 uA each for 2.8 mS, 100 um2 for flicker and offset
XM1  drain1p  inp      tail     vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200  nf=20 ad=29    as=31.9  pd=205.8 ps=226.38 mult=1 m=1
XM2  drain1n  inn      tail     vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=200  nf=20 ad=29    as=31.9  pd=205.8 ps=226.38 mult=1 m=1
* cascodes at the pair's current density, for the first-stage gain
XMC1 stage1p  vcasc    drain1p  vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=100  nf=10 ad=14.5  as=17.4  pd=102.9 ps=123.48 mult=1 m=1
XMC2 stage1n  vcasc    drain1n  vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=100  nf=10 ad=14.5  as=17.4  pd=102.9 ps=123.48 mult=1 m=1
* tail, 270 uA from 27 bias units
XMT  tail     bias     vss      vss sky130_fd_pr__nfet_01v8     L=2   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   mult=27 m=27
* Keep 10 uA in each cascode when the pair is off. Without it the first stage
* has a second DC state (pair off, loads off, outputs low) that the noise
* bench's level-shift paths reach at tt.
XMBP drain1p  bias     vss      vss sky130_fd_pr__nfet_01v8     L=2   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   mult=1 m=1
XMBN drain1n  bias     vss      vss sky130_fd_pr__nfet_01v8     L=2   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   mult=1 m=1
* CMFB sinks, 18 to 35 uA over the corners; at the cascode sources they add
* no capacitance to the first-stage outputs. Their noise reaches the input
* differentially, so they are long, for a low gm and little flicker noise.
XMSP drain1p  cmgate   vss      vss sky130_fd_pr__nfet_01v8     L=2   W=8    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16   mult=1 m=1
XMSN drain1n  cmgate   vss      vss sky130_fd_pr__nfet_01v8     L=2   W=8    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16   mult=1 m=1
* loads near 0.3 V vdsat, so their gm stays a quarter of the pair's
XM3  stage1p  loadgate vdd      vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=60   nf=8  ad=8.7   as=10.875 pd=62.32 ps=77.9   mult=1 m=1
XM4  stage1n  loadgate vdd      vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=60   nf=8  ad=8.7   as=10.875 pd=62.32 ps=77.9   mult=1 m=1
* fixed load bias, 10 uA at the density of 180 uA in a load
XMLB loadgate loadgate vdd      vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=3.3  nf=1  ad=0.957 as=0.957 pd=7.18  ps=7.18   mult=1 m=1
XMLS loadgate bias     vss      vss sky130_fd_pr__nfet_01v8     L=2   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   mult=1 m=1

* ==============================================================================
* Second stage
* ==============================================================================

* 120 uA, over twice the 50 uA that C takes at 0.3 V input, 1.1 mS at tt;
* the sources keep their density of 1 uA/um, so their Vsg, which is the
* first-stage loads' Vsd, holds the loads' margin at ff_hot_low
XM5  outp     stage1p  vdd      vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=120  nf=12 ad=17.4  as=20.3  pd=123.48 ps=144.06 mult=1 m=1
XM6  outn     stage1n  vdd      vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=120  nf=12 ad=17.4  as=20.3  pd=123.48 ps=144.06 mult=1 m=1
XM7  outp     bias     vss      vss sky130_fd_pr__nfet_01v8     L=2   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   mult=12 m=12
XM8  outn     bias     vss      vss sky130_fd_pr__nfet_01v8     L=2   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   mult=12 m=12

* ==============================================================================
* Miller compensation
* ==============================================================================

* About 1.1 kohm, 1.25 over gm5 at tt. Rz gm5 runs from 0.9 at ff_hot_low
* (hot devices, low poly, a right-half-plane zero near 250 MHz) to 1.7 at
* ss_cold (zero near 45 MHz, loop gain flat to a crossing near 190 MHz), and
* this length leaves both ends about 62 and 70 deg.
XRZP stage1p  millerp  vss sky130_fd_pr__res_high_po w=2 l=5.6 mult=1
XRZN stage1n  millern  vss sky130_fd_pr__res_high_po w=2 l=5.6 mult=1
* 6 pF against 2.8 mS puts the crossing near 60 MHz at tt;
* bottom plate on the output
XCCP millerp outp sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 mult=1 m=1
XCCN millern outn sky130_fd_pr__cap_mim_m3_1 w=54.6 l=54.6 mult=1 m=1

* ==============================================================================
* Common-mode feedback
* ==============================================================================

* output average, 100 kohm a side; 0.2 pF across each cancels most of the
* sense-node pole
XRSP senp     cmsense  vss sky130_fd_pr__res_high_po w=0.35 l=100 mult=1
XRSN senn     cmsense  vss sky130_fd_pr__res_high_po w=0.35 l=100 mult=1
XCSP senp     cmsense  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 m=1
XCSN senn     cmsense  sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 m=1

* error amplifier, pair near weak inversion to leave its tail headroom at
* ss_cold; L=1, because at L=0.5 the drain mismatch gave 5 mV of offset
XMA  cmgate   cmsense  cmtail   vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16  mult=1 m=1
XMB  cmmirror vocm     cmtail   vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16  mult=1 m=1
XMN1 cmmirror cmmirror vss      vss sky130_fd_pr__nfet_01v8     L=2   W=8    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  mult=1 m=1
XMN2 cmgate   cmmirror vss      vss sky130_fd_pr__nfet_01v8     L=2   W=8    nf=2  ad=1.16  as=2.32  pd=8.58  ps=17.16  mult=1 m=1
* 20 uA tail, vdsat near 0.1 V
XMTA cmtail   tailbias vdd      vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16  mult=2 m=2
XMPB tailbias tailbias vdd      vdd sky130_fd_pr__pfet_01v8_lvt L=1   W=20   nf=2  ad=2.9   as=5.8   pd=20.58 ps=41.16  mult=1 m=1
XMPS tailbias bias     vss      vss sky130_fd_pr__nfet_01v8     L=2   W=4    nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   mult=1 m=1

* Lag network, 13 kohm and 16.2 pF for a zero near 0.75 MHz. With hot
* devices the sinks run at 18 uA and the crossing falls to 4 MHz, while low R
* and C raise the zero. 10 kohm and 12.8 pF left 53 deg there, and a higher
* zero left 50 deg at ff_cold.
XRL  cmgate   cmlag    vss sky130_fd_pr__res_high_po w=1 l=40 mult=1
XCL  cmlag    vss      sky130_fd_pr__cap_mim_m3_1 w=90 l=90 mult=1 m=1

* ==============================================================================
* Estimated wire loads
* ==============================================================================

* first-stage outputs, metal 1 across the load, cascode and second-stage gates
CWSP stage1p  vss 60f
CWSN stage1n  vss 60f
* cascode sources, pair sources and the load bias line
CWDP drain1p  vss 20f
CWDN drain1n  vss 20f
CWT  tail     vss 30f
CWG  loadgate vss 20f

.ends cleduty_ota
