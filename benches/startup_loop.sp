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
* The current judged is that of the replica's tail XMTA in cleduty_bias, whose
* gate the comparator's tail halves follow. The comparator's own devices are
* renumbered once its extracted layout replaces the schematic, and the bias
* generator stays a schematic. The column keeps the name i_cmp_tail that the
* post script is given.

.include corner.spice

* ==============================================================================
* Whole loop, 1 us ramp
* ==============================================================================

XDUT inp inn vcm vrefp vrefn iref test_en pwm vdd 0 cleduty
XFIX vcm vrefp vrefn iref test_en pwm vdd 0 bench_fixture
XIN inp inn 0 bench_input_dc vin=0
VDD vdd 0 pwl(0 0 1u {vdd})

* ==============================================================================
* Run
* ==============================================================================

.control
set wr_singlescale
set wr_vecnames

* 13 us, so that the closing stretch lies beyond the 10 us limit, at the
* limit_cycle bench's 0.2 ns steps
save v(pwm) @m.xdut.xloop.xbias.xmta.msky130_fd_pr__pfet_01v8_lvt[id]
tran 0.2n 13u
let i_cmp_tail = -@m.xdut.xloop.xbias.xmta.msky130_fd_pr__pfet_01v8_lvt[id]
wrdata startup_loop.txt i_cmp_tail v(pwm)
.endc
.end
