tone: per-period duty against a 100 kHz tone at -6 dBFS
* ------------------------------------------------------------------------------
* tone.sp    Duty against a 100 kHz input tone
* ------------------------------------------------------------------------------

.include spice/cleduty.spice
.include benches/fixture.spice

* ==============================================================================
* Circuit
* ==============================================================================

XDUT inp inn vcm vrefp vrefn iref test_en pwm vdd 0 cleduty
XFIX vcm vrefp vrefn iref test_en pwm vdd 0 bench_fixture
VDD vdd 0 pwl(0 0 200n {vdd})

* 0.25 V peak differential, starting once the loop has settled (2 us)
VINP inp_src 0 sin({vcm} 0.125 100k 2u 0 0)
RINP inp_src inp 100
VINN inn_src 0 sin({vcm} -0.125 100k 2u 0 0)
RINN inn_src inn 100

* ==============================================================================
* Run
* ==============================================================================

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pwm) v(inp) v(inn)
tran 0.1n 18u
wrdata tone.txt v(pwm) v(inp) v(inn)
.endc
.end
