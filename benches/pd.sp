HurryWake power-down current with the clock running
.option num_threads=1
.include $ROOT/spice/control_cells.sp
.include $ROOT/spice/wires.sp

* The macro's blocks as spice/hurrywake.sp joins them, each part on its own supply source so that
* its current is read apart: the analog blocks, logic_supply, and the logic's cells behind it.
* signoff drops the include of the kit's cells and supplies them itself.
.include $ROOT/build/logic/sar_ctrl_cells.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES, REFERENCES AND CLOCK
vanalog vdd 0 {vdd}
vsupply_logic vdd_supply 0 {vdd}
vcells vdd_logic vdd_cells 0
vref_source vref_src 0 {vref}
rref vref_src vref 10
cref vref 0 100p
vcm_source vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 100p
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
rclk clk_src clk 200
vpd pd_src 0 {vdd}
rpd pd_src pd 200

* full-scale input, the worst case for the sampler's off TGs
vin_source vin_src 0 {vref}
rin vin_src vin 500
cin vin 0 1p

* MACRO
xbias pd vbp bias_ready vdd 0 bias
xsupply pd bias_ready bias_ready_logic vdd_logic rail_ok vdd_supply 0 logic_supply
xsampler vin vcm top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt track topsw_open dac_ok vdd 0 sampler
xcdac top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dac_off dac_ok vref vdd 0 cdac
xcomp top vcm clk comp_en trim0 trim1 trim2 trim3 trim4 trim5 half vbp comp vdd 0 comparator
xcontrol clk pd bias_ready_logic comp track topsw_open dac_off d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 comp_en
+ trim0 trim1 trim2 trim3 trim4 trim5 half data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid ready vdd_cells vdd 0 control
xwires top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vbp comp 0 wires

.tran 2n 2u

.control
set num_threads=1
save i(vanalog) i(vsupply_logic) i(vcells) i(vref_source) v(vdd_logic) @n.xsupply.xheader.nsg13_lv_pmos[ids]
run

* Averaged from 1 us to 2 us, sixteen clock cycles, once the bias cell's clamps have settled.
* The header's current is its channel's; the rest of logic_supply is its supply current less it.
meas tran analog_current avg i(vanalog) from=1u to=2u
meas tran reference_current avg i(vref_source) from=1u to=2u
meas tran supply_block_current avg i(vsupply_logic) from=1u to=2u
meas tran cells_current avg i(vcells) from=1u to=2u
meas tran header_current avg @n.xsupply.xheader.nsg13_lv_pmos[ids] from=1u to=2u
meas tran rail_mv max v(vdd_logic) from=1u to=2u
let current_ua = -(analog_current + reference_current + supply_block_current) * 1e6
let analog_current_ua = -(analog_current + reference_current) * 1e6
let header_current_ua = abs(header_current) * 1e6
let supply_rest_ua = -supply_block_current * 1e6 - header_current_ua
let cells_current_ua = cells_current * 1e6
let rail_mv = rail_mv * 1e3
echo "current_ua = $&current_ua"
echo "analog_current_ua = $&analog_current_ua"
echo "header_current_ua = $&header_current_ua"
echo "supply_rest_ua = $&supply_rest_ua"
echo "cells_current_ua = $&cells_current_ua"
echo "rail_mv = $&rail_mv"
.endc
.end
