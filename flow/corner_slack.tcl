# Worst setup and hold slack of each corner on the extracted final layout
set control [get_ports {int_rst int_smp int_en dac_up dac_dn dac_zr sar_top sar_trk sar_en
  sar_up[*] sar_dn[*] sar_pk[*]}]
set period [get_property [get_clocks clk] period]
array set budget $::env(CONTROL_BUDGET)

set slack [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
set paths $::env(REPORTS_DIR)/6_corner_paths.rpt
close [open $paths w]
# The SDC carries the slow budget of the control lines, so each corner gets its own here.
foreach corner $::env(CORNERS) {
  set_output_delay -clock clk -max [expr {$period - $budget($corner)}] $control
  puts $slack "corner $corner"
  puts $slack "control_budget_ns $budget($corner)"
  puts $slack "setup_slack_ns [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $slack "hold_slack_ns [format %.4f [sta::worst_slack -corner $corner -min]]"
  report_checks -corner $corner -path_delay min_max -format full_clock_expanded >> $paths
  report_checks -corner $corner -path_delay max -to $control -format full_clock_expanded >> $paths
}
close $slack
