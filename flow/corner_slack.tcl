# worst setup and hold slack of the routed top, one library corner at a time,
# so that no clock's latency is taken from the other corner
set corner $::env(SLACK_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(REPORTS_DIR)/6_slack_$corner.rpt w]
puts $report "corner $corner"
puts $report "setup_slack_ps [format %.3f [sta::worst_slack -max]]"
puts $report "hold_slack_ps [format %.3f [sta::worst_slack -min]]"
# default switching activity of the flow's own power report
puts $report "power_mw [format %.4f [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e3}]]"
close $report
report_checks -path_delay min_max -format full_clock_expanded
