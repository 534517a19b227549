# ------------------------------------------------------------------------------
# report.tcl    Final timing and antennas of the routed counter
# ------------------------------------------------------------------------------

# Sourced by the stock flow after its final report, so the routed database,
# both corners, the derated constraints and the extracted parasitics are loaded

set timing   $::env(REPORTS_DIR)/cleduty_timing.rpt
set antennas $::env(REPORTS_DIR)/cleduty_antennas.log

# The flow reads its SPEF once, without a corner. Each corner reads it again
# under its own name, which moved the fast corner's hold slack by 13 ps on
# this block.
foreach corner {slow fast} {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

# ==============================================================================
# Worst slack of each path group at each corner
# ==============================================================================

file delete -force $timing
foreach corner {slow fast} {
  foreach delay {max min} {
    set out [open $timing a]
    puts $out "corner $corner $delay"
    close $out
    report_checks -path_delay $delay -corner $corner -format slack_only -digits 4 >> $timing
  }
}

# worst paths for the log
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -fields {slew cap} -digits 4
  report_checks -path_delay min -corner $corner -fields {slew cap} -digits 4
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ==============================================================================
# Antennas
# ==============================================================================

tee -file $antennas -quiet {check_antennas}
