# ----------------------------------------------------------------------
# corner_slack.tcl  worst slack of each corner after extraction
# ----------------------------------------------------------------------
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    puts [format "lane_test slack %s %s %.4f" $corner $check \
      [sta::worst_slack -corner $corner $min_max]]
  }
}
