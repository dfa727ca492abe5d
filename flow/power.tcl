# Logic power of the routed design at the typical corner, with the activity of a gate-level
# Icarus run converting continuously (HW_VCD, scope power_tb/dut).
foreach lib $::env(HW_LIB) {
  read_liberty $lib
}
read_db $::env(HW_ODB)
read_spef $::env(HW_SPEF)
set ::clock_tree_built 1
source $::env(HURRYWAKE_SDC)
read_vcd -scope power_tb/dut $::env(HW_VCD)
report_activity_annotation
report_power -digits 6
