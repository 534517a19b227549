pulse_record: ngspice record of known pwm, DAC and supply waveforms
* ------------------------------------------------------------------------------
* pulse_record.sp    Known pwm, DAC and supply record for the tests
* ------------------------------------------------------------------------------

* pwm crosses 0.9 V at 13.1 ns and 123.3 ns of each 200 ns period (duty 0.551).
* The DAC node falls through 0.9 V 0.5 ns after pwm rises and rises 0.55 ns
* after pwm falls, so delta is -0.05 ns. The 2.4 kohm load draws 1.35 mW.

vpwm  pwm 0 pulse(0 1.8 13n 0.2n 0.2n 110n 200n)
rpwm  pwm 0 10k
vdac  dac 0 pulse(1.15 0.65 13.45n 0.3n 0.3n 109.95n 200n)
vdd   vdd 0 1.8
rload vdd 0 2.4k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15
tran 1n 1.45u
wrdata pulse_record.txt v(pwm) v(dac) i(vdd)
.endc
.end
