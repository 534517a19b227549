Cleduty comparator trip points, delay by stage, kickback and noise
* ------------------------------------------------------------------------------
* comparator.sp    Comparator trip points, delay, kickback and noise
* ------------------------------------------------------------------------------

* inside and beyond the trip points for the step run, filled in from the ramps
.param trip_hi = 0.3
.param trip_lo = -0.3
.param inside  = 0.1
.param beyond  = 0.01
.param noise_vd = 0
.param ramp     = 4u

* the OTA's output common mode, a unit below vrefn
.param vocm = {vrefn - 0.1*(vrefp - vrefn)}

* ==============================================================================
* Supplies, references and bias current
* ==============================================================================

* separate supplies so that the comparator and the bias current read apart
VDD      vdd       0  {vdd}
VDDCMP   vdd_cmp   0  {vdd}
VDDBIAS  vdd_bias  0  {vdd}

* reference buffers, 20 ohm each
VREFP    vrefp_src 0  {vrefp}
RREFP    vrefp_src vrefp 20
VREFN    vrefn_src 0  {vrefn}
RREFN    vrefn_src vrefn 20

* 10 uA into the pin, 10 Mohm and a 1 pF pad beside it
IIREF    0 iref 10u
RIREF    iref 0 10meg
CIREF    iref 0 1p

XBIAS iref vrefp vrefn bias_ota bias_cmp vocm replica_gate replica_gate vdd_bias 0 cleduty_bias

* ==============================================================================
* Input drive
* ==============================================================================

* Integrator outputs around vocm, 500 ohm each. The input ramps -0.4 V to
* 0.4 V and back, over 4 us each way for the trip points, then holds well
* inside the window and steps 10 mV beyond each trip point with 100 ps edges.
* The step run shortens the ramps to 10 ns, because its 20 ps time step would
* otherwise cross the whole 8 us again.
VINP inp_src 0 dc {vocm+noise_vd/2} ac 1 pwl(
+ 0                 {vocm-0.2}
+ {ramp}            {vocm+0.2}
+ {2*ramp}          {vocm-0.2}
+ {2*ramp+0.1u}     {vocm-0.2}
+ {2*ramp+0.11u}    {vocm+(trip_hi-inside)/2}
+ {2*ramp+0.4u}     {vocm+(trip_hi-inside)/2}
+ {2*ramp+0.4001u}  {vocm+(trip_hi+beyond)/2}
+ {2*ramp+0.6u}     {vocm+(trip_hi+beyond)/2}
+ {2*ramp+0.61u}    {vocm+0.2}
+ {2*ramp+0.7u}     {vocm+0.2}
+ {2*ramp+0.71u}    {vocm+(trip_lo+inside)/2}
+ {2*ramp+1u}       {vocm+(trip_lo+inside)/2}
+ {2*ramp+1.0001u}  {vocm+(trip_lo-beyond)/2} )
VINN inn_src 0 dc {vocm-noise_vd/2} pwl(
+ 0                 {vocm+0.2}
+ {ramp}            {vocm-0.2}
+ {2*ramp}          {vocm+0.2}
+ {2*ramp+0.1u}     {vocm+0.2}
+ {2*ramp+0.11u}    {vocm-(trip_hi-inside)/2}
+ {2*ramp+0.4u}     {vocm-(trip_hi-inside)/2}
+ {2*ramp+0.4001u}  {vocm-(trip_hi+beyond)/2}
+ {2*ramp+0.6u}     {vocm-(trip_hi+beyond)/2}
+ {2*ramp+0.61u}    {vocm-0.2}
+ {2*ramp+0.7u}     {vocm-0.2}
+ {2*ramp+0.71u}    {vocm-(trip_lo+inside)/2}
+ {2*ramp+1u}       {vocm-(trip_lo+inside)/2}
+ {2*ramp+1.0001u}  {vocm-(trip_lo-beyond)/2} )
RINP inp_src inp 500 noisy=0
RINN inn_src inn 500 noisy=0

XDUT inp inn out outb bias_cmp vdd_cmp 0 cleduty_comparator

