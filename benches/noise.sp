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
VDCP shift_p kick_p {vrefp-vcm}
VKICKP kick_p vgp 0
LDCN outp shift_n 1g
VDCN shift_n kick_n {vrefp-vcm}
VKICKN kick_n vgn 0

VDD vdd 0 {vdd}

* The op needs a guess, else gmin stepping can land on the comparator's
* balanced point with pwm and pwmb both low. pwm_held below catches it.
.option itl1=500
.nodeset v(pwm)=0 v(pwmb)={vdd} v(xint.xcmp.x)={vdd-0.3} v(xint.xcmp.y)={vdd-0.8}
.nodeset v(outp)={vrefp} v(outn)={vrefp} v(vgp)={vcm} v(vgn)={vcm}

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
VCINP cinp_src kick_c dc {vrefp+(trip_mv-5)/2000} ac 1
VKICKC kick_c 0 0
RCINP cinp_src cinp 100
VCINN cinn_src 0 dc {vrefp-(trip_mv-5)/2000}
RCINN cinn_src cinn 100
.nodeset v(cout)=0 v(coutb)={vdd} v(xcmp.x)={vdd-0.3} v(xcmp.y)={vdd-0.8}

* ==============================================================================
* Runs
* ==============================================================================

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Continuation into the held state: series sources first drive both comparators
* beyond their lower trip point, which leaves only the low branch, then the inputs
* move to the working point and the op restarts from that solution.
alter VKICKP dc = 0.15
alter VKICKN dc = -0.15
alter VKICKC dc = -0.25
op
alter VKICKP dc = 0
alter VKICKN dc = 0
alter VKICKC dc = 0
op

* the held state, which measure.noise checks before it gives a figure
let offset_p = 1000*abs(v(outp)-v(vrefp))
let offset_n = 1000*abs(v(outn)-v(vrefp))
let out_offset_mv = offset_p
if offset_n gt offset_p
  let out_offset_mv = offset_n
end
let pwm_held = (v(pwm) lt 0.1*v(vdd)) and (v(pwmb) gt 0.9*v(vdd))
let cmp_held = (v(cout) lt 0.1*v(vdd)) and (v(coutb) gt 0.9*v(vdd))
echo "out_offset_mv = $&out_offset_mv"
echo "pwm_held = $&pwm_held"
echo "cmp_held = $&cmp_held"
let op_ok = pwm_held and cmp_held and (out_offset_mv le 10)
echo "op_ok = $&op_ok"

* records only from a held operating point, so that a lost hold leaves the
* noise figure missing rather than wrong
set held = 0
if op_ok
  set held = 1
end

ac dec 20 1k 10g
let gain_mag = abs(v(outp)-v(outn))
if $held
  wrdata gain_int.txt gain_mag
end

noise v(outp,outn) VINP dec 20 1k 10g
* the spectrum plot comes just before the totals plot
setplot previous
if $held
  wrdata noise_int.txt onoise_spectrum
end

noise v(xcmp.y,xcmp.x) VCINP dec 20 1k 10g
setplot previous
if $held
  wrdata noise_cmp.txt onoise_spectrum inoise_spectrum
end
.endc
.end
