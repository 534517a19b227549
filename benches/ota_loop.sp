ota_loop: OTA differential and common-mode loop gain in the integrator
* ------------------------------------------------------------------------------
* ota_loop.sp    OTA loop gain in the integrator, both loops
* ------------------------------------------------------------------------------
*
* The loop is held with pwm low: the DAC puts vrefp on the p side and the input
* sits at the full scale that cancels it. A 1 GH inductor into each virtual
* ground closes the loop at DC from half the output difference on vcm. A level
* shift from each output across C would also admit a bench-only state with both
* outputs near ground and the input pair off, which Newton finds at ss_cold.
* Both loops are broken between the OTA drains and the integrator outputs,
* where the CMFB also senses, by Middlebrook double injection.
*
* The sweep starts at 10 kHz. Below about 1 kHz the loop gain is under 1,
* because C is open and the inductor path only closes the loop near DC, so the
* margin is taken at the upper 0 dB crossing.

.include spice/cleduty.spice
.include benches/fixture.spice

* ==============================================================================
* Integrator, held with pwm low
* ==============================================================================

XINT inp inn vcm vrefp vrefn iref test_en pwm pwmb vgp vgn drvp drvn outp outn vdd 0 cleduty_loop
XFIX vcm vrefp vrefn iref test_en pwm vdd 0 bench_fixture
VDD  vdd 0 {vdd}

* pwm low puts vrefp on the p side, so -0.5 V at the input cancels it
VINP inp_src 0 {vcm-0.25}
RINP inp_src inp 100
VINN inn_src 0 {vcm+0.25}
RINN inn_src inn 100

* bench-only DC paths, vgp following outn and vgn following outp
VDCREF dcref 0     {vcm}
EDCP   dcp   dcref outn outp 0.5
LDCP   dcp   vgp   1g
EDCN   dcn   dcref outp outn 0.5
LDCN   dcn   vgn   1g

* Operating point guesses and a longer Newton run. Without them Newton fails
* and gmin stepping, which ignores nodesets, can land on the comparator's
* balanced point with pwm and pwmb both low. The latch and bias nodes are the
* comparator's and bias generator's own names; the control block refines the
* bias guesses from a first solution, and op_ok catches a guess that no longer
* fits.
.option itl1=500
.param guess_bias = {vdd-1.0}  guess_amp = {vdd-1.0}  guess_drain_a = 0.35  guess_drain_b = 0.4
.param guess_source_a = {vdd-0.35}  guess_source_b = {vdd-0.35}  guess_tail_gate = {vdd-1.0}
.param guess_source_p = {vdd-0.35}  guess_source_n = {vdd-0.35}
.param guess_x = 0.72  guess_y = 0.35
.nodeset v(pwm)=0 v(pwmb)={vdd} v(xint.xcmp.x)={guess_x} v(xint.xcmp.y)={guess_y}
+ v(xint.xcmp.rail_p)=0 v(xint.xcmp.rail_n)={vdd} v(xint.xcmp.drive_p)={vdd} v(xint.xcmp.drive_n)=0
+ v(xint.replica_gate)={guess_bias} v(xint.xbias.amp_drain)={guess_amp} v(xint.xbias.drain_a)={guess_drain_a}
+ v(xint.xbias.drain_b)={guess_drain_b} v(xint.xbias.source_a)={guess_source_a}
+ v(xint.xbias.source_b)={guess_source_b} v(xint.bias_cmp)={guess_tail_gate}
+ v(xint.xcmp.source_p)={guess_source_p} v(xint.xcmp.source_n)={guess_source_n}
.nodeset v(outp)={vcm-0.3} v(outn)={vcm-0.3} v(drvp)={vcm-0.3} v(drvn)={vcm-0.3} v(vgp)={vcm} v(vgn)={vcm}
.param guess_stage1p = {vdd-0.7}  guess_stage1n = {vdd-0.7}  guess_loadgate = {vdd-0.8}
.param guess_ota_tail = 0.3  guess_drain1p = 0.5  guess_drain1n = 0.5
.param guess_cmgate = 0.8  guess_cmlag = 0.8  guess_cmsense = {vcm-0.3}  guess_cmtail = {vdd-0.5}  guess_cmmirror = 0.6  guess_tailbias = {vdd-0.7}  guess_millerp = {vdd-0.7}  guess_millern = {vdd-0.7}  guess_pbias = {vdd-0.7}  guess_start = 0  guess_mirror_x = {vdd-0.6}  guess_mirror_y = {vdd-0.6}
.nodeset v(xint.xota.cmgate)={guess_cmgate} v(xint.xota.cmlag)={guess_cmlag} v(xint.xota.cmsense)={guess_cmsense} v(xint.xota.cmtail)={guess_cmtail} v(xint.xota.cmmirror)={guess_cmmirror} v(xint.xota.tailbias)={guess_tailbias} v(xint.xota.millerp)={guess_millerp} v(xint.xota.millern)={guess_millern} v(xint.xbias.pbias)={guess_pbias} v(xint.xbias.start)={guess_start} v(xint.xcmp.mirror_x)={guess_mirror_x} v(xint.xcmp.mirror_y)={guess_mirror_y}
.nodeset v(xint.xota.stage1p)={guess_stage1p} v(xint.xota.stage1n)={guess_stage1n}
+ v(xint.xota.loadgate)={guess_loadgate} v(xint.xota.tail)={guess_ota_tail}
+ v(xint.xota.drain1p)={guess_drain1p} v(xint.xota.drain1n)={guess_drain1n}

