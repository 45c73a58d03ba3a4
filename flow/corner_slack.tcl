# Worst setup and hold slack at each corner on the routed, extracted design (POST_FINAL_REPORT_TCL)

# Each corner is timed in an OpenROAD session of its own. With both corners in one session, a
# divided clock takes the slow corner's latency up to its divider at the fast corner too, which
# shows hold misses on the clk250 to clk_word crossings that no single corner has.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "# corner check worst_slack_ns, each corner alone"
foreach corner $::env(CORNERS) {
  set output [exec env SLACK_CORNER=$corner $::env(OPENROAD_EXE) -exit -no_init -no_splash \
    $::env(LANE_FLOW_DIR)/corner_sta.tcl 2>@1]
  set found 0
  foreach line [split $output "\n"] {
    if {[regexp {^slack (\S+) (setup|hold) (\S+)$} $line -> name check value]} {
      puts $report "$name $check $value"
      incr found
    }
  }
  if {$found != 2} {
    error "corner_slack.tcl: corner $corner gave $found slack lines:\n$output"
  }
}
close $report
