* Estimated wire loads of the schematic; a drawn block drops its own
.subckt wires top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vbp comp vss

* TOP PLATE
* routing over the 110 um array and to the comparator
cw_top top vss 0.35p
* MSB routing that passes the top plate, the systematic term budgeted below 1 fF
cw_msb_top b9 top 1f

* BOTTOM PLATES
* bottom plate to substrate, about 0.1 fF a unit, plus 5 fF of routing
cw_b9 b9 vss 56f
cw_b8 b8 vss 31f
cw_b7 b7 vss 18f
cw_b6 b6 vss 11.4f
cw_b5 b5 vss 8.2f
cw_b4 b4 vss 6.6f
cw_b3 b3 vss 5.8f
cw_b2 b2 vss 5.4f
cw_b1 b1 vss 5.2f
cw_b0 b0 vss 5.1f
cw_bt bt vss 5.1f

* ANALOG NETS
cw_vin vin vss 60f
cw_vcm vcm vss 60f
cw_vbp vbp vss 20f
cw_comp comp vss 8f

.ends wires
