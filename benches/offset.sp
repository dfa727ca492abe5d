HurryWake comparator offset after the control logic's trim search
.option num_threads=1
.include $ROOT/spice/control.sp
.include $ROOT/spice/wires.sp
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"]

* WINDOWS
* Trim runs before 3.6 us. The comparator's threshold is then found by an input ramp in three
* windows: the logic's code, code 32, and the logic's code with its LSB flipped (for the step).
.param t_release=0.2u t_a=3.6u t_b=7.6u t_c=10.6u t_end=13.6u

* SUPPLY, REFERENCES AND CLOCK
vsupply vdd 0 {vdd}
vref_source vref_src 0 {vref}
rref vref_src vref 10
cref vref 0 100p
vcm_source vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 100p
vclk clk 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
vpd pd 0 pwl(0 {vdd} {t_release} {vdd} {t_release+0.5n} 0)

* INPUT
* the TGs see 0.3 V until the search ends; the bottom plates are grounded while converting
bvin_source vin_src 0 v = v(ready) > {vdd/2} ? 0 : 0.3
rin vin_src vin 500
cin vin 0 1p

* COMPARATOR REFERENCE RAMP
* Equal to vcm through the search, then from -60 mV to +60 mV in each window, slowest near zero.
bramp_phase phase 0 v = time < {t_a} ? -1 : time < {t_b} ? 2 * (time - {t_a}) / ({t_b} - {t_a}) - 1 :
+ time < {t_c} ? 2 * (time - {t_b}) / ({t_c} - {t_b}) - 1 : 2 * (time - {t_c}) / ({t_end} - {t_c}) - 1
bramp ref_src 0 v = {vcm} + (time < {t_a} ? 0 : 2m * v(phase) + 58m * v(phase) * v(phase) * v(phase) * v(phase) * v(phase))
rramp ref_src comp_ref 10
cramp comp_ref 0 100p

* TRIM OVERRIDE
* Bench sources between the logic and the comparator's trim pins, which follow the logic in
* the first window and set the codes of the other two.
bt5 t5 0 v = time < {t_b} ? v(trim5) : time < {t_c} ? {vdd} : v(trim5)
bt4 t4 0 v = time < {t_b} ? v(trim4) : time < {t_c} ? 0 : v(trim4)
bt3 t3 0 v = time < {t_b} ? v(trim3) : time < {t_c} ? 0 : v(trim3)
bt2 t2 0 v = time < {t_b} ? v(trim2) : time < {t_c} ? 0 : v(trim2)
bt1 t1 0 v = time < {t_b} ? v(trim1) : time < {t_c} ? 0 : v(trim1)
bt0 t0 0 v = time < {t_b} ? v(trim0) : time < {t_c} ? 0 : {vdd} - v(trim0)

* BLOCKS
xbias pd vbp bias_ready vdd 0 bias
xsampler vin vcm top 0 0 0 0 0 0 0 0 0 0 0 track topsw dac_ok vdd 0 sampler
* Array stand-in: four 3 pF cap_cmim with grounded bottom plates, as the array holds them at
* every decision here, so the top plate keeps the charge left by the top-plate switch.
xarray1 top 0 cap_cmim w=44.7u l=44.7u
xarray2 top 0 cap_cmim w=44.7u l=44.7u
xarray3 top 0 cap_cmim w=44.7u l=44.7u
xarray4 top 0 cap_cmim w=44.7u l=44.7u
xcomp top comp_ref clk comp_en t0 t1 t2 t3 t4 t5 half vbp comp vdd 0 comparator
xcontrol clk pd bias_ready comp track topsw dac_en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 comp_en
+ trim0 trim1 trim2 trim3 trim4 trim5 half data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid ready vdd 0 control
xwires top 0 0 0 0 0 0 0 0 0 0 0 vin vcm vbp comp 0 wires

