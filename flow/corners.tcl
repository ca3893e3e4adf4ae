# ------------------------------------------------------------------------------
# corners.tcl   worst slack and power of each corner, routed and extracted
# ------------------------------------------------------------------------------
set report $::env(REPORTS_DIR)/6_corners.rpt
set paths  $::env(REPORTS_DIR)/6_corner_paths.rpt
close [open $report w]
close [open $paths w]

foreach corner $::env(CORNERS) {
  set out [open $report a]
  puts $out "corner $corner"
  puts $out [format "worst slack max %.4f" [worst_slack -max -corner $corner]]
  puts $out [format "worst slack min %.4f" [worst_slack -min -corner $corner]]
  close $out
  report_power -corner $corner -digits 6 >> $report

  report_checks -path_delay max -corner $corner -format full_clock_expanded >> $paths
  report_checks -path_delay min -corner $corner -format full_clock_expanded >> $paths
}
