HurryWake power-down current with the clock running
.option num_threads=1
.include $ROOT/spice/control.sp
.include $ROOT/spice/wires.sp
.include $ROOT/spice/hurrywake.sp
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"]

* SUPPLY, REFERENCES AND CLOCK
vsupply vdd 0 {vdd}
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

xdut vdd 0 vref vcm vin clk pd data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid ready trim5 trim4 trim3 trim2 trim1 trim0 hurrywake

* LOGIC CELLS
* d_cosim draws no supply current, so the synthesised logic (make logic-netlist, the flow's
* synthesis) sits beside it as the kit's cells, in power-down: the running clock, pd high,
* bias_ready low (the bias cell is off) and comp low, its outputs unloaded. signoff drops the
* include of the kit's cells and supplies them itself. vlogic carries the cells' supply current,
* which vsupply also delivers.
.include $ROOT/build/logic/sar_ctrl_cells.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
vlogic vdd vdd_logic 0
xlogic clk pd 0 0 lg_track lg_topsw lg_dac_en lg_dac9 lg_dac8 lg_dac7 lg_dac6 lg_dac5 lg_dac4
+ lg_dac3 lg_dac2 lg_dac1 lg_dac0 lg_comp_en lg_trim5 lg_trim4 lg_trim3 lg_trim2 lg_trim1 lg_trim0
+ lg_data9 lg_data8 lg_data7 lg_data6 lg_data5 lg_data4 lg_data3 lg_data2 lg_data1 lg_data0
+ lg_valid lg_ready vdd_logic 0 sar_ctrl_cells

.tran 2n 2u

.control
set num_threads=1
save i(vsupply) i(vref_source) i(vlogic) v(ready)
run

* Averaged from 1 us to 2 us, sixteen clock cycles, once the bias cell's clamps have settled;
* the supply current includes the logic cells'.
meas tran supply_current avg i(vsupply) from=1u to=2u
meas tran reference_current avg i(vref_source) from=1u to=2u
meas tran logic_current avg i(vlogic) from=1u to=2u
let current_ua = -(supply_current + reference_current) * 1e6
let logic_current_ua = logic_current * 1e6
echo "current_ua = $&current_ua"
echo "logic_current_ua = $&logic_current_ua"
.endc
.end
