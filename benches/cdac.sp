HurryWake array: settling of the MSB step within the 31 ns clock-high half, from dac_ok rising
.option num_threads=1
.include $ROOT/spice/wires.sp
* the analog configuration lists the array alone, so the deck brings the comparator and its bias
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/bias.sp

* SUPPLY, REFERENCE AND BIAS
vsupply vdd 0 {vdd}
vref_source vref_src 0 {vref}
rref vref_src vref 10
cref vref 0 100p
vcm_source vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 100p
vpd pd_src 0 0
rpd pd_src pd 200
xbias pd vbp bias_ready vdd 0 bias

* CONTROLS
* dac_off and d9 are set as at the sampling instant; dac_ok rises at 20 ns through a real source
vclk clk_src 0 {vdd}
rclk clk_src clk 200
venable enable_src 0 0
renable enable_src dac_off 200
vmsb msb_src 0 {vdd}
rmsb msb_src d9 200
vok ok_src 0 pwl(0 0 20n 0 20.5n {vdd})
rok ok_src dac_ok 200

* ARRAY AND COMPARATOR
xdut top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt 0 0 0 0 0 0 0 0 0 d9 dac_off dac_ok vref vdd 0 cdac
* comparator in reset (clk high) with its trim at zero, as through the clock-high half
xcomp top vcm clk vdd 0 0 0 0 0 0 0 vbp comp vdd 0 comparator
xwires top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vbp comp 0 wires
vin_tie vin 0 0

* the top plate floats at vcm over bottom plates sampled at 0 V, as after the sampling instant
.ic v(top)=0.5 v(b0)=0 v(b1)=0 v(b2)=0 v(b3)=0 v(b4)=0 v(b5)=0 v(b6)=0 v(b7)=0 v(b8)=0 v(b9)=0 v(bt)=0
.tran 0.5n 200n

.control
set num_threads=1
save v(top) v(b9) v(dac_ok)
run
* 0.25 LSB budget: the DAC must settle within 31 ns of dac_ok rising
meas tran t_ok when v(dac_ok)=0.6 rise=1
let t_half = t_ok + 31e-9
meas tran top_half find v(top) at=$&t_half
meas tran top_final find v(top) at=190n
meas tran top_start find v(top) at=19n
let lsb_top = (top_final - top_start) / 512
let msb_error_lsb = abs(top_final - top_half) / lsb_top
echo "msb_error_lsb = $&msb_error_lsb"
meas tran t_settle when v(b9)=0.99 rise=1
let msb_settle_ns = (t_settle - t_ok) * 1e9
echo "msb_settle_ns = $&msb_settle_ns"
.endc
.end
