model_comparator: comparator trip points and delays at the loop's slope
* ------------------------------------------------------------------------------
* model_comparator.sp    Comparator trip points and delays at the loop slope
* ------------------------------------------------------------------------------
*
* measure.model runs this deck in its own folder, where corner.spice includes
* the corner's models and cells, and ramp.spice sets slope, the integrator
* outputs' differential slope in the loop at zero input (V/s).

.include corner.spice
.include ramp.spice

* Four runs, up through the upper trip point and down through the lower one,
* first at the loop's slope and then slowly over the last part of each fast
* ramp for the trip points. Each starts outside the window on the far side
* (-0.4 V for a ramp up), where the comparator has a single operating point,
* on the branch that high names. It ramps at the loop's slope to ramp_from, as
* from the loop's last turn, and then to ramp_to in ramp_time.
.param high = 0
.param rest = {0.4*(2*high - 1)}
.param ramp_from = 0  ramp_to = 0.6  ramp_time = {0.6/slope}

* the loop's slope for the control block
.csparam slope = {slope}

* ==============================================================================
* Supply, references and bias
* ==============================================================================

VDD      vdd       0  {vdd}

* reference buffers, 20 ohm each
VREFP    vrefp_src 0  {vrefp}
RREFP    vrefp_src vrefp 20
VREFN    vrefn_src 0  {vrefn}
RREFN    vrefn_src vrefn 20

* 10 uA into the pin, 10 Mohm and a 1 pF pad beside it
IIREF    0 iref 10u
RIREF    iref 0 10meg
CIREF    iref 0 1p

XBIAS iref vrefp vrefn bias_ota bias_cmp vocm replica_gate replica_gate vdd 0 cleduty_bias

* ==============================================================================
* Input drive about the bias generator's vocm, 500 ohm each side
* ==============================================================================

VDRIVE drive 0 pwl(0 {rest} 10n {rest} {10n+abs(ramp_from-rest)/slope} {ramp_from}
+ {10n+abs(ramp_from-rest)/slope+ramp_time} {ramp_to})
BINP inp_src 0 v = v(vocm) + v(drive)/2
BINN inn_src 0 v = v(vocm) - v(drive)/2
RINP inp_src inp 500
RINN inn_src inn 500

XDUT inp inn out outb bias_cmp vdd 0 cleduty_comparator

* ==============================================================================
* Loads as in the loop
* ==============================================================================

* DAC switches, its resistors end on virtual grounds at vcm
XDAC out outb vrefp vrefn dacp dacn vdd 0 cleduty_dac
VVGP dacp 0 {vcm}
VVGN dacn 0 {vcm}

* pwm pin drives one standard-cell input
XPWM out 0 0 vdd vdd pwm_load sky130_fd_sc_hd__inv_1

* wires as estimated in cleduty_loop; the OTA bias line carries the OTA's 80
* W=4 L=2 mirror gates, about 4 pF
CWIP   inp      0 12f
CWIN   inn      0 12f
CWPWM  out      0 20f
CWPWMB outb     0 20f
CWOTA  bias_ota 0 4p
CWCMP  bias_cmp 0 20f

* operating point guesses on the branch that high names
.param guess_bias = {vdd-1.0}  guess_amp = {vdd-1.0}  guess_drain_a = 0.35  guess_drain_b = 0.4
.param guess_source_a = {vdd-0.35}  guess_source_b = {vdd-0.35}  guess_tail_gate = {vdd-1.0}
.param guess_source_p = {vdd-0.35}  guess_source_n = {vdd-0.35}
.nodeset v(xdut.x)={0.72-0.37*high} v(xdut.y)={0.35+0.37*high}
+ v(xdut.rail_p)={vdd*high} v(xdut.rail_n)={vdd*(1-high)}
+ v(xdut.drive_p)={vdd*(1-high)} v(xdut.drive_n)={vdd*high} v(out)={vdd*high} v(outb)={vdd*(1-high)}
+ v(replica_gate)={guess_bias} v(xbias.amp_drain)={guess_amp} v(xbias.drain_a)={guess_drain_a}
+ v(xbias.drain_b)={guess_drain_b} v(xbias.source_a)={guess_source_a} v(xbias.source_b)={guess_source_b}
+ v(bias_cmp)={guess_tail_gate} v(xdut.source_p)={guess_source_p} v(xdut.source_n)={guess_source_n}

