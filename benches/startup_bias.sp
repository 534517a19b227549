startup_bias: bias generator alone after a 100 us supply ramp
* ------------------------------------------------------------------------------
* startup_bias.sp    Bias generator alone from a slow supply ramp
* ------------------------------------------------------------------------------
*
* The bias generator alone is judged against the tail current of the running
* loop in startup_loop.sp or startup_forced_loop.sp, so a replica loop resting in a
* wrong state fails even when it has settled.

.include corner.spice

* ==============================================================================
* Bias generator alone, 100 us ramp
* ==============================================================================

XBIAS biref bvrefp bvrefn bbias_ota bbias_cmp bvocm breplica_gate breplica_gate bvdd 0 cleduty_bias
XBFIX bvcm bvrefp bvrefn biref btest_en bpwm bvdd 0 bench_fixture
VBDD bvdd 0 pwl(0 0 100u {vdd})

* the loop decks' tail current copy, on this generator's tail gate line
XBSENSE bsense bbias_cmp bvdd bvdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
VBSENSE bsense 0 pwl(0 0 100u {vdd - 0.5})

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
* Run
* ==============================================================================

.control
set wr_singlescale
set wr_vecnames
save i(VBSENSE)
tran 10n 110u
let i_cmp_tail = -40*i(VBSENSE)
wrdata startup_bias.txt i_cmp_tail
.endc
.end
