linearity: duty against DC input from -0.3 to 0.3 V
* ------------------------------------------------------------------------------
* linearity.sp    Duty-cycle transfer at five DC inputs
* ------------------------------------------------------------------------------

.include spice/cleduty.spice
.include benches/fixture.spice

* ==============================================================================
* Circuit
* ==============================================================================

.param vin=0
XDUT inp inn vcm vrefp vrefn iref test_en pwm vdd 0 cleduty
XFIX vcm vrefp vrefn iref test_en pwm vdd 0 bench_fixture
XIN inp inn 0 bench_input_dc vin={vin}
VDD vdd 0 pwl(0 0 200n {vdd})

* ==============================================================================
* Five inputs, one record each
* ==============================================================================

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pwm)
let index = 0
foreach level -0.3 -0.15 0 0.15 0.3
  alterparam vin = $level
  reset
* 0.2 ns steps, as in limit_cycle; against 0.1 ns they moved the
* nonlinearity at ss_hot by 0.004% FS. 5 us, measured from 2 us: against 7 us
* from 4 us this moved it by 0.007% FS at tt and 0.0003% FS at ss_hot. A
* window under 3 us holds too few periods at 0.3 V and ss_hot.
  tran 0.2n 5u
  set outfile = pwm_{$&index}.txt
  wrdata $outfile v(pwm)
  let index = index + 1
end
.endc
.end
