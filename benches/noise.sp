noise: input-referred noise estimate from two .noise runs
* ------------------------------------------------------------------------------
* noise.sp    Integrator and comparator noise from .noise
* ------------------------------------------------------------------------------
*
* ngspice has no periodic noise analysis, so the loop is linearised in a held
* state: the DAC drives pwm = 0, the input sits at the full scale that cancels
* it, and a 1 GH inductor with a vocm - vcm level shift across each C sets the
* operating point. The comparator is run apart, 5 mV inside its window on the
* low branch, and measure.noise folds and shapes its noise.

.include spice/cleduty.spice
.include benches/fixture.spice

* ==============================================================================
* Integrator, held with pwm low
* ==============================================================================

XINT inp inn vcm vrefp vrefn iref test_en pwm pwmb vgp vgn outp outn outp outn vdd 0 cleduty_loop
XFIX vcm vrefp vrefn iref test_en pwm vdd 0 bench_fixture

* pwm low puts vrefp on the p side, so -0.5 V at the input cancels it
VINP inp_src 0 dc {vcm-0.25} ac 0.5
RINP inp_src inp 100
VINN inn_src 0 dc {vcm+0.25} ac -0.5
RINN inn_src inn 100

* bench-only DC paths across C
LDCP outn shift_p 1g
VDCP shift_p vgp {vrefp-vcm}
LDCN outp shift_n 1g
VDCN shift_n vgn {vrefp-vcm}

VDD vdd 0 {vdd}
.nodeset v(pwm)=0 v(pwmb)={vdd}

* ==============================================================================
* Comparator alone, 5 mV inside its window
* ==============================================================================

XCMP cinp cinn cout coutb cbias vdd 0 cleduty_comparator
XCBIAS ciref cvrefp cvrefn cbias_ota cbias vdd 0 cleduty_bias
XCDAC cout coutb cvrefp cvrefn cdacp cdacn vdd 0 cleduty_dac
XCFIX ccm cvrefp cvrefn ciref ctest_en cout vdd 0 bench_fixture
RCDACP cdacp ccm 1
RCDACN cdacn ccm 1

* integrator outputs modelled by 100 ohm sources at the trip level
.param trip_mv = 200
VCINP cinp_src 0 dc {vrefp+(trip_mv-5)/2000} ac 1
RCINP cinp_src cinp 100
VCINN cinn_src 0 dc {vrefp-(trip_mv-5)/2000}
RCINN cinn_src cinn 100
.nodeset v(cout)=0

* ==============================================================================
* Runs
* ==============================================================================

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let out_offset_mv = 1000*max(abs(v(outp)-v(vrefp)), abs(v(outn)-v(vrefp)))
let held = v(pwm) < 0.1*v(vdd)
let cmp_held = v(cout) < 0.1*v(vdd)
echo "out_offset_mv = $&out_offset_mv"
echo "pwm_held = $&held"
echo "cmp_held = $&cmp_held"

ac dec 20 1k 10g
let gain_mag = abs(v(outp)-v(outn))
wrdata gain_int.txt gain_mag

noise v(outp,outn) VINP dec 20 1k 10g
setplot noise1
wrdata noise_int.txt onoise_spectrum
setplot noise2
let onoise_int_total = onoise_total
setplot const

noise v(xcmp.latp,xcmp.latn) VCINP dec 20 1k 10g
setplot noise3
wrdata noise_cmp.txt inoise_spectrum
.endc
.end
