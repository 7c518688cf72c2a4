# Worst slack of ratio_fsm at each corner

# Collect one path for every endpoint and corner
# A latch that borrows time shows a slack of zero at its D pin and hands
# the rest of its budget to the path that leaves it, which ends at a switch
# output and is judged there. Such latch checks are left out, while a latch
# check that fails still counts.
proc ratio_fsm_worst_slack { min_max corner } {
  set worst ""
  foreach path_end [find_timing_paths -path_delay $min_max -corner $corner \
                      -group_path_count 100000 -endpoint_path_count 1] {
    set slack [$path_end slack]
    if {[$path_end is_latch_check] && $slack >= 0} {
      continue
    }
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
  return $worst
}

# Write the figures in ns
set report [open $::env(REPORTS_DIR)/6_ratio_fsm_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup max hold min} {
    set slack [ratio_fsm_worst_slack $min_max $corner]
    if {$slack eq ""} {
      puts $report "$check $corner none"
    } else {
      puts $report [format "%s %s %.4f" $check $corner [expr {$slack * 1e9}]]
    }
  }
}
close $report
