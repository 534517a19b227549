testmode: production test mode, loop on transistors with the controller in Icarus
* ------------------------------------------------------------------------------
* testmode.sp    Test-mode counts with the controller in d_cosim
* ------------------------------------------------------------------------------

.include spice/cleduty.spice
.include benches/fixture.spice

* ==============================================================================
* Modulator, references and a driven input
* ==============================================================================

XDUT inp inn vcm vrefp vrefn iref test_en pwm vdd 0 cleduty
XREF vcm vrefp vrefn iref vdd 0 bench_references

* the source stays at +0.3 V while the test switch shorts the input, so a
* switch that does not open or short shows as a duty near 0.8
XIN inp inn 0 bench_input_dc vin=0.3

VDD vdd 0 pwl(0 0 200n {vdd})

* ==============================================================================
* Clock, reset and start from the tester
* ==============================================================================

* 100 MHz with 100 ps edges through 50 ohm into the controller's clock buffer
VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
RCLK clk_src clk_pin 50
XCLKBUF clk_pin 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* reset released after the supply ramp; start 2 us after the ramp, when the
* loop has settled as in the other benches
VRST rst_src 0 pwl(0 0 500n 0 501n {vdd})
RRST rst_src rst_n 1k
VSTART start_src 0 pwl(0 0 2.2u 0 2.201u {vdd})
RSTART start_src start 1k

* pwm reaches the controller through its input buffer, which is also the
* pwm load of the other benches
XPWMBUF pwm 0 0 vdd vdd pwm_core sky130_fd_sc_hd__buf_1

* ==============================================================================
* Controller in Icarus
* ==============================================================================

* one threshold at mid-supply, because a band between in_low and in_high
* gives X, and Icarus takes both 0 to X and X to 1 as a rising clock edge;
* 10 ps delays, because XSPICE's 1 ns default would shift every sampled edge
AIN [clk rst_n start pwm_core] [clk_d rst_d start_d pwm_d] to_logic
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p)

ACTRL [clk_d rst_d start_d pwm_d]
+ [test_en_d done_d
+  pc9 pc8 pc7 pc6 pc5 pc4 pc3 pc2 pc1 pc0
+  hc11 hc10 hc9 hc8 hc7 hc6 hc5 hc4 hc3 hc2 hc1 hc0] null controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/testmode.vvp"]

* test_en leaves the controller through a standard-cell buffer
AOUT [test_en_d] [test_en_logic] to_analog
XTESTBUF test_en_logic 0 0 vdd vdd test_en sky130_fd_sc_hd__buf_2

* flags and registers are read back as levels
AREG [done_d
+ pc9 pc8 pc7 pc6 pc5 pc4 pc3 pc2 pc1 pc0
+ hc11 hc10 hc9 hc8 hc7 hc6 hc5 hc4 hc3 hc2 hc1 hc0]
+ [done
+  pc9_a pc8_a pc7_a pc6_a pc5_a pc4_a pc3_a pc2_a pc1_a pc0_a
+  hc11_a hc10_a hc9_a hc8_a hc7_a hc6_a hc5_a hc4_a hc3_a hc2_a hc1_a hc0_a] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=100p t_fall=100p)

* ==============================================================================
* Run
* ==============================================================================

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pwm) v(clk) v(test_en) v(done) v(pc9_a) v(pc8_a) v(pc7_a) v(pc6_a)
+ v(pc5_a) v(pc4_a) v(pc3_a) v(pc2_a) v(pc1_a) v(pc0_a) v(hc11_a) v(hc10_a)
+ v(hc9_a) v(hc8_a) v(hc7_a) v(hc6_a) v(hc5_a) v(hc4_a) v(hc3_a) v(hc2_a)
+ v(hc1_a) v(hc0_a)
* 0.2 ns steps, twice the loop benches', because the clock edges double the
* cost of each step and neither the counts nor the duty need a finer one
tran 0.2n 7.45u
wrdata testmode.txt v(pwm) v(clk) v(test_en) v(done)

* registers at the last point, well after done, bits at 0 V or the supply
let last = length(time) - 1
let period_count = 0
let high_count = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9
  let level = v(pc{$bit}_a)[last]
  let period_count = period_count + weight * (level gt 0.5)
  let weight = 2 * weight
end
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let level = v(hc{$bit}_a)[last]
  let high_count = high_count + weight * (level gt 0.5)
  let weight = 2 * weight
end
print period_count high_count > registers.txt
.endc
.end
