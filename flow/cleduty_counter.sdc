# ------------------------------------------------------------------------------
# cleduty_counter.sdc    Timing constraints of the test-mode counter
# ------------------------------------------------------------------------------

current_design cleduty_counter

# ==============================================================================
# Clock and derates
# ==============================================================================

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Ports
# ==============================================================================

set asynchronous [get_ports {pwm start rst_n}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# pwm comes from the loop and start from the tester, with no phase to clk, and
# each enters through its own two-flop synchroniser. rst_n clears every
# register at once and is released through two flops of its own. A cycle
# budget means nothing on these inputs, so each keeps a bound on its wire and
# no hold check.
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous

# The tester reads done and the registers on clk. test_en drives the input
# switches and keeps the same budget.
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
