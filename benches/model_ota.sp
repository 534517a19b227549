model_ota: OTA gain, gain-bandwidth and virtual-ground load for the behavioural model
* ------------------------------------------------------------------------------
* model_ota.sp    OTA gain and bandwidth in the held integrator
* ------------------------------------------------------------------------------
*
* The integrator is held as in ota_loop.sp, and a differential voltage at the
* probes between the OTA drains and the integrator outputs gives the OTA's own
* gain (drains over virtual grounds) with every load in place, and the share
* of the output swing that reaches the virtual grounds through C.

.include corner.spice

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
* Probes
* ==============================================================================

* series voltage from the drains to the integrator outputs
VPROBEP outp drvp dc 0 ac 1
VPROBEN outn drvn dc 0 ac -1

.control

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
echo "op_ok = $&op_ok"

* the bias generator's vocm, where the CMFB holds the integrator outputs
let vocm = v(xint.vocm)
echo "vocm = $&vocm"

* ------------------------------------------------------------------------------
* OTA gain and the virtual grounds' load
* ------------------------------------------------------------------------------

ac dec 1 10 10meg
let gain = (v(drvp) - v(drvn))/(v(vgp) - v(vgn))
let swing = (v(outp) - v(outn))/(v(vgp) - v(vgn))

* gain at 10 Hz, gain-bandwidth on the single pole at 1 MHz
let a0_db = db(gain[0])
let gbw_mhz = abs(gain[5])*frequency[5]/1e6
echo "a0_db = $&a0_db"
echo "gbw_mhz = $&gbw_mhz"

* C carries the far output to each virtual ground, whose own capacitance c_vg
* and conductance G load it: swing = -(C + c_vg)/C - G/(j w C). The real part
* was flat within 0.5% from 100 kHz to 200 MHz at tt, and gives c_vg / C at
* 10 MHz.
let vg_load = -real(swing[6]) - 1
echo "vg_load = $&vg_load"
.endc

.end