* The first solution is taken with y pulled down by 50 uA, which leaves the
* out-low branch the only one; its latch nodes then guide the second, unpulled
* solution. Without it Newton can fall back on gmin stepping, which ignores
* the nodesets and finds the balanced point.
.param kick = 500u
IKICK xint.xcmp.y 0 dc {kick}

* ==============================================================================
* Loop probes
* ==============================================================================

* series voltage from the drains to the integrator outputs, shunt current
* into the integrator outputs; the control block sets the AC magnitudes
VPROBEP outp drvp dc 0 ac 0
VPROBEN outn drvn dc 0 ac 0
IPROBEP 0    outp dc 0 ac 0
IPROBEN 0    outn dc 0 ac 0

* ==============================================================================
* Runs
* ==============================================================================

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------

op

* bias nodes do not depend on the latch state, so the first solution's values
* are exact guesses for the second
let guess = v(xint.replica_gate)
alterparam guess_bias = $&guess
let guess = v(xint.xbias.amp_drain)
alterparam guess_amp = $&guess
let guess = v(xint.xbias.drain_a)
alterparam guess_drain_a = $&guess
let guess = v(xint.xbias.drain_b)
alterparam guess_drain_b = $&guess
let guess = v(xint.xbias.source_a)
alterparam guess_source_a = $&guess
let guess = v(xint.xbias.source_b)
alterparam guess_source_b = $&guess
let guess = v(xint.bias_cmp)
alterparam guess_tail_gate = $&guess
let guess = v(xint.xcmp.source_p)
alterparam guess_source_p = $&guess
let guess = v(xint.xcmp.source_n)
alterparam guess_source_n = $&guess
let guess = v(xint.xcmp.x)
alterparam guess_x = $&guess
let guess = v(xint.xcmp.y)
alterparam guess_y = $&guess
let guess = v(xint.xota.stage1p)
alterparam guess_stage1p = $&guess
let guess = v(xint.xota.stage1n)
alterparam guess_stage1n = $&guess
let guess = v(xint.xota.loadgate)
alterparam guess_loadgate = $&guess
let guess = v(xint.xota.tail)
alterparam guess_ota_tail = $&guess
let guess = v(xint.xota.drain1p)
alterparam guess_drain1p = $&guess
let guess = v(xint.xota.drain1n)
alterparam guess_drain1n = $&guess
let guess = v(xint.xota.cmgate)
alterparam guess_cmgate = $&guess
let guess = v(xint.xota.cmlag)
alterparam guess_cmlag = $&guess
let guess = v(xint.xota.cmsense)
alterparam guess_cmsense = $&guess
let guess = v(xint.xota.cmtail)
alterparam guess_cmtail = $&guess
let guess = v(xint.xota.cmmirror)
alterparam guess_cmmirror = $&guess
let guess = v(xint.xota.tailbias)
alterparam guess_tailbias = $&guess
let guess = v(xint.xota.millerp)
alterparam guess_millerp = $&guess
let guess = v(xint.xota.millern)
alterparam guess_millern = $&guess
let guess = v(xint.xbias.pbias)
alterparam guess_pbias = $&guess
let guess = v(xint.xbias.start)
alterparam guess_start = $&guess
let guess = v(xint.xcmp.mirror_x)
alterparam guess_mirror_x = $&guess
let guess = v(xint.xcmp.mirror_y)
alterparam guess_mirror_y = $&guess
alterparam kick = 0
reset
op

let offset_p = 1000*abs(v(outp)-v(xint.vocm))
let offset_n = 1000*abs(v(outn)-v(xint.vocm))
let out_offset_mv = offset_p
if offset_n gt offset_p
  let out_offset_mv = offset_n
