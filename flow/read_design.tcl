# The routed logic with its extracted parasitics and the SDC, the tree built
foreach lib $::env(HW_LIB) {
  read_liberty $lib
}
read_db $::env(HW_ODB)
read_spef $::env(HW_SPEF)
set ::clock_tree_built 1
source $::env(HURRYWAKE_SDC)
