# The routed netlist as CDL, each cell by the kit's sg13g2_stdcell CDL
read_db $::env(HW_ODB)
write_cdl -masters $::env(HW_KIT_CDL) $::env(HW_CDL)
