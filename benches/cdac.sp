HurryWake array: settling of the MSB step within the 31 ns clock-high half
.option num_threads=1
.include $ROOT/spice/wires.sp

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vref_source vref_src 0 {vref}
rref vref_src vref 10
cref vref 0 100p
vcm_source vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 100p

* CONTROLS
* dac_en and dac_ok high, every code low but the MSB, which rises at 20 ns like a trial bit
venable dac_en 0 {vdd}
vok dac_ok 0 {vdd}
vmsb d9 0 pwl(0 0 20n 0 20.2n {vdd})

xdut top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt 0 0 0 0 0 0 0 0 0 d9 dac_en dac_ok vref vdd 0 cdac
xwires top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vbp comp 0 wires
* comparator input pair gate, estimated
cgate top 0 30f
vin_tie vin 0 0
vbp_tie vbp 0 0
ccomp comp 0 1f

* the top plate floats from the sampled value, as after the sampling instant
.ic v(top)=0.5
.tran 0.05n 400n

.control
set num_threads=1
save v(top) v(b9) i(vref_source)
run
* 0.25 LSB budget: the DAC must settle within 31 ns of the trial bit's edge
meas tran top_half find v(top) at=51n
meas tran top_final find v(top) at=390n
meas tran top_start find v(top) at=19n
let lsb_top = (top_final - top_start) / 512
let msb_error_lsb = abs(top_final - top_half) / lsb_top
echo "msb_error_lsb = $&msb_error_lsb"
meas tran t_settle when v(b9)=0.99 rise=1
let msb_settle_ns = (t_settle - 20e-9) * 1e9
echo "msb_settle_ns = $&msb_settle_ns"
.endc
.end
