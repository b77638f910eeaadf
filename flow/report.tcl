# Routed logic, one corner's timing and antennas

set corner $::env(CORNER_NAME)

# Load the corner's libraries alone, as the flow lists them
foreach lib $::env(LIBS) {
  read_liberty $lib
}
read_db $::env(RESULTS)/6_final.odb

# Read the committed constraints, not the flow's copy, so the derates are the project's own
read_sdc $::env(ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# Annotate the routed parasitics from the flow's extraction
set spef $::env(RESULTS)/6_final.spef
if {![file exists $spef]} {
  puts stderr "report: $spef is missing"
  exit 1
}
read_spef $spef
report_parasitic_annotation

# Report the worst of setup and hold
report_checks -path_delay max -format full_clock_expanded -digits 1
report_checks -path_delay min -format full_clock_expanded -digits 1
check_setup -verbose
set setup [expr {[sta::worst_slack_cmd max] * 1e12}]
set hold [expr {[sta::worst_slack_cmd min] * 1e12}]
puts "setup_slack_ps [format %.1f $setup]"
puts "hold_slack_ps [format %.1f $hold]"
puts "worst_slack_ps [format %.1f [expr {min($setup, $hold)}]]"

# Count antenna violations on the routed nets
set antenna [check_antennas -report_file $::env(REPORT_DIR)/antenna_$corner.log]
puts "antenna_violations $antenna"
