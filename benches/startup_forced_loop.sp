startup_forced: whole loop started from the replica's triode state
* ------------------------------------------------------------------------------
* startup_forced_loop.sp    Whole loop from the replica loop's triode state
* ------------------------------------------------------------------------------
*
* The loop starts with replica_gate and bias_cmp held at vss until 1 us, the
* replica loop's triode state, which it must leave. measure.decks runs
* startup_bias.sp after it, and the bias generator alone, which the startup
* bench shows to settle in its one state, is judged against the loop's final
* tail current, so a loop that stays in the triode state fails even when it
* has settled.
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

* Bench-only clamps hold the replica loop's nodes at vss through the ramp and
* let go at 1 us. A nodeset would not hold them, because gmin stepping drops it.
VFORCE force 0 pwl(0 1.8 1u 1.8 1.01u 0)
XCLAMPG xdut.xloop.replica_gate force 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1
XCLAMPB xdut.xloop.bias_cmp force 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=1 m=1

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
wrdata startup_forced.txt i_cmp_tail v(pwm)
.endc
.end
