Cleduty comparator trip points, delay, edge skew, margins and noise
* ------------------------------------------------------------------------------
* comparator.sp    Comparator trip points, delay, skew and noise
* ------------------------------------------------------------------------------

* inside and beyond the trip points for the step run, filled in from the ramps
.param trip_hi = 0.2
.param trip_lo = -0.2
.param inside  = 0.1
.param beyond  = 0.01
.param noise_vd = 0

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

XBIAS iref vrefp vrefn bias_ota bias_cmp vdd_bias 0 cleduty_bias

* ==============================================================================
* Input drive
* ==============================================================================

* Integrator outputs around vocm = vrefp, 500 ohm each. Up to 8 us the input
* ramps -0.3 V to 0.3 V and back for the trip points. From 8 us it holds well
* inside the window and steps 10 mV beyond each trip point with 100 ps edges.
VINP inp_src 0 dc {vrefp+noise_vd/2} ac 1 pwl(
+ 0        {vrefp-0.15}
+ 4u       {vrefp+0.15}
+ 8u       {vrefp-0.15}
+ 8.1u     {vrefp-0.15}
+ 8.11u    {vrefp+(trip_hi-inside)/2}
+ 8.4u     {vrefp+(trip_hi-inside)/2}
+ 8.4001u  {vrefp+(trip_hi+beyond)/2}
+ 8.6u     {vrefp+(trip_hi+beyond)/2}
+ 8.61u    {vrefp+0.15}
+ 8.7u     {vrefp+0.15}
+ 8.71u    {vrefp+(trip_lo+inside)/2}
+ 9u       {vrefp+(trip_lo+inside)/2}
+ 9.0001u  {vrefp+(trip_lo-beyond)/2} )
VINN inn_src 0 dc {vrefp-noise_vd/2} pwl(
+ 0        {vrefp+0.15}
+ 4u       {vrefp-0.15}
+ 8u       {vrefp+0.15}
+ 8.1u     {vrefp+0.15}
+ 8.11u    {vrefp-(trip_hi-inside)/2}
+ 8.4u     {vrefp-(trip_hi-inside)/2}
+ 8.4001u  {vrefp-(trip_hi+beyond)/2}
+ 8.6u     {vrefp-(trip_hi+beyond)/2}
+ 8.61u    {vrefp-0.15}
+ 8.7u     {vrefp-0.15}
+ 8.71u    {vrefp-(trip_lo+inside)/2}
+ 9u       {vrefp-(trip_lo+inside)/2}
+ 9.0001u  {vrefp-(trip_lo-beyond)/2} )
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

* estimated wires: pwm and pwmb about 100 um, OTA bias line and tail bias line
CWPWM  out      0 20f
CWPWMB outb     0 20f
CWOTA  bias_ota 0 50f
CWCMP  bias_cmp 0 20f

* stable branch for the noise operating point: out high, x low
.nodeset v(xdut.x)={vdd-0.7} v(xdut.y)={vdd-0.05}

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
reset
save v(inp) v(inn) v(out) v(outb) i(VDDCMP) i(VDDBIAS)
+ @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm0.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xm0.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xm0.msky130_fd_pr__nfet_01v8[id]
* the ramps again at 1 ns steps, then the steps at the edges' own resolution
tran 10p 9.2u 7.9u 1n
let vd = v(inp) - v(inn)

meas tran in_rise   when vd=$up      rise=1 from=8.399u
meas tran out_rise  when v(out)=$mid     rise=1 from=8.399u
meas tran outb_fall when v(outb)=$mid    fall=1 from=8.399u
meas tran in_fall   when vd=$down    fall=1 from=8.999u
meas tran out_fall  when v(out)=$mid     fall=1 from=8.999u
meas tran outb_rise when v(outb)=$mid    rise=1 from=8.999u
let delay_rise_ns = (out_rise - in_rise)*1e9
let delay_fall_ns = (out_fall - in_fall)*1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let skew_rise = abs(outb_fall - out_rise)*1e9
let skew_fall = abs(outb_rise - out_fall)*1e9
let edge_skew_ns = max(skew_rise, skew_fall)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_ns = $&delay_ns"
echo "edge_skew_ns = $&edge_skew_ns"

* supply currents, settled inside the window
meas tran cmp_supply  avg i(VDDCMP)  from=8.3u to=8.39u
meas tran bias_supply avg i(VDDBIAS) from=8.3u to=8.39u
meas tran tail_id find @m.xdut.xm0.msky130_fd_pr__nfet_01v8[id] at=8.39u
let cmp_current_ua  = -cmp_supply*1e6
let bias_current_ua = -bias_supply*1e6
let tail_current_ua = tail_id*1e6
echo "cmp_current_ua = $&cmp_current_ua"
echo "bias_current_ua = $&bias_current_ua"
echo "tail_current_ua = $&tail_current_ua"

* ------------------------------------------------------------------------------
* Drain-source margins over Vdsat
* ------------------------------------------------------------------------------

* Input pair and tail, read at six settled points: both window extremes,
* inside the window before each step and after each step. Diode loads are
* saturated whenever they conduct, and the cross-coupled pair, the output-stage
* switches and the inverters are off or in triode by design.
let h_m1a = abs(@m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h_m1b = abs(@m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h_m2a = abs(@m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h_m2b = abs(@m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h_m0  = abs(@m.xdut.xm0.msky130_fd_pr__nfet_01v8[vds])  - abs(@m.xdut.xm0.msky130_fd_pr__nfet_01v8[vdsat])
let settled = (time gt 8.08u) and (time lt 8.09u)
foreach start 8.38u 8.58u 8.68u 8.98u 9.18u
  let settled = settled or ((time gt $start) and (time lt $start + 10n))
end
let margin = 10
foreach device h_m1a h_m1b h_m2a h_m2b h_m0
  let device_margin = vecmin($device + 10*(1 - settled))
  let device_mv = device_margin*1000
  echo "margin of $device: $&device_mv mV"
  if device_margin < margin
    let margin = device_margin
  end
end
let margin_mv = margin*1000
echo "margin_mv = $&margin_mv"

* ------------------------------------------------------------------------------
* Noise 5 mV inside the window on the out-high branch
* ------------------------------------------------------------------------------

let noise_point = $down + 0.005
alterparam noise_vd = $&noise_point
reset
op
let branch = v(out)
echo "noise branch: out at $&branch V"

* the figures stand only on the out-high branch
if branch gt $mid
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
