model_apwm: behavioural model of the loop at one DC input
* ------------------------------------------------------------------------------
* model_apwm.sp    Behavioural model at one DC input
* ------------------------------------------------------------------------------
*
* measure.model runs this deck in its own folder, where .spiceinit loads the
* compiled model, corner.spice holds its card, and values.spice sets vin.

.include corner.spice
.include values.spice

* ==============================================================================
* Circuit
* ==============================================================================

VDD  vdd     0 {vdd}
VINP inp_src 0 {vcm+vin/2}
RINP inp_src inp 100
VINN inn_src 0 {vcm-vin/2}
RINN inn_src inn 100
NDUT inp inn pwm vdd 0 cleduty_model

* At the default reltol of 1e-3 the edge times of a tone record moved with
* the time step, and its SNDR came out about 10 dB low.
.option reltol=1e-4

* ==============================================================================
* Run
* ==============================================================================

* the model starts in its power-up state and settles within 1 us
.control
set wr_singlescale
set wr_vecnames
save v(pwm)
tran 0.1n 4u
wrdata pwm.txt v(pwm)
.endc
.end
