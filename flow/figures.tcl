# ------------------------------------------------------------------------------
# figures.tcl  worst slacks of the routed block by corner
# ------------------------------------------------------------------------------
set figures $::env(REPORTS_DIR)/figures.rpt
set paths   $::env(REPORTS_DIR)/figures_paths.rpt

report_checks -path_delay max -corner slow -format full_clock_expanded \
  -fields {slew cap input net fanout} -digits 3 > $paths
report_checks -path_delay min -corner fast -format full_clock_expanded \
  -fields {slew cap input net fanout} -digits 3 >> $paths

set file [open $figures w]
puts $file [format "setup_slack_ns = %.3f" [worst_slack -corner slow -max]]
puts $file [format "hold_slack_ns = %.3f"  [worst_slack -corner fast -min]]
close $file
