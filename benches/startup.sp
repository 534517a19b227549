startup: whole loop after a 1 us supply ramp, bias generator alone after 100 us
* ------------------------------------------------------------------------------
* startup.sp    Start-up from fast and slow supply ramps
* ------------------------------------------------------------------------------
*
* Two circuits share the deck and each runs with the other's supply held at
* zero. The bias generator alone is judged against the tail current of the
* running loop, so a replica loop resting in a wrong state fails even when it
* has settled. The startup_forced bench starts the same loop from the
* replica loop's triode state.
*
* The current judged is that of one finger of the comparator's tail halves,
* copied by a bench device on the tail gate line bias_cmp and scaled by the
* halves' 40 fingers. The drawn cells renumber their devices once extracted,
* so no device inside them can be read. The copy's drain is held 0.5 V under
* vdd, about where the tails' own drains sit. The column keeps the name
* i_cmp_tail that the post script is given.

.include spice/cleduty.spice
.include benches/fixture.spice

.param loop_on = 1
.param bias_on = 0

* ==============================================================================
* Whole loop, 1 us ramp
* ==============================================================================

XDUT inp inn vcm vrefp vrefn iref test_en pwm vdd 0 cleduty
XFIX vcm vrefp vrefn iref test_en pwm vdd 0 bench_fixture
XIN inp inn 0 bench_input_dc vin=0
VDD vdd 0 pwl(0 0 1u {vdd*loop_on})

* tail current copy, one 24 um finger of a tail half
XSENSE sense xdut.xloop.bias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
VSENSE sense 0 pwl(0 0 1u {(vdd - 0.5)*loop_on})

* ==============================================================================
* Bias generator alone, 100 us ramp
* ==============================================================================

XBIAS biref bvrefp bvrefn bbias_ota bbias_cmp bvocm breplica_gate breplica_gate bvdd 0 cleduty_bias
XBFIX bvcm bvrefp bvrefn biref btest_en bpwm bvdd 0 bench_fixture
VBDD bvdd 0 pwl(0 0 100u {vdd*bias_on})

* the same tail current copy
XBSENSE bsense bbias_cmp bvdd bvdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
VBSENSE bsense 0 pwl(0 0 100u {(vdd - 0.5)*bias_on})

* the comparator is the bias generator's load, held on its low branch
XBCMP bcinp bcinn bpwm bpwmb bbias_cmp bvdd 0 cleduty_comparator
XBDAC bpwm bpwmb bvrefp bvrefn bvcm bvcm bvdd 0 cleduty_dac
VBCINP bcinp_src bvocm -0.1
RBCINP bcinp_src bcinp 500
VBCINN bcinn_src bvocm 0.1
RBCINN bcinn_src bcinn 500

* the OTA is the other load, its 80 mirror gates on bias_ota; its inputs sit
* at vcm and its outputs are free, which changes nothing in its bias branch
XBOTA bvgp bvgn bouta boutb bouta boutb bvocm bvrefp bbias_ota bvdd 0 cleduty_ota
RBVGP bvcm bvgp 100
RBVGN bvcm bvgn 100

* ==============================================================================
* Runs
* ==============================================================================

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* 13 us, so that the closing stretch lies beyond the 10 us limit, at the
* limit_cycle bench's 0.2 ns steps
save v(pwm) i(VSENSE)
tran 0.2n 13u
let i_cmp_tail = -40*i(VSENSE)
wrdata startup_loop.txt i_cmp_tail v(pwm)

alterparam loop_on = 0
alterparam bias_on = 1
reset
save i(VBSENSE)
tran 10n 110u
let i_cmp_tail = -40*i(VBSENSE)
wrdata startup_bias.txt i_cmp_tail
.endc
.end
