# Sign-off timing of the routed logic at one corner (HW_LIB), with the extracted parasitics.
# The SDC carries the 5% derate.
source [file join [file dirname [info script]] read_design.tcl]
puts "corner $::env(HW_CORNER)"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
