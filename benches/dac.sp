dac: switch resistance and current edges of the feedback DAC
* ------------------------------------------------------------------------------
* dac.sp    DAC switch resistance and current edges
* ------------------------------------------------------------------------------

.include benches/fixture.spice

* ==============================================================================
* Circuit
* ==============================================================================

VDD vdd 0 {vdd}
XREF vcm vrefp vrefn iref vdd 0 bench_references

* d and db from kit inverters; an inv_4 (2.6 um NMOS, 4 um hvt PMOS) is
* weaker than the comparator's output stage (4 um and 8 um), so its edges are
* no faster than the loop's. Their inputs have 100 ps edges through 100 ohm.
VDRV  drive_src  0 pulse(0 {vdd} 300n 100p 100p 300n 1u)
VDRVB driveb_src 0 pulse({vdd} 0 300n 100p 100p 300n 1u)
RDRV  drive_src  drive  100
RDRVB driveb_src driveb 100
XINV  drive  0 0 vdd vdd db sky130_fd_sc_hd__inv_4
XINVB driveb 0 0 vdd vdd d  sky130_fd_sc_hd__inv_4

XDUT d db vrefp vrefn outp outn vdd 0 cleduty_dac

* Rdac ends on the integrator's virtual grounds, held at vcm
VVGP outp 0 {vcm}
VVGN outn 0 {vcm}

* ==============================================================================
* Run
* ==============================================================================

* d starts low: the p side's PMOS and the n side's NMOS conduct. After 300 ns
* d rises and the other two switches take over.
.control
set num_threads=1
save v(xdut.swp) v(xdut.swn) v(vrefp) v(vrefn) v(d) i(VVGP) i(VVGN)
tran 10p 500n 0 50p

* switch resistance from the settled states, each switch on in one of them
meas tran swp_low   avg v(xdut.swp) from=250n to=290n
meas tran swn_low   avg v(xdut.swn) from=250n to=290n
meas tran ip_low    avg i(VVGP)     from=250n to=290n
meas tran in_low    avg i(VVGN)     from=250n to=290n
meas tran refp_low  avg v(vrefp)    from=250n to=290n
meas tran refn_low  avg v(vrefn)    from=250n to=290n
meas tran swp_high  avg v(xdut.swp) from=450n to=490n
meas tran swn_high  avg v(xdut.swn) from=450n to=490n
meas tran ip_high   avg i(VVGP)     from=450n to=490n
meas tran in_high   avg i(VVGN)     from=450n to=490n
meas tran refp_high avg v(vrefp)    from=450n to=490n
meas tran refn_high avg v(vrefn)    from=450n to=490n

let ron_pmos_p_kohm = abs((refp_low - swp_low)/ip_low)/1000
let ron_nmos_n_kohm = abs((swn_low - refn_low)/in_low)/1000
let ron_nmos_p_kohm = abs((swp_high - refn_high)/ip_high)/1000
let ron_pmos_n_kohm = abs((refp_high - swn_high)/in_high)/1000
let ron_kohm = max(max(ron_pmos_p_kohm, ron_nmos_n_kohm), max(ron_nmos_p_kohm, ron_pmos_n_kohm))
echo "ron_pmos_p_kohm = $&ron_pmos_p_kohm"
echo "ron_nmos_p_kohm = $&ron_nmos_p_kohm"
echo "ron_pmos_n_kohm = $&ron_pmos_n_kohm"
echo "ron_nmos_n_kohm = $&ron_nmos_n_kohm"
echo "ron_kohm = $&ron_kohm"

* DAC current edge after d rises: 10 to 90 percent of the p side's swing
let swing = ip_high - ip_low
let level_start = ip_low + 0.1*swing
let level_end = ip_low + 0.9*swing
meas tran edge_start when i(VVGP)=$&level_start cross=1 from=290n
meas tran edge_end   when i(VVGP)=$&level_end   cross=1 from=290n
let edge_ns = (edge_end - edge_start)*1e9
echo "edge_ns = $&edge_ns"
.endc
.end
