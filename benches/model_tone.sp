model_tone: behavioural model on a tone, for SNDR from its edge times
* ------------------------------------------------------------------------------
* model_tone.sp    Behavioural model on an input tone
* ------------------------------------------------------------------------------
*
* measure.model runs this deck in its own folder, where .spiceinit loads the
* compiled model, corner.spice holds its card, and values.spice sets the
* tone's amplitude (V peak differential), its frequency and the record's end.

.include corner.spice
.include values.spice

* ==============================================================================
* Circuit
* ==============================================================================

VDD  vdd     0 {vdd}
VINP inp_src 0 sin({vcm}  {amplitude/2} {tone} 0 0 0)
RINP inp_src inp 100
VINN inn_src 0 sin({vcm} {-amplitude/2} {tone} 0 0 0)
RINN inn_src inn 100
NDUT inp inn pwm vdd 0 cleduty_model

* At the default reltol of 1e-3 the edge times of a tone record moved with
* the time step, and its SNDR came out about 10 dB low.
.option reltol=1e-4

* ==============================================================================
* Run
* ==============================================================================

* steps of at most 0.1 ns keep the numerical noise floor about 100 dB under
* the tone, below the model's own third harmonic
.control
set wr_singlescale
set wr_vecnames
save v(pwm)
tran 0.1n $&stop
wrdata pwm.txt v(pwm)
.endc
.end
