HurryWake whole macro: a full-scale sine near Nyquist, 33 conversions from wake-up
.option num_threads=1
.include $ROOT/spice/control.sp
.include $ROOT/spice/wires.sp
.include $ROOT/spice/hurrywake.sp
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"]

* scripts/sine_bench.py puts .param tone_hz, tone_start, tone_phase and t_release ahead of this
* deck, and drives the model with the same numbers.
.csparam half_vdd={vdd/2}

* SUPPLY, REFERENCES AND CLOCK
* The clock rises at 31.25 ns and every 62.5 ns after, as the model's testbench clock does, so
* both sample on the same edges.
vsupply vdd 0 {vdd}
vref_source vref_src 0 {vref}
rref vref_src vref 10
cref vref 0 100p
vcm_source vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 100p
vclk clk_src 0 pulse(0 {vdd} 31n 0.5n 0.5n 30.75n 62.5n)
rclk clk_src clk 200
vpd pd_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release+0.5n} 0)
rpd pd_src pd 200

* INPUT
bvin_source vin_src 0 v = {vref/2} + {vref/2}*sin(2*pi*{tone_hz}*(time - {tone_start}) + {tone_phase})
rin vin_src vin 500
cin vin 0 1p

* END OF RUN
* A ripple counter of valid pulses reads 33 from the 33rd, and the run stops about 45 ns later,
* once that code has been read. The stop time only bounds a wake that fails.
abench_valid [valid] [valid_d] bench_input
abench_q0 q0b_d valid_d NULL NULL q0_d q0b_d bench_flop
abench_q1 q1b_d q0b_d NULL NULL q1_d q1b_d bench_flop
abench_q2 q2b_d q1b_d NULL NULL q2_d q2b_d bench_flop
abench_q3 q3b_d q2b_d NULL NULL q3_d q3b_d bench_flop
abench_q4 q4b_d q3b_d NULL NULL q4_d q4b_d bench_flop
abench_q5 q5b_d q4b_d NULL NULL q5_d q5b_d bench_flop
abench_count [q0_d q5_d] [q0 q5] bench_output
.model bench_input adc_bridge in_low={vdd/2} in_high={vdd/2}
.model bench_flop d_dff clk_delay=0.5n set_delay=0.5n reset_delay=0.5n rise_delay=0.5n fall_delay=0.5n ic=0
.model bench_output dac_bridge out_low=0 out_high=1 t_rise=0.5n t_fall=0.5n
bdone done 0 v = v(q0) * v(q5)
rdone done done_late 1k
cdone done_late 0 20p

* MACRO
xdut vdd 0 vref vcm vin clk pd data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid ready trim5 trim4 trim3 trim2 trim1 trim0 hurrywake

* A 0.3 ns maximum step, since whole-macro sine runs at ss stopped with 'timestep too small'
* while the comparator regenerated after 1 ns steps.
.tran 1n 40u 0 0.3n

.control
set num_threads=1
save v(valid) v(ready) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.topsw_open) v(xdut.bias_ready_logic) v(done_late)
stop when v(done_late) > 0.9
run

* WAKE
* A failed measure keeps the old value, so each one starts from -1 and the script rejects it.
let t_bias = -1
meas tran t_bias when v(xdut.bias_ready_logic)=$&half_vdd rise=1
let bias_ready_ns = t_bias * 1e9
echo "bias_ready_ns = $&bias_ready_ns" > sine_codes.txt
let t_ready = -1
meas tran t_ready when v(ready)=0.6 rise=1
let ready_ns = t_ready * 1e9
echo "ready_ns = $&ready_ns" >> sine_codes.txt
let t_trim = t_ready + 10e-9
meas tran trim_bit5 find v(trim5) at=$&t_trim
meas tran trim_bit4 find v(trim4) at=$&t_trim
meas tran trim_bit3 find v(trim3) at=$&t_trim
meas tran trim_bit2 find v(trim2) at=$&t_trim
meas tran trim_bit1 find v(trim1) at=$&t_trim
meas tran trim_bit0 find v(trim0) at=$&t_trim
let trim_code = 32*(trim_bit5 gt 0.6) + 16*(trim_bit4 gt 0.6) + 8*(trim_bit3 gt 0.6) + 4*(trim_bit2 gt 0.6) + 2*(trim_bit1 gt 0.6) + (trim_bit0 gt 0.6)
echo "trim_code = $&trim_code" >> sine_codes.txt

* CODES AND SAMPLING INSTANTS
* The sampling instant is the top-plate switch's control rising, ten cycles before valid.
* echo prints six digits, so each instant goes out as whole ns and the fraction.
let count = 1
while count <= 33
  let t_valid = -1
  meas tran t_valid when v(valid)=0.6 rise=$&count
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
  let t_sample = -1
  let t_from = t_valid - 700e-9
  meas tran t_sample when v(xdut.topsw_open)=$&half_vdd rise=1 td=$&t_from
  let sample_ns = t_sample * 1e9
  let whole_ns = floor(sample_ns)
  let fraction_ns = sample_ns - whole_ns
  echo "conversion $&count $&code $&whole_ns $&fraction_ns" >> sine_codes.txt
  let count = count + 1
end
.endc
.end
