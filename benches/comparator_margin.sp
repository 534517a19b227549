Cleduty comparator input pair and tail margins on the schematic
* ------------------------------------------------------------------------------
* comparator_margin.sp    Comparator pair and tail saturation margins
* ------------------------------------------------------------------------------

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

* integrator outputs around vocm, 500 ohm each, ramped -0.4 V to 0.4 V and back
VINP inp_src 0 pwl(0 {vocm-0.2} 4u {vocm+0.2} 8u {vocm-0.2})
VINN inn_src 0 pwl(0 {vocm+0.2} 4u {vocm-0.2} 8u {vocm+0.2})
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

* Operating point on the out-low branch. The bias loop's nodes are guessed
* too, because without them Newton fails from the guess and gmin stepping
* settles on the other branch.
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
* Trip points and margins from slow ramps

* Device probes need the schematic, because extraction renumbers the devices.
* ------------------------------------------------------------------------------

save v(inp) v(inn) v(out) v(vdd)
+ @m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xm0p.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm0p.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xm0n.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xdut.xm0n.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat]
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

* The resting half of the window is the one the input crosses on its way to
* the next trip point, from the centre to 5 mV short of it. The far half is
* the stretch just after a trip, where the conducting input device carries
* most of the tail and its diode load lifts its drain.
let rising = time lt 4u
let falling = time gt 4u
let resting = (rising and (vd ge 0) and (vd le trip_up - 0.005)) or (falling and (vd le 0) and (vd ge trip_down + 0.005))
let far = (rising and (vd lt 0) and (vd ge trip_down + 0.005)) or (falling and (vd gt 0) and (vd le trip_up - 0.005))
let h_m1a = abs(@m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h_m2a = abs(@m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h_m0p = abs(@m.xdut.xm0p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm0p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h_m0n = abs(@m.xdut.xm0n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm0n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let h_m3 = abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h_m4 = abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h_m5 = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let h_m6 = abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin = 10
let margin_far = 10
echo "margin table, mV over Vdsat: device, resting half, far half"
foreach device h_m1a h_m2a h_m0p h_m0n
  let rest_min = vecmin($device + 10*(1 - resting))
  let far_min = vecmin($device + 10*(1 - far))
  let rest_mv = rest_min*1000
  let far_mv = far_min*1000
  echo "  $device $&rest_mv $&far_mv"
  if rest_min < margin
    let margin = rest_min
  end
  if far_min < margin_far
    let margin_far = far_min
  end
end

* The latch loads are printed but not judged. A cross device holds its node
* low in triode until the trip, and a diode cannot leave saturation, so the
* model's Vdsat says nothing about their headroom.
echo "latch loads, mV over Vdsat: device, resting half, far half"
foreach device h_m3 h_m4 h_m5 h_m6
  let rest_min = vecmin($device + 10*(1 - resting))
  let far_min = vecmin($device + 10*(1 - far))
  let rest_mv = rest_min*1000
  let far_mv = far_min*1000
  echo "  $device $&rest_mv $&far_mv"
end
let margin_mv = margin*1000
let margin_far_mv = margin_far*1000
echo "margin_mv = $&margin_mv"
echo "margin_far_mv = $&margin_far_mv"
.endc

.end
