limit_cycle: zero-input limit cycle, supply power and offset
* ------------------------------------------------------------------------------
* limit_cycle.sp    Zero-input limit cycle of the whole loop
* ------------------------------------------------------------------------------

.include spice/cleduty.spice
.include benches/fixture.spice

* ==============================================================================
* Circuit
* ==============================================================================

XDUT inp inn vcm vrefp vrefn iref test_en pwm vdd 0 cleduty
XFIX vcm vrefp vrefn iref test_en pwm vdd 0 bench_fixture
XIN inp inn 0 bench_input_dc vin=0

* supply ramps over 200 ns so the loop starts as it does on the chip
VDD vdd 0 pwl(0 0 200n {vdd})

* ==============================================================================
* Run
* ==============================================================================

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pwm) v(xdut.xloop.xdac.swp) v(xdut.xloop.xdac.swn) i(vdd)
* 0.2 ns steps halve the cost of the 94 runs against 0.1 ns, and moved the
* frequency by 0.02% and the offset by 0.03 mV at tt and ss_hot
* 4 us, measured from 2 us: against a 6 us record measured from 4 us this moved
* the frequency by 0.02% and the offset by 0.11 mV at tt and ss_hot. A 3 us
* record from 1.5 us moved the offset by 0.29 mV at tt, because it drifts by
* about 0.1 mV a microsecond after the start.
tran 0.2n 4u
wrdata pwm.txt v(pwm) v(xdut.xloop.xdac.swp) v(xdut.xloop.xdac.swn) i(vdd)
.endc
.end
