model_loop: transistor loop at one DC input, against the behavioural model
* ------------------------------------------------------------------------------
* model_loop.sp    Transistor loop at one DC input for the model
* ------------------------------------------------------------------------------
*
* measure.model runs this deck in its own folder, where corner.spice includes
* the corner's models and cells, and values.spice sets vin.

.include corner.spice
.include values.spice

* ==============================================================================
* Circuit
* ==============================================================================

XDUT inp inn vcm vrefp vrefn iref test_en pwm vdd 0 cleduty
XFIX vcm vrefp vrefn iref test_en pwm vdd 0 bench_fixture
XIN inp inn 0 bench_input_dc vin={vin}

* supply ramps over 200 ns so the loop starts as it does on the chip
VDD vdd 0 pwl(0 0 200n {vdd})

* ==============================================================================
* Run
* ==============================================================================

* The frequency settles by 2 us, and 3 us more hold seven periods or more at
* 0.3 V. Steps of 0.2 ns halve the cost against 0.1 ns, and moved the three
* frequencies by under 0.02% at tt.
.control
set wr_singlescale
set wr_vecnames
save v(pwm)
tran 0.2n 5u
wrdata pwm.txt v(pwm)
.endc
.end
