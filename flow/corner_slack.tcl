# ------------------------------------------------------------------------------------------
# corner_slack.tcl -- worst setup and hold slack at each corner, routed and extracted
# ------------------------------------------------------------------------------------------
set fh [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $fh [format "%s setup: worst slack max %.4f" $corner [worst_slack -max -corner $corner]]
  puts $fh [format "%s hold: worst slack min %.4f" $corner [worst_slack -min -corner $corner]]
}
close $fh
