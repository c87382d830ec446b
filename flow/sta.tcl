# Sign-off slack of the routed latos_cal at one corner: one Liberty loaded, the flow's extracted
# parasitics, the project's SDC (propagated clock, 5% derate late and early).
# Environment: LATOS_ODB, LATOS_SPEF, LATOS_LIB, LATOS_SDC, LATOS_CORNER, LATOS_REPORT.
read_liberty $::env(LATOS_LIB)
read_db $::env(LATOS_ODB)
read_spef $::env(LATOS_SPEF)
set ::clock_tree_built 1
source $::env(LATOS_SDC)

set corner $::env(LATOS_CORNER)
report_parasitic_annotation > $::env(LATOS_REPORT).annotation
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -digits 4 \
  -fields {slew cap fanout} > $::env(LATOS_REPORT)
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -digits 4 \
  -fields {slew cap fanout} >> $::env(LATOS_REPORT)
check_setup -verbose > $::env(LATOS_REPORT).check_setup

# machine-read lines, prefixed so that they cannot be confused with anything else in the log
puts "LATOS_STA corner $corner"
puts "LATOS_STA setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "LATOS_STA hold [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "LATOS_STA setup_tns [sta::format_time [sta::total_negative_slack_cmd max] 4]"
puts "LATOS_STA hold_tns [sta::format_time [sta::total_negative_slack_cmd min] 4]"
puts "LATOS_STA endpoints [llength [sta::endpoints]]"
puts "LATOS_STA done"
