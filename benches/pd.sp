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

.tran 2n 3u

.control
set num_threads=1
save i(vsupply) i(vref_source) v(ready)
run

* Averaged over the last 2 us, after the bias cell's clamps have settled. d_cosim draws no
* supply current, so the logic's leakage is not in this figure.
meas tran supply_current avg i(vsupply) from=1u to=3u
meas tran reference_current avg i(vref_source) from=1u to=3u
let current_ua = -(supply_current + reference_current) * 1e6
echo "current_ua = $&current_ua"
.endc
.end
