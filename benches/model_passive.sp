model_passive: Rin, Rdac, DAC levels and C for the behavioural model
* ------------------------------------------------------------------------------
* model_passive.sp    Rin, Rdac, DAC levels and C at one corner
* ------------------------------------------------------------------------------
*
* measure.model runs this deck in its own folder, where corner.spice includes
* the corner's models and cells, and loop_devices.spice holds Rin and C as
* cleduty_loop draws them.

.include corner.spice
.include loop_devices.spice

VDD vdd 0 {vdd}

* ==============================================================================
* Rin with its series test gate
* ==============================================================================

* 0.15 V across each side, the swing of a 0.3 V DC input, into virtual
* grounds held at vcm
VEN       en     0 0
VSHUNT    shunt  0 {vcm}
VRINP     rin_p  0 {vcm+0.15}
VRINN     rin_n  0 {vcm-0.15}
XSW rin_p rin_n gate_p gate_n shunt en vdd 0 cleduty_testsw
XRINP gate_p vg_rin_p 0 loop_rinp
XRINN gate_n vg_rin_n 0 loop_rinn
VVGRINP   vg_rin_p 0 {vcm}
VVGRINN   vg_rin_n 0 {vcm}

* ==============================================================================
* DAC with pwm high, from the bench references
* ==============================================================================

VREFP     vrefp_src 0 {vrefp}
RREFP     vrefp_src vrefp 20
VREFN     vrefn_src 0 {vrefn}
RREFN     vrefn_src vrefn 20
VPWM      pwm    0 {vdd}
VPWMB     pwmb   0 0
XDAC pwm pwmb vrefp vrefn vg_dac_p vg_dac_n vdd 0 cleduty_dac
VVGDACP   vg_dac_p 0 {vcm}
VVGDACN   vg_dac_n 0 {vcm}

* ==============================================================================
* C, 0.1 V across as between vocm and a virtual ground
* ==============================================================================

VCTOP     c_top  0 dc {vcm} ac 1
VCBOT     c_bot  0 {vcm+0.1}
XCP c_top c_bot loop_cp

.control
op
let r_in_p = 0.15/abs(i(VRINP))
let r_in_n = 0.15/abs(i(VRINN))
let r_in_kohm = (r_in_p + r_in_n)/2/1000

* pwm high puts the p side on vrefn and the n side on vrefp
let r_dac_p = (v(xdac.swp) - v(vg_dac_p))/i(VVGDACP)
let r_dac_n = (v(xdac.swn) - v(vg_dac_n))/i(VVGDACN)
let r_dac_kohm = (r_dac_p + r_dac_n)/2/1000
let v_dac_high = v(xdac.swn)
let v_dac_low = v(xdac.swp)
echo "r_in_kohm = $&r_in_kohm"
echo "r_dac_kohm = $&r_dac_kohm"
echo "v_dac_high = $&v_dac_high"
echo "v_dac_low = $&v_dac_low"

ac lin 1 1meg 1meg
let c_int_pf = abs(i(VCTOP))/(2*pi*1e6)*1e12
echo "c_int_pf = $&c_int_pf"
.endc
.end