* DECISION MONITOR
* Bench flops sample comp and comp_en at each rising clk edge, as the logic does, so zero is high
* after a comparison that read 0. comp itself is cleared whenever comp_en falls.
abench_in [clk comp comp_en] [clk_d comp_d enable_d] bench_input
abench_comp comp_d clk_d NULL NULL comp_q comp_qb bench_flop
abench_enable enable_d clk_d NULL NULL enable_q enable_qb bench_flop
abench_zero [enable_q comp_qb] zero_d bench_and
abench_out [zero_d] [zero] bench_output
.model bench_input adc_bridge in_low={vdd/2} in_high={vdd/2}
.model bench_flop d_dff clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n ic=0
.model bench_and d_and rise_delay=0.1n fall_delay=0.1n
.model bench_output dac_bridge out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n

* Entering power-down from a full-scale track without the top-plate switch would leave the top
* plate here; the closed switch must bring it back to vcm before the search.
.ic v(top)=-0.47

.tran 0.2n 13.6u

.control
set num_threads=1
save v(bias_ready) v(vbp) v(xbias.sense) v(xbias.timer) v(zero) v(comp) v(top) v(comp_ref) v(vcm) v(t0) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
run

* BIAS
* the bias cell's state just before the windows, to tell a start-up failure from a slow timer
meas tran bias_vbp find v(vbp) at=3.5u
meas tran bias_sense find v(xbias.sense) at=3.5u
meas tran bias_timer find v(xbias.timer) at=3.5u
meas tran bias_ready_v find v(bias_ready) at=3.5u

* TRIM CODE
meas tran t_ready when v(ready)=0.6 rise=1
let t_code = t_ready + 10e-9
meas tran code5 find v(trim5) at=$&t_code
meas tran code4 find v(trim4) at=$&t_code
meas tran code3 find v(trim3) at=$&t_code
meas tran code2 find v(trim2) at=$&t_code
meas tran code1 find v(trim1) at=$&t_code
meas tran code0 find v(trim0) at=$&t_code
let trim_code = 32*(code5 gt 0.6) + 16*(code4 gt 0.6) + 8*(code3 gt 0.6) + 4*(code2 gt 0.6) + 2*(code1 gt 0.6) + (code0 gt 0.6)
echo "trim_code = $&trim_code"
let ready_us = t_ready * 1e6
echo "ready_us = $&ready_us"

* THRESHOLDS
* The first comparison that reads 0 in each window; the reference is taken in the middle of its
* evaluation half, 15 ns before the capture edge.
meas tran flip_a when v(zero)=0.5 rise=1 from=3.9u to=7.6u
meas tran flip_b when v(zero)=0.5 rise=1 from=7.9u to=10.6u
meas tran flip_c when v(zero)=0.5 rise=1 from=10.9u to=13.6u
let eval_a = flip_a - 15e-9
let eval_b = flip_b - 15e-9
let eval_c = flip_c - 15e-9
meas tran ref_a find v(comp_ref) at=$&eval_a
meas tran ref_b find v(comp_ref) at=$&eval_b
meas tran ref_c find v(comp_ref) at=$&eval_c
meas tran vcm_a find v(vcm) at=$&eval_a
meas tran vcm_b find v(vcm) at=$&eval_b
meas tran vcm_c find v(vcm) at=$&eval_c

* The offset is referred to the conversion's own comparison, the top plate's rest level
* against vcm, so it holds the top-plate switch's injection together with the comparator's.
let trimmed_mv = (vcm_a - ref_a) * 1e3
let untrimmed_mv = (vcm_b - ref_b) * 1e3
let step_sign = 1 - 2 * (code0 gt 0.6)
let trim_step_mv = (ref_a - vcm_a - ref_c + vcm_c) * 1e3 * step_sign
echo "trimmed_mv = $&trimmed_mv"
echo "untrimmed_mv = $&untrimmed_mv"
echo "trim_step_mv = $&trim_step_mv"
.endc
.end
