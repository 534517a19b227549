* ------------------------------------------------------------------------------
* fixture.spice    Bench references, pin drivers and the pwm load
* ------------------------------------------------------------------------------

* ==============================================================================
* References, bias current and the pwm load
* ==============================================================================

.subckt bench_references vcm vrefp vrefn iref vdd vss
* reference buffers, 20 ohm each
VVCM vcm_src vss {vcm}
RVCM vcm_src vcm 20
VVREFP vrefp_src vss {vrefp}
RVREFP vrefp_src vrefp 20
VVREFN vrefn_src vss {vrefn}
RVREFN vrefn_src vrefn 20

* 10 uA into the pin, 10 Mohm and a 1 pF pad beside it
IIREF vss iref 10u
RIREF iref vss 10meg
CIREF iref vss 1p
.ends bench_references

.subckt bench_fixture vcm vrefp vrefn iref test_en pwm vdd vss
XREF vcm vrefp vrefn iref vdd vss bench_references

* test_en from a logic driver with 1 kohm output resistance
VTEST test_src vss 0
RTEST test_src test_en 1k

* pwm drives one standard-cell input
XLOAD pwm vss vss vdd vdd pwm_load sky130_fd_sc_hd__inv_1
.ends bench_fixture

* ==============================================================================
* Differential input source, 100 ohm per side
* ==============================================================================

.subckt bench_input_dc inp inn vss vin=0
VINP inp_src vss {vcm+vin/2}
RINP inp_src inp 100
VINN inn_src vss {vcm-vin/2}
RINN inn_src inn 100
.ends bench_input_dc
