startup_loop: whole loop after a 1 us supply ramp
* ------------------------------------------------------------------------------
* startup_loop.sp    Whole loop from a fast supply ramp
* ------------------------------------------------------------------------------
*
* measure.decks runs this deck and startup_bias.sp one after the other, each
* in a simulation of its own, because a circuit held idle in the other's run
* still costs every time step. The startup_forced bench starts the same loop
* from the replica loop's triode state.
*
* The current judged is that of one finger of the comparator's tail halves,
* copied by a bench device on the tail gate line bias_cmp and scaled by the
* halves' 40 fingers. The drawn cells renumber their devices once extracted,
* so no device inside them can be read. The copy's drain is held 0.5 V under
* vdd, about where the tails' own drains sit. The column keeps the name
* i_cmp_tail that the post script is given.

.include corner.spice

* ==============================================================================
* Whole loop, 1 us ramp
* ==============================================================================

XDUT inp inn vcm vrefp vrefn iref test_en pwm vdd 0 cleduty
XFIX vcm vrefp vrefn iref test_en pwm vdd 0 bench_fixture
XIN inp inn 0 bench_input_dc vin=0
VDD vdd 0 pwl(0 0 1u {vdd})

* tail current copy, one 24 um finger of a tail half
XSENSE sense xdut.xloop.bias_cmp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 mult=1 m=1
VSENSE sense 0 pwl(0 0 1u {vdd - 0.5})

* ==============================================================================
* Run
* ==============================================================================

.control
set wr_singlescale
set wr_vecnames

* 13 us, so that the closing stretch lies beyond the 10 us limit, at the
* limit_cycle bench's 0.2 ns steps
save v(pwm) i(VSENSE)
tran 0.2n 13u
let i_cmp_tail = -40*i(VSENSE)
wrdata startup_loop.txt i_cmp_tail v(pwm)
.endc
.end
