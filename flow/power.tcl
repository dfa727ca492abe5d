# Logic power of the routed design at the typical corner, with the activity of a gate-level
# Icarus run converting continuously (HW_VCD, scope power_tb/dut).
source [file join [file dirname [info script]] read_design.tcl]
read_vcd -scope power_tb/dut $::env(HW_VCD)
report_activity_annotation
report_power -digits 6