.control
option noinit

* ------------------------------------------------------------------------------
* Ramps at the loop's slope
* ------------------------------------------------------------------------------

save v(drive) v(out) v(xdac.swp) v(xdac.swn) v(vdd) v(vrefp) v(vrefn)
let run_time = 15n + 1/slope
tran 10p $&run_time 0 100p
let mid = v(vdd)[0]/2
set mid = "$&mid"
let dac_mid = (v(vrefp)[0] + v(vrefn)[0])/2
set dac_mid = "$&dac_mid"
meas tran out_start find v(out) at=10n
meas tran out_rise  when v(out)=$mid rise=1
meas tran edge_hi   find v(drive) at=out_rise

* pwm rising sends swp to vrefn and swn to vrefp
meas tran swp_fall  when v(xdac.swp)=$dac_mid fall=1
meas tran swn_rise  when v(xdac.swn)=$dac_mid rise=1
let dac_rise_ns = ((swp_fall + swn_rise)/2 - out_rise)*1e9
let start_low = out_start lt $mid
let edge_hi_mv = edge_hi*1000
echo "start_low = $&start_low"
echo "edge_hi_mv = $&edge_hi_mv"
echo "dac_rise_ns = $&dac_rise_ns"
let from_hi = edge_hi - 8n*slope - 0.01
let to_hi = edge_hi + 0.005
let knee_hi = 10n + (from_hi + 0.4)/slope
set from_hi = "$&from_hi"
set to_hi = "$&to_hi"
set knee_hi = "$&knee_hi"

alterparam high = 1
alterparam ramp_to = -0.6
reset
save v(drive) v(out) v(xdac.swp) v(xdac.swn)
tran 10p $&run_time 0 100p
meas tran out_start find v(out) at=10n
meas tran out_fall  when v(out)=$mid fall=1
meas tran edge_lo   find v(drive) at=out_fall
meas tran swp_rise  when v(xdac.swp)=$dac_mid rise=1
meas tran swn_fall  when v(xdac.swn)=$dac_mid fall=1
let dac_fall_ns = ((swp_rise + swn_fall)/2 - out_fall)*1e9
let start_high = out_start gt $mid
let edge_lo_mv = edge_lo*1000
echo "start_high = $&start_high"
echo "edge_lo_mv = $&edge_lo_mv"
echo "dac_fall_ns = $&dac_fall_ns"
let from_lo = edge_lo + 8n*slope + 0.01
let to_lo = edge_lo - 0.005
let knee_lo = 10n + (0.4 - from_lo)/slope
set from_lo = "$&from_lo"
set to_lo = "$&to_lo"
set knee_lo = "$&knee_lo"

* ------------------------------------------------------------------------------
* Slow ramps for the trip points
* ------------------------------------------------------------------------------

* Each slow ramp covers the last 8 ns of loop slope before its fast edge and
* 5 mV past it over 250 ns, about 0.25 mV/ns at the typical corner. The
* comparator must still be on its first branch where the slow ramp begins,
* which holds wherever the delay is under 8 ns.
alterparam high = 0
alterparam ramp_from = $from_hi
alterparam ramp_to = $to_hi
alterparam ramp_time = 250n
reset
save v(drive) v(out)
let run_time = $knee_hi + 255n
tran 10p $&run_time 0 200p
meas tran slow_start find v(out) at=$knee_hi
meas tran slow_rise  when v(out)=$mid rise=1
meas tran trip_hi    find v(drive) at=slow_rise
let slow_start_low = slow_start lt $mid
let trip_hi_mv = trip_hi*1000
echo "slow_start_low = $&slow_start_low"
echo "trip_hi_mv = $&trip_hi_mv"

alterparam high = 1
alterparam ramp_from = $from_lo
alterparam ramp_to = $to_lo
reset
save v(drive) v(out)
let run_time = $knee_lo + 255n
tran 10p $&run_time 0 200p
meas tran slow_start find v(out) at=$knee_lo
meas tran slow_fall  when v(out)=$mid fall=1
meas tran trip_lo    find v(drive) at=slow_fall
let slow_start_high = slow_start gt $mid
let trip_lo_mv = trip_lo*1000
echo "slow_start_high = $&slow_start_high"
echo "trip_lo_mv = $&trip_lo_mv"
.endc

.end
