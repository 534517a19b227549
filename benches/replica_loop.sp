Cleduty replica loop gain by Tian probe
* ------------------------------------------------------------------------------
* replica_loop.sp    Replica loop phase margin
* ------------------------------------------------------------------------------

.param inject = 1

* the OTA's output common mode, a unit below vrefn
.param vocm = {vrefn - 0.1*(vrefp - vrefn)}

* ==============================================================================
* Supplies, references and bias current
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

XBIAS iref vrefp vrefn bias_ota bias_cmp vocm loop_out replica_gate vdd 0 cleduty_bias

* ==============================================================================
* Comparator as the tail load
* ==============================================================================

* inputs outside the window so that the latch holds one state
VINP inp_src 0 {vocm+0.2}
RINP inp_src inp 500
VINN inn_src 0 {vocm-0.2}
RINN inn_src inn 500

XCMP inp inn out outb bias_cmp vdd 0 cleduty_comparator

* DAC switches on the buffers, resistors end on the virtual grounds
XDAC out outb vrefp vrefn dacp dacn vdd 0 cleduty_dac
VVGP dacp 0 {vcm}
VVGN dacn 0 {vcm}
XPWM out 0 0 vdd vdd pwm_load sky130_fd_sc_hd__inv_1

* estimated wires: tail bias line about 100 um, pwm and pwmb; the OTA bias
* line carries the OTA's 80 W=4 L=2 mirror gates, about 4 pF
CWCMP  bias_cmp 0 20f
CWOTA  bias_ota 0 4p
CWPWM  out      0 20f
CWPWMB outb     0 20f

* ==============================================================================
* Tian probe
* ==============================================================================

* In series between the cell's loop_out and replica_gate ports, which the
* loop's top level joins, so the probe sits in the loop as drawn.
VPROBE loop_out replica_gate dc 0 ac {inject}
IPROBE 0 replica_gate dc 0 ac {1-inject}

.control
set num_threads=1
option noinit

* voltage injection
save v(replica_gate) i(VPROBE)
ac dec 40 10 10g
let voltage_run = v(replica_gate)
let current_run = i(VPROBE)
set voltage_plot = "$curplot"

* current injection
alterparam inject = 0
reset
save v(replica_gate) i(VPROBE)
ac dec 40 10 10g
let v1 = {$voltage_plot}.voltage_run
let i1 = {$voltage_plot}.current_run
let v2 = v(replica_gate)
let i2 = i(VPROBE)

* return ratio, positive for negative feedback at low frequency
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) - v1 - i2))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

meas ac dc_gain_db find loop_db at=10
meas ac crossover when loop_db=0 fall=last
meas ac crossover_phase find loop_phase at=crossover
let pm_deg = 180 + crossover_phase
let crossover_mhz = crossover/1e6
echo "loop_dc_gain_db = $&dc_gain_db"
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"

let t_re = real(loop)
let t_im = imag(loop)
set wr_singlescale
set wr_vecnames
wrdata loop_replica.txt t_re t_im
.endc

.end
