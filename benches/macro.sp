HurryWake whole macro: wake from power-down, then six conversions
.option num_threads=1
.include $ROOT/spice/control.sp
.include $ROOT/spice/wires.sp
.include $ROOT/spice/hurrywake.sp
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"]

* INPUT CODES
* Centres of codes 1002, 21, 769, 254, 513 and 510, in that order. The macro wakes at 98% so the
* first sample after trim takes a full-scale step, and 510 and 513 sit next to the MSB decision,
* where a late-settling DAC gives a wrong early decision of at least 2 LSB.
.param lsb={1.0/1024}
.param in0={1002.5*lsb} in1={21.5*lsb} in2={769.5*lsb} in3={254.5*lsb} in4={513.5*lsb} in5={510.5*lsb}
.param t_release=0.2u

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
vpd pd_src 0 pwl(0 {vdd} {t_release} {vdd} {t_release+0.5n} 0)
rpd pd_src pd 200

* INPUT SEQUENCER
* A bench counter of valid pulses picks the next input while the array holds the last sample.
abench_valid [valid] [valid_d] bench_input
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
* The counter reads six from the sixth valid pulse, and the run stops about 45 ns later, once
* that code has been read. The stop time only bounds a wake that fails.
bdone done 0 v = v(q1) * v(q2)
rdone done done_late 1k
cdone done_late 0 20p

* MACRO
xdut vdd 0 vref vcm vin clk pd data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid ready trim5 trim4 trim3 trim2 trim1 trim0 hurrywake

* A 0.3 ns maximum step, since whole-macro runs at ss with 1 ns stopped with 'timestep too
* small' while the comparator regenerated on a clear input.
.tran 1n 12u 0 0.3n

* make plots runs this bench with wake_plot=1 (signoff sim --at), which lands after this default
.param wake_plot=0
.csparam wake_plot={wake_plot}

.control
set num_threads=1
save v(valid) v(ready) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vsupply) i(vref_source) v(vin) v(vdd) v(vref_src)
+ v(xdut.top) v(vcm) v(done_late)
* stop when reads only saved vectors
stop when v(done_late) > 0.9
run

* wake-up waveform for the datasheet's plot, 17 MB, only when the plot asks for it
if wake_plot > 0.5
  wrdata wake.txt v(ready) v(valid) v(xdut.top) v(vcm) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
end

* WAKE
meas tran t_first when v(valid)=0.6 rise=1
let wake_us = (t_first - 0.2e-6) * 1e6
echo "wake_us = $&wake_us"
meas tran t_ready when v(ready)=0.6 rise=1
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
* ideal codes in the order of the params in0 to in5
echo "ideal_1 = 1002"
echo "ideal_2 = 21"
echo "ideal_3 = 769"
echo "ideal_4 = 254"
echo "ideal_5 = 513"
echo "ideal_6 = 510"
let count = 1
while count <= 6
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
  echo "code_$&count = $&code"
  let count = count + 1
end

* POWER
* four whole conversions at 1 MS/s, between the second and the sixth valid pulse
meas tran t_from when v(valid)=0.6 rise=2
meas tran t_to when v(valid)=0.6 rise=6
meas tran supply_current avg i(vsupply) from=$&t_from to=$&t_to
meas tran reference_current avg i(vref_source) from=$&t_from to=$&t_to
meas tran supply_voltage avg v(vdd) from=$&t_from to=$&t_to
meas tran reference_voltage avg v(vref_src) from=$&t_from to=$&t_to
let power_uw = -(supply_current * supply_voltage + reference_current * reference_voltage) * 1e6
echo "power_uw = $&power_uw"
.endc
.end