* ==============================================================================
* Loads
* ==============================================================================

* DAC switches, its resistors end on the integrator's virtual grounds
XDAC out outb vrefp vrefn dacp dacn vdd 0 cleduty_dac
VVGP dacp 0 {vcm}
VVGN dacn 0 {vcm}

* pwm pin drives one standard-cell input
XPWM out 0 0 vdd vdd pwm_load sky130_fd_sc_hd__inv_1

* estimated wires: pwm and pwmb about 100 um, tail bias line; the OTA bias
* line carries the OTA's 80 W=4 L=2 mirror gates, about 4 pF
CWPWM  out      0 20f
CWPWMB outb     0 20f
CWOTA  bias_ota 0 4p
CWCMP  bias_cmp 0 20f

* Noise operating point on the out-low branch. The bias loop's nodes are
* guessed too, because without them Newton fails from the guess and gmin
* stepping settles on the other branch. The control section refines them.
.param guess_bias = {vdd-1.0}  guess_amp = {vdd-1.0}  guess_drain_a = 0.35  guess_drain_b = 0.4
.param guess_source_a = {vdd-0.35}  guess_source_b = {vdd-0.35}  guess_tail_gate = {vdd-1.0}
.param guess_source_p = {vdd-0.35}  guess_source_n = {vdd-0.35}
.nodeset v(xdut.x)=0.72 v(xdut.y)=0.35 v(xdut.rail_p)=0 v(xdut.rail_n)={vdd}
+ v(xdut.drive_p)={vdd} v(xdut.drive_n)=0 v(out)=0 v(outb)={vdd}
+ v(replica_gate)={guess_bias} v(xbias.amp_drain)={guess_amp} v(xbias.drain_a)={guess_drain_a}
+ v(xbias.drain_b)={guess_drain_b} v(xbias.source_a)={guess_source_a} v(xbias.source_b)={guess_source_b}
+ v(bias_cmp)={guess_tail_gate} v(xdut.source_p)={guess_source_p} v(xdut.source_n)={guess_source_n}

.control
set num_threads=1
option noinit

* ------------------------------------------------------------------------------
* Trip points from slow ramps
* ------------------------------------------------------------------------------

save v(inp) v(inn) v(out) v(vdd)
tran 2n 8u
let vd = v(inp) - v(inn)
meas tran vdd_level find v(vdd) at=10n
let half = vdd_level/2
set mid = "$&half"
meas tran trip_up   find vd when v(out)=$mid rise=1
meas tran trip_down find vd when v(out)=$mid fall=1
set up = "$&trip_up"
set down = "$&trip_down"
let trip_hi_mv = trip_up*1000
let trip_lo_mv = trip_down*1000
echo "trip_hi_mv = $&trip_hi_mv"
echo "trip_lo_mv = $&trip_lo_mv"

* ------------------------------------------------------------------------------
* Steps 10 mV beyond each trip point
* ------------------------------------------------------------------------------

alterparam trip_hi = $up
alterparam trip_lo = $down
alterparam ramp = 10n
reset
save v(inp) v(inn) v(inp_src) v(inn_src) v(out) v(outb) i(VDDCMP) i(VDDBIAS)
+ v(xdut.x) v(xdut.y) v(xdut.rail_p)
* at most 20 ps a step: the crawl past the trip point is slow and its length
* depends on the step size above that; the steps start 20 ns later than the
* times below name relative to the ramps' end
tran 10p 1.22u 0 20p
let vd = v(inp) - v(inn)
let latch = v(xdut.x) - v(xdut.y)

meas tran in_rise   when vd=$up      rise=1 from=0.419u
meas tran out_rise  when v(out)=$mid     rise=1 from=0.419u
meas tran outb_fall when v(outb)=$mid    fall=1 from=0.419u
meas tran in_fall   when vd=$down    fall=1 from=1.019u
meas tran out_fall  when v(out)=$mid     fall=1 from=1.019u
meas tran outb_rise when v(outb)=$mid    rise=1 from=1.019u
let delay_rise_ns = (out_rise - in_rise)*1e9
let delay_fall_ns = (out_fall - in_fall)*1e9

