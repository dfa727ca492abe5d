* Estimated wire loads of the schematic; a drawn block drops its own
.subckt wires top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vbp comp vss

* TOP PLATE
* the extracted array carries its own top plate; this is the route from its bar to the comparator
cw_top top vss 20f

* BOTTOM PLATES
* routing from the sampler's switches to the array's lanes; the array's own load is extracted
cw_b9 b9 vss 5f
cw_b8 b8 vss 5f
cw_b7 b7 vss 5f
cw_b6 b6 vss 5f
cw_b5 b5 vss 5f
cw_b4 b4 vss 5f
cw_b3 b3 vss 5f
cw_b2 b2 vss 5f
cw_b1 b1 vss 5f
cw_b0 b0 vss 5f
cw_bt bt vss 5f

* ANALOG NETS
cw_vin vin vss 60f
cw_vcm vcm vss 60f
cw_vbp vbp vss 20f
cw_comp comp vss 8f

.ends wires

* COMPARATOR
* The estimate on the comparator's integrating nodes, xa and xb, is typed into spice/comparator.sp
* by scripts/gen_comparator.py, since those nodes are not ports and signoff takes a cell's
* subcircuits from the cell's own file.