end
let pwm_held = (v(pwm) lt 0.1*v(vdd)) and (v(pwmb) gt 0.9*v(vdd))
let op_ok = pwm_held and (out_offset_mv le 10)
echo "out_offset_mv = $&out_offset_mv"
echo "pwm_held = $&pwm_held"
echo "op_ok = $&op_ok"
set held = 0
if op_ok
  set held = 1
end

* drain-source margin over vdsat of every OTA device
let margin_xm1  = 1000*(abs(@m.xint.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_xm2  = 1000*(abs(@m.xint.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_xmc1 = 1000*(abs(@m.xint.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_xmc2 = 1000*(abs(@m.xint.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xint.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
let margin_xmt  = 1000*(abs(@m.xint.xota.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xmbp = 1000*(abs(@m.xint.xota.xmbp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.xmbp.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xmbn = 1000*(abs(@m.xint.xota.xmbn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.xmbn.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xmsp = 1000*(abs(@m.xint.xota.xmsp.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.xmsp.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xmsn = 1000*(abs(@m.xint.xota.xmsn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.xmsn.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xm3  = 1000*(abs(@m.xint.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_xm4  = 1000*(abs(@m.xint.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_xmlb = 1000*(abs(@m.xint.xota.xmlb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.xmlb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_xmls = 1000*(abs(@m.xint.xota.xmls.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.xmls.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xm5  = 1000*(abs(@m.xint.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_xm6  = 1000*(abs(@m.xint.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_xm7  = 1000*(abs(@m.xint.xota.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xm8  = 1000*(abs(@m.xint.xota.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xma  = 1000*(abs(@m.xint.xota.xma.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.xma.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_xmb  = 1000*(abs(@m.xint.xota.xmb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.xmb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_xmn1 = 1000*(abs(@m.xint.xota.xmn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.xmn1.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xmn2 = 1000*(abs(@m.xint.xota.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.xmn2.msky130_fd_pr__nfet_01v8[vdsat]))
let margin_xmta = 1000*(abs(@m.xint.xota.xmta.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.xmta.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_xmpb = 1000*(abs(@m.xint.xota.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xint.xota.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let margin_xmps = 1000*(abs(@m.xint.xota.xmps.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xint.xota.xmps.msky130_fd_pr__nfet_01v8[vdsat]))
echo "margin_xm1_mv = $&margin_xm1"
echo "margin_xm2_mv = $&margin_xm2"
echo "margin_xmc1_mv = $&margin_xmc1"
echo "margin_xmc2_mv = $&margin_xmc2"
echo "margin_xmt_mv = $&margin_xmt"
echo "margin_xmbp_mv = $&margin_xmbp"
echo "margin_xmbn_mv = $&margin_xmbn"
echo "margin_xmsp_mv = $&margin_xmsp"
echo "margin_xmsn_mv = $&margin_xmsn"
echo "margin_xm3_mv = $&margin_xm3"
echo "margin_xm4_mv = $&margin_xm4"
echo "margin_xmlb_mv = $&margin_xmlb"
echo "margin_xmls_mv = $&margin_xmls"
echo "margin_xm5_mv = $&margin_xm5"
echo "margin_xm6_mv = $&margin_xm6"
echo "margin_xm7_mv = $&margin_xm7"
echo "margin_xm8_mv = $&margin_xm8"
echo "margin_xma_mv = $&margin_xma"
echo "margin_xmb_mv = $&margin_xmb"
echo "margin_xmn1_mv = $&margin_xmn1"
echo "margin_xmn2_mv = $&margin_xmn2"
echo "margin_xmta_mv = $&margin_xmta"
echo "margin_xmpb_mv = $&margin_xmpb"
echo "margin_xmps_mv = $&margin_xmps"
let margins = vector(24)
let margins[0] = margin_xm1
let margins[1] = margin_xm2
let margins[2] = margin_xmc1
let margins[3] = margin_xmc2
let margins[4] = margin_xmt
let margins[5] = margin_xmbp
let margins[6] = margin_xmbn
let margins[7] = margin_xmsp
let margins[8] = margin_xmsn
let margins[9] = margin_xm3
let margins[10] = margin_xm4
let margins[11] = margin_xmlb
let margins[12] = margin_xmls
let margins[13] = margin_xm5
let margins[14] = margin_xm6
let margins[15] = margin_xm7
let margins[16] = margin_xm8
let margins[17] = margin_xma
let margins[18] = margin_xmb
let margins[19] = margin_xmn1
let margins[20] = margin_xmn2
let margins[21] = margin_xmta
let margins[22] = margin_xmpb
let margins[23] = margin_xmps
let margin_mv = vecmin(margins)
echo "margin_mv = $&margin_mv"

* OTA supply current, the sum of its devices on vdd
let ota_supply_ua = abs(@m.xint.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[id])
let ota_supply_ua = ota_supply_ua + abs(@m.xint.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[id])
let ota_supply_ua = ota_supply_ua + abs(@m.xint.xota.xmlb.msky130_fd_pr__pfet_01v8_lvt[id])
let ota_supply_ua = ota_supply_ua + abs(@m.xint.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[id])
let ota_supply_ua = ota_supply_ua + abs(@m.xint.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[id])
let ota_supply_ua = ota_supply_ua + abs(@m.xint.xota.xmta.msky130_fd_pr__pfet_01v8_lvt[id])
let ota_supply_ua = ota_supply_ua + abs(@m.xint.xota.xmpb.msky130_fd_pr__pfet_01v8_lvt[id])
let ota_supply_ua = 1e6*ota_supply_ua
echo "ota_supply_ua = $&ota_supply_ua"

* ------------------------------------------------------------------------------
* Four injections: DM voltage, DM current, CM voltage, CM current
* ------------------------------------------------------------------------------

* plot names are kept because ngspice numbers its plots across analysis types
alter @VPROBEP[acmag] = 1
alter @VPROBEN[acmag] = -1
ac dec 40 10k 1g
set dm_voltage = $curplot
alter @VPROBEP[acmag] = 0
alter @VPROBEN[acmag] = 0

alter @IPROBEP[acmag] = 1
alter @IPROBEN[acmag] = -1
ac dec 40 10k 1g
set dm_current = $curplot

alter @IPROBEN[acmag] = 1
ac dec 40 10k 1g
set cm_current = $curplot
alter @IPROBEP[acmag] = 0
alter @IPROBEN[acmag] = 0

alter @VPROBEP[acmag] = 1
alter @VPROBEN[acmag] = 1
ac dec 40 10k 1g
set cm_voltage = $curplot

* ------------------------------------------------------------------------------
* Loop gains, T > 0 for negative feedback
* ------------------------------------------------------------------------------

* Tv from the voltage runs, Ti from the drain-side current of the current
* runs, combined as T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv_dm = -({$dm_voltage}.v(drvp)-{$dm_voltage}.v(drvn))/({$dm_voltage}.v(outp)-{$dm_voltage}.v(outn))
let idrive_dm = -({$dm_current}.i(VPROBEP)-{$dm_current}.i(VPROBEN))
let ti_dm = -idrive_dm/(idrive_dm+2)
let t_dm = (tv_dm*ti_dm-1)/(tv_dm+ti_dm+2)

let tv_cm = -({$cm_voltage}.v(drvp)+{$cm_voltage}.v(drvn))/({$cm_voltage}.v(outp)+{$cm_voltage}.v(outn))
let idrive_cm = -({$cm_current}.i(VPROBEP)+{$cm_current}.i(VPROBEN))
let ti_cm = -idrive_cm/(idrive_cm+2)
let t_cm = (tv_cm*ti_cm-1)/(tv_cm+ti_cm+2)

let gain_dm = db(t_dm)
let phase_dm = 180/pi*cph(t_dm)
let gain_cm = db(t_cm)
let phase_cm = 180/pi*cph(t_cm)

meas ac ugf_dm when gain_dm=0 fall=last
meas ac crossing_phase_dm find phase_dm when gain_dm=0 fall=last
meas ac ugf_cm when gain_cm=0 fall=last
meas ac crossing_phase_cm find phase_cm when gain_cm=0 fall=last
meas ac low_gain_dm_db find gain_dm at=10k

let pm_deg_deck = 180+crossing_phase_dm
let cm_pm_deg_deck = 180+crossing_phase_cm
let ugf_mhz_deck = ugf_dm/1e6
let cm_ugf_mhz_deck = ugf_cm/1e6
echo "pm_deg_deck = $&pm_deg_deck"
echo "cm_pm_deg_deck = $&cm_pm_deg_deck"
echo "ugf_mhz_deck = $&ugf_mhz_deck"
echo "cm_ugf_mhz_deck = $&cm_ugf_mhz_deck"

* the loop files are written only from a good operating point, so that the
* margin figures are missing rather than wrong when the outputs are off vocm
if $held
  let t_re = real(t_dm)
  let t_im = imag(t_dm)
  wrdata loop_dm.txt t_re t_im
  let t_re = real(t_cm)
  let t_im = imag(t_cm)
  wrdata loop_cm.txt t_re t_im
end

* ------------------------------------------------------------------------------
* Open-loop gain
* ------------------------------------------------------------------------------

* virtual grounds to drains at 10 Hz, well below the first pole
alter @VPROBEN[acmag] = -1
ac lin 1 10 10
let dc_gain_db = db((v(drvp)-v(drvn))/(v(vgp)-v(vgn)))
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