* stage by stage: input to latch flip, latch to the current-comparing stage's
* output, that output to out
meas tran latch_fall when latch=0         fall=1 from=0.419u
meas tran rail_rise  when v(xdut.rail_p)=$mid rise=1 from=0.419u
meas tran latch_rise when latch=0         rise=1 from=1.019u
meas tran rail_fall  when v(xdut.rail_p)=$mid fall=1 from=1.019u
let latch_rise_ns  = (latch_fall - in_rise)*1e9
let stage_rise_ns  = (rail_rise - latch_fall)*1e9
let buffer_rise_ns = (out_rise - rail_rise)*1e9
let latch_fall_ns  = (latch_rise - in_fall)*1e9
let stage_fall_ns  = (rail_fall - latch_rise)*1e9
let buffer_fall_ns = (out_fall - rail_fall)*1e9
echo "latch_rise_ns = $&latch_rise_ns"
echo "stage_rise_ns = $&stage_rise_ns"
echo "buffer_rise_ns = $&buffer_rise_ns"
echo "latch_fall_ns = $&latch_fall_ns"
echo "stage_fall_ns = $&stage_fall_ns"
echo "buffer_fall_ns = $&buffer_fall_ns"

* kickback: what a trip puts on the integrator outputs through their 500 ohm,
* differential, over the 20 ns after each step
let kick = abs(vd - (v(inp_src) - v(inn_src)))
meas tran kick_rise max kick from=0.4202u to=0.44u
meas tran kick_fall max kick from=1.0202u to=1.04u
let kickback_mv = max(kick_rise, kick_fall)*1000
echo "kickback_mv = $&kickback_mv"
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let skew_rise = abs(outb_fall - out_rise)*1e9
let skew_fall = abs(outb_rise - out_fall)*1e9
let edge_skew_ns = max(skew_rise, skew_fall)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "edge_skew_ns = $&edge_skew_ns"

* supply currents, settled inside the window
meas tran cmp_supply  avg i(VDDCMP)  from=0.32u to=0.41u
meas tran bias_supply avg i(VDDBIAS) from=0.32u to=0.41u
let cmp_current_ua  = -cmp_supply*1e6
let bias_current_ua = -bias_supply*1e6
echo "cmp_current_ua = $&cmp_current_ua"
echo "bias_current_ua = $&bias_current_ua"

* ------------------------------------------------------------------------------
* Noise 5 mV inside the window on the out-low branch
* ------------------------------------------------------------------------------

let noise_point = $up - 0.005
alterparam noise_vd = $&noise_point
reset
op
let guess = v(replica_gate)
alterparam guess_bias = $&guess
let guess = v(xbias.amp_drain)
alterparam guess_amp = $&guess
let guess = v(xbias.drain_a)
alterparam guess_drain_a = $&guess
let guess = v(xbias.drain_b)
alterparam guess_drain_b = $&guess
let guess = v(xbias.source_a)
alterparam guess_source_a = $&guess
let guess = v(xbias.source_b)
alterparam guess_source_b = $&guess
let guess = v(bias_cmp)
alterparam guess_tail_gate = $&guess
let guess = v(xdut.source_p)
alterparam guess_source_p = $&guess
let guess = v(xdut.source_n)
alterparam guess_source_n = $&guess
reset
op
let branch = v(out)
echo "noise branch: out at $&branch V"

* the figures stand only on the out-low branch
if branch lt $mid
  ac lin 1 1k 1k
  let gain_low = abs(v(xdut.y) - v(xdut.x))
  set gain = "$&gain_low"
  echo "noise gain: $gain"
  noise v(xdut.y, xdut.x) VINP lin 1 1meg 1meg
  let noise_nv_rthz = inoise_spectrum*1e9
  echo "noise_nv_rthz = $&noise_nv_rthz"
  noise v(xdut.y, xdut.x) VINP dec 20 1k 10g
  let noise_uvrms = onoise_total/$gain*1e6
  echo "noise_uvrms = $&noise_uvrms"
else
  echo "noise operating point fell on the wrong branch, no noise figures"
end
.endc

.end
