HurryWake whole macro: a 10 us supply ramp with pd held low, then six conversions
.option num_threads=1
.include $ROOT/spice/control.sp
.include $ROOT/spice/wires.sp
.include $ROOT/spice/hurrywake.sp
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"]

* INPUT CODES
* The macro bench's six code centres, counted from the first valid pulse once the supply is up.
* Until then the input rests at the centre of code 1002.
.param lsb={1.0/1024}
.param in0={1002.5*lsb} in1={21.5*lsb} in2={769.5*lsb} in3={254.5*lsb} in4={513.5*lsb} in5={510.5*lsb}
.param ramp_time=10u t_up={ramp_time + 0.5u}
.csparam t_up={t_up}

* SUPPLY, REFERENCES AND CLOCK
* vdd rises linearly from 0 V with pd low from the start, and no initial condition is set.
vsupply vdd 0 pwl(0 0 {ramp_time} {vdd})
vref_source vref_src 0 {vref}
rref vref_src vref 10
cref vref 0 100p
vcm_source vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 100p
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
rclk clk_src clk 100
vpd pd_src 0 0
rpd pd_src pd 100

* INPUT SEQUENCER
* A bench counter of the valid pulses after t_up picks the next input while the array holds the
* last sample.
bvalid_up valid_up 0 v = time > {t_up} ? v(valid) : 0
abench_valid [valid_up] [valid_d] bench_input
abench_q0 q0b_d valid_d NULL NULL q0_d q0b_d bench_flop
abench_q1 q1b_d q0b_d NULL NULL q1_d q1b_d bench_flop
abench_q2 q2b_d q1b_d NULL NULL q2_d q2b_d bench_flop
abench_count [q0_d q1_d q2_d] [q0 q1 q2] bench_output
.model bench_input adc_bridge in_low={vdd/2} in_high={vdd/2}
.model bench_flop d_dff clk_delay=0.5n set_delay=0.5n reset_delay=0.5n rise_delay=0.5n fall_delay=0.5n ic=0
.model bench_output dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n
bvin_source vin_src 0 v = (v(q0) + 2*v(q1) + 4*v(q2)) < 0.5 ? {in0} :
+ (v(q0) + 2*v(q1) + 4*v(q2)) < 1.5 ? {in1} : (v(q0) + 2*v(q1) + 4*v(q2)) < 2.5 ? {in2} :
+ (v(q0) + 2*v(q1) + 4*v(q2)) < 3.5 ? {in3} : (v(q0) + 2*v(q1) + 4*v(q2)) < 4.5 ? {in4} : {in5}
rin vin_src vin 500
cin vin 0 1p

* END OF RUN
* The counter reads six from the sixth valid pulse after t_up, and the run stops about 45 ns
* later. The stop time only bounds a macro that never converts.
bdone done 0 v = v(q1) * v(q2)
rdone done done_late 1k
cdone done_late 0 20p

* MACRO
xdut vdd 0 vref vcm vin clk pd data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid ready trim5 trim4 trim3 trim2 trim1 trim0 hurrywake

* the macro bench's 0.3 ns maximum step
.tran 1n 20u 0 0.3n

.control
set num_threads=1
save v(valid) v(ready) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(vdd) v(done_late) v(xdut.bias_ready)
stop when v(done_late) > 0.9
run

* READY AND TRIM
* ready and the bias cell's ready are read at their last rise, against half of vdd at that time
let ready_margin = v(ready) - 0.5*v(vdd)
meas tran t_ready when ready_margin=0 rise=last
meas tran ready_vdd find v(vdd) at=$&t_ready
let bias_margin = v(xdut.bias_ready) - 0.5*v(vdd)
meas tran t_bias_ready when bias_margin=0 rise=last
meas tran bias_ready_vdd find v(vdd) at=$&t_bias_ready
echo "bias_ready_vdd = $&bias_ready_vdd"
echo "ready_vdd = $&ready_vdd"
let t_trim = t_ready + 10e-9
meas tran trim_bit5 find v(trim5) at=$&t_trim
meas tran trim_bit4 find v(trim4) at=$&t_trim
meas tran trim_bit3 find v(trim3) at=$&t_trim
meas tran trim_bit2 find v(trim2) at=$&t_trim
meas tran trim_bit1 find v(trim1) at=$&t_trim
meas tran trim_bit0 find v(trim0) at=$&t_trim
let trim_code = 32*(trim_bit5 gt 0.6) + 16*(trim_bit4 gt 0.6) + 8*(trim_bit3 gt 0.6) + 4*(trim_bit2 gt 0.6) + 2*(trim_bit1 gt 0.6) + (trim_bit0 gt 0.6)
echo "trim_code = $&trim_code"

* CODES
* the k-th valid pulse after t_up carries the code of input k
echo "ideal_1 = 1002"
echo "ideal_2 = 21"
echo "ideal_3 = 769"
echo "ideal_4 = 254"
echo "ideal_5 = 513"
echo "ideal_6 = 510"
let count = 1
while count <= 6
  meas tran t_valid when v(valid)=0.6 rise=$&count from=$&t_up
  let t_read = t_valid + 20e-9
  meas tran bit9 find v(data9) at=$&t_read
  meas tran bit8 find v(data8) at=$&t_read
  meas tran bit7 find v(data7) at=$&t_read
  meas tran bit6 find v(data6) at=$&t_read
  meas tran bit5 find v(data5) at=$&t_read
  meas tran bit4 find v(data4) at=$&t_read
  meas tran bit3 find v(data3) at=$&t_read
  meas tran bit2 find v(data2) at=$&t_read
  meas tran bit1 find v(data1) at=$&t_read
  meas tran bit0 find v(data0) at=$&t_read
  let code = 512*(bit9 gt 0.6) + 256*(bit8 gt 0.6) + 128*(bit7 gt 0.6) + 64*(bit6 gt 0.6) + 32*(bit5 gt 0.6)
  let code = code + 16*(bit4 gt 0.6) + 8*(bit3 gt 0.6) + 4*(bit2 gt 0.6) + 2*(bit1 gt 0.6) + (bit0 gt 0.6)
  echo "code_$&count = $&code"
  let count = count + 1
end
.endc
.end
