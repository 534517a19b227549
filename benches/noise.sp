noise: input-referred noise estimate from two .noise runs
* ------------------------------------------------------------------------------
* noise.sp    Integrator and comparator noise from .noise
* ------------------------------------------------------------------------------
*
* ngspice has no periodic noise analysis, so the loop is linearised in a held
* state: the DAC drives pwm = 0, the input sits at the full scale that cancels
* it, and a 1 GH inductor into each virtual ground closes the loop at DC. The
* comparator is run apart, 5 mV inside its window on the low branch, and
* measure.noise folds and shapes its noise.

.include spice/cleduty.spice
.include benches/fixture.spice

* ==============================================================================
* Integrator, held with pwm low
* ==============================================================================

XINT inp inn vcm vrefp vrefn iref test_en pwm pwmb vgp vgn outp outn outp outn vdd 0 cleduty_loop
XFIX vcm vrefp vrefn iref test_en pwm vdd 0 bench_fixture
VDD vdd 0 {vdd}

* pwm low puts vrefp on the p side, so -0.5 V at the input cancels it
VINP inp_src 0 dc {vcm-0.25} ac 0.5
RINP inp_src inp 100
VINN inn_src 0 dc {vcm+0.25} ac -0.5
RINN inn_src inn 100

* bench-only DC paths, vgp following outn and vgn following outp
VDCREF dcref 0     {vcm}
EDCP   dcp   dcref outn outp 0.5
LDCP   dcp   vgp   1g
EDCN   dcn   dcref outp outn 0.5
LDCN   dcn   vgn   1g

* Operating point guesses and a longer Newton run. Without them gmin stepping
* lands on a comparator's balanced point or its other branch. The bias nodes
* are guessed too, and the control block refines them from a first solution.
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
.nodeset v(outp)={vcm-0.3} v(outn)={vcm-0.3} v(vgp)={vcm} v(vgn)={vcm}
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
* Comparator alone, near its upper trip point on the low branch
* ==============================================================================

XCMP cinp cinn cout coutb cbias vdd 0 cleduty_comparator
XCBIAS ciref cvrefp cvrefn cbias_ota cbias cvocm creplica_gate creplica_gate vdd 0 cleduty_bias
XCDAC cout coutb cvrefp cvrefn cdacp cdacn vdd 0 cleduty_dac
XCFIX ccm cvrefp cvrefn ciref ctest_en cout vdd 0 bench_fixture
RCDACP cdacp ccm 1
RCDACN cdacn ccm 1
* the OTA's 80 mirror gates on the lone bias generator's OTA line
CCBOTA cbias_ota 0 4p

* integrator outputs modelled by 100 ohm sources, symmetric about vocm
* the OTA's output common mode, a unit below vrefn
.param vocm = {vrefn - 0.1*(vrefp - vrefn)}
.param held_level = {vocm-0.2}
* .noise takes its input source at unit AC whatever the deck gives, so VCIN
* is the differential level and each side follows it by half
VCIN  cin_level 0 dc {2*(held_level-vocm)} ac 1 pwl(0 -0.4 4u 0.4)
BCINP cinp_src  0 v = {vocm} + 0.5*v(cin_level)
BCINN cinn_src  0 v = {vocm} - 0.5*v(cin_level)
RCINP cinp_src cinp 100
RCINN cinn_src cinn 100
.nodeset v(cout)=0 v(coutb)={vdd} v(xcmp.x)=0.72 v(xcmp.y)=0.35
+ v(xcmp.rail_p)=0 v(xcmp.rail_n)={vdd} v(xcmp.drive_p)={vdd} v(xcmp.drive_n)=0
+ v(creplica_gate)={guess_bias} v(xcbias.amp_drain)={guess_amp} v(xcbias.drain_a)={guess_drain_a}
+ v(xcbias.drain_b)={guess_drain_b} v(xcbias.source_a)={guess_source_a}
+ v(xcbias.source_b)={guess_source_b} v(cbias)={guess_tail_gate}
+ v(xcmp.source_p)={guess_source_p} v(xcmp.source_n)={guess_source_n}

* ==============================================================================
* Runs
* ==============================================================================

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Upper trip point from a slow ramp up from the low branch (0.1 mV/ns, so the
* comparator's delay adds under 0.5 mV), then the held point 5 mV inside it.
save v(cout) v(cinp) v(cinn)
tran 1n 4u
meas tran trip_time when v(cout)=0.9 rise=1
let cin_diff = v(cinp)-v(cinn)
meas tran trip_diff find cin_diff at=trip_time
meas tran trip_p find v(cinp) at=trip_time
let trip_mv = 1000*trip_diff
echo "trip_mv = $&trip_mv"
let held_level = trip_p - 0.0025
alterparam held_level = $&held_level
delete all
reset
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

* the held state, which measure.noise checks through the records below
let offset_p = 1000*abs(v(outp)-v(xint.vocm))
let offset_n = 1000*abs(v(outn)-v(xint.vocm))
let out_offset_mv = offset_p
if offset_n gt offset_p
  let out_offset_mv = offset_n
end
let pwm_held = (v(pwm) lt 0.1*v(vdd)) and (v(pwmb) gt 0.9*v(vdd))
let cmp_held = (v(cout) lt 0.1*v(vdd)) and (v(coutb) gt 0.9*v(vdd))
let op_ok = pwm_held and cmp_held and (out_offset_mv le 10)
echo "out_offset_mv = $&out_offset_mv"
echo "pwm_held = $&pwm_held"
echo "cmp_held = $&cmp_held"
echo "op_ok = $&op_ok"
print v(pwm) v(pwmb) v(cout) v(coutb) v(xcmp.x) v(xcmp.y) v(xint.xcmp.x) v(xint.xcmp.y) v(cinp) v(cinn)

* records only from a held operating point, so that a lost hold leaves the
* noise figure missing rather than wrong
set held = 0
if op_ok
  set held = 1
end

ac dec 20 1k 10g
let gain_mag = abs(v(outp)-v(outn))
if $held
  wrdata gain_int.txt gain_mag
end

noise v(outp,outn) VINP dec 20 1k 10g
* the spectrum plot comes just before the totals plot
setplot previous
if $held
  wrdata noise_int.txt onoise_spectrum
end

noise v(xcmp.y,xcmp.x) VCIN dec 20 1k 10g
setplot previous
if $held
  wrdata noise_cmp.txt onoise_spectrum inoise_spectrum
end

* Contributors to the comparator's latch noise, one spectrum per device. The
* summary is a run of its own, so the records above stay as they were.
noise v(xcmp.y,xcmp.x) VCIN dec 20 1k 10g 1
setplot previous
if $held
  set filetype=ascii
  write noise_devices.raw
end
.endc
.end
