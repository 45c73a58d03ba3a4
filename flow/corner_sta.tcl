# Worst setup and hold slack of the routed design at one corner (SLACK_CORNER), printed as
# "slack CORNER CHECK NS" lines for flow/corner_slack.tcl

set corner $::env(SLACK_CORNER)
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_1_fill.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

foreach {check side} {setup max hold min} {
  set ends [find_timing_paths -path_delay $side -group_path_count 1]
  if {![llength $ends]} {
    error "corner_sta.tcl: no $check path at corner $corner"
  }
  set worst [tcl::mathfunc::min {*}[lmap end $ends { $end slack }]]
  puts [format "slack %s %s %.4f" $corner $check [expr {$worst * 1e9}]]
}
