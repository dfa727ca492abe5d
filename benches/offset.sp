HurryWake comparator offset after the control logic's trim search
.option num_threads=1
* Late comparisons sit within a few tens of uV of the threshold, where reltol=1e-4 lets the
* solver decide and once stalled the time step at a balanced latch.
.option reltol=1e-5
.include $ROOT/spice/control.sp
.include $ROOT/spice/wires.sp
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"]

* WINDOWS
* Trim ends before 2.5 us. The comparator's threshold is then found three times by a bench-side
* successive approximation of its reference: at the logic's code, at code 32, and at the
* logic's code with its LSB flipped (for the step). The trim pins change at the start of each
* window, and the search starts 100 ns later, so that it holds one conversion's ten comparisons
* whatever its phase, none of them across a change of code.
.param t_release=0.2u t_a=2.5u t_b=3.6u t_c=4.7u t_end=5.8u settle=100n

* SUPPLY, REFERENCES AND CLOCK
* The run starts from zero (uic) with the supply ramping in 20 ns and pd high. The whole deck's
* operating point needed gmin stepping in every sample and failed outright in one ss sample,
* whose node voltages all went to NaN. Every block reaches its power-down state long before the
* release: tt sample 1 gave the same trim code, ready time and offsets within 3 uV either way.
vsupply vdd 0 pwl(0 0 20n {vdd})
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

* INPUT
* the TGs see 0.3 V until the search ends; the bottom plates are grounded while converting
bvin_source vin_src 0 v = v(ready) > {vdd/2} ? 0 : 0.3
rin vin_src vin 500
cin vin 0 1p

* REFERENCE SEARCH
* Each comparison the logic makes moves the reference up when comp read 1 and down when it read
* 0, during the clock-high half after the capture edge. The move halves with every comparison,
* continuously over the half, so the first move is first/ln(4) and the search reaches first/ln(2)
* either side. The counts and sums restart in each window, and the code-32 window reaches
* +-49 mV.
.param ratio=0.5 first_a=8m first_b=34m first_c=8m thigh=31.25n
vwin_a win_a 0 pwl(0 0 {t_a} 0 {t_a+2n} 1 {t_b} 1 {t_b+2n} 0)
vwin_b win_b 0 pwl(0 0 {t_b} 0 {t_b+2n} 1 {t_c} 1 {t_c+2n} 0)
vwin_c win_c 0 pwl(0 0 {t_c} 0 {t_c+2n} 1 {t_end} 1)
vsearch_a search_a 0 pwl(0 0 {t_a+settle} 0 {t_a+settle+2n} 1 {t_b} 1 {t_b+2n} 0)
vsearch_b search_b 0 pwl(0 0 {t_b+settle} 0 {t_b+settle+2n} 1 {t_c} 1 {t_c+2n} 0)
vsearch_c search_c 0 pwl(0 0 {t_c+settle} 0 {t_c+settle+2n} 1 {t_end} 1)
bsign sign 0 v = 2 * v(decided_high) - 1
bcount_a 0 count_a i = v(gate) * v(search_a) / {thigh}
bcount_b 0 count_b i = v(gate) * v(search_b) / {thigh}
bcount_c 0 count_c i = v(gate) * v(search_c) / {thigh}
bmove_a 0 move_a i = v(gate) * v(search_a) * v(sign) * {first_a} * pwr({ratio}, v(count_a)) / {thigh}
bmove_b 0 move_b i = v(gate) * v(search_b) * v(sign) * {first_b} * pwr({ratio}, v(count_b)) / {thigh}
bmove_c 0 move_c i = v(gate) * v(search_c) * v(sign) * {first_c} * pwr({ratio}, v(count_c)) / {thigh}
ccount_a count_a 0 1
ccount_b count_b 0 1
ccount_c count_c 0 1
cmove_a move_a 0 1
cmove_b move_b 0 1
cmove_c move_c 0 1
bref ref_src 0 v = {vcm} + v(win_a) * v(move_a) + v(win_b) * v(move_b) + v(win_c) * v(move_c)
rref_search ref_src comp_ref 10
cref_search comp_ref 0 100p

* TRIM OVERRIDE
* Bench sources between the logic and the comparator's trim pins, which follow the logic in
* the first window and set the codes of the other two. They change over the windows' 2 ns
* edges, since a step from a behavioural source stalls the time step.
bt5 t5 0 v = v(trim5) + v(win_b) * ({vdd} - v(trim5))
bt4 t4 0 v = v(trim4) * (1 - v(win_b))
bt3 t3 0 v = v(trim3) * (1 - v(win_b))
bt2 t2 0 v = v(trim2) * (1 - v(win_b))
bt1 t1 0 v = v(trim1) * (1 - v(win_b))
bt0 t0 0 v = v(trim0) * (1 - v(win_b) - v(win_c)) + v(win_c) * ({vdd} - v(trim0))

* BLOCKS
xbias pd vbp bias_ready vdd 0 bias
xsampler vin vcm top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt track topsw dac_ok vdd 0 sampler
* The array's DAC inputs are held low, so its bottom plates stay grounded at every decision and
* the top plate keeps the charge left by the top-plate switch.
xarray top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt 0 0 0 0 0 0 0 0 0 0 dac_en dac_ok vref vdd 0 cdac
xcomp top comp_ref clk comp_en t0 t1 t2 t3 t4 t5 half vbp comp vdd 0 comparator
xcontrol clk pd bias_ready comp track topsw dac_en d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 comp_en
+ trim0 trim1 trim2 trim3 trim4 trim5 half data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid ready vdd 0 control
xwires top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vbp comp 0 wires

* DECISION MONITOR
* Bench flops sample comp and comp_en at each rising clk edge, as the logic does, so gate is high
* for the clock-high half after each comparison and decided_high holds its result. comp itself
* is cleared whenever comp_en falls. The search sources read only these bridge outputs, since a
* switch on a solved node such as clk stalls the Newton iteration.
abench_in [clk comp comp_en] [clk_d comp_d enable_d] bench_input
abench_comp comp_d clk_d NULL NULL comp_q comp_qb bench_flop
abench_enable enable_d clk_d NULL NULL enable_q enable_qb bench_flop
abench_gate [enable_q clk_d] gate_d bench_and
abench_out [gate_d comp_q] [gate decided_high] bench_output
.model bench_input adc_bridge in_low={vdd/2} in_high={vdd/2}
.model bench_flop d_dff clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n ic=0
.model bench_and d_and rise_delay=0.1n fall_delay=0.1n
.model bench_output dac_bridge out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n

* Entering power-down from a full-scale track without the top-plate switch would leave the top
* plate here; the closed switch must bring it back to vcm before the search.
.ic v(top)=-0.47

.ic v(count_a)=0 v(count_b)=0 v(count_c)=0 v(move_a)=0 v(move_b)=0 v(move_c)=0

.tran 1n 5.8u uic

.control
set num_threads=1
save v(bias_ready) v(vbp) v(xbias.sense) v(xbias.timer) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(vcm) v(count_a) v(count_b) v(count_c) v(move_a) v(move_b) v(move_c)
run

* BIAS
* the bias cell's state just before the windows, to tell a start-up failure from a slow timer
meas tran bias_vbp find v(vbp) at=2.4u
meas tran bias_sense find v(xbias.sense) at=2.4u
meas tran bias_timer find v(xbias.timer) at=2.4u
meas tran bias_ready_v find v(bias_ready) at=2.4u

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
* The reference that each search ends on, read 5 ns before its window closes. A search that
* started before the trim had ended, made too few comparisons or ran into the end of its reach
* prints no offset.
let vcm_set = @vcm_source[dc]
meas tran count_end_a find v(count_a) at=3.595u
meas tran count_end_b find v(count_b) at=4.695u
meas tran count_end_c find v(count_c) at=5.795u
meas tran move_end_a find v(move_a) at=3.595u
meas tran move_end_b find v(move_b) at=4.695u
meas tran move_end_c find v(move_c) at=5.795u
meas tran vcm_a avg v(vcm) from=2.6u to=3.6u
meas tran vcm_b avg v(vcm) from=3.7u to=4.7u
meas tran vcm_c avg v(vcm) from=4.8u to=5.8u
echo "comparisons_a = $&count_end_a"
echo "comparisons_b = $&count_end_b"
echo "comparisons_c = $&count_end_c"
* reach and what is left of it after the last comparison, in mV (1.4427 is 1/ln 2)
let reach_a = 8 * 1.4427
let reach_b = 34 * 1.4427
let reach_c = 8 * 1.4427
let last_a = reach_a * 0.5 ^ count_end_a
let last_b = reach_b * 0.5 ^ count_end_b
let last_c = reach_c * 0.5 ^ count_end_c
let searched = (t_ready lt 2.4e-6) * (last_a lt 0.1) * (last_b lt 0.1) * (last_c lt 0.1)
let inside = (abs(move_end_a * 1e3) lt 0.95 * reach_a) * (abs(move_end_b * 1e3) lt 0.95 * reach_b) * (abs(move_end_c * 1e3) lt 0.95 * reach_c)
if searched * inside
  * The offset is referred to the conversion's own comparison, the top plate's rest level
  * against vcm, so it holds the top-plate switch's injection together with the comparator's.
  let trimmed_mv = (vcm_a - vcm_set - move_end_a) * 1e3
  let untrimmed_mv = (vcm_b - vcm_set - move_end_b) * 1e3
  let step_sign = 1 - 2 * (code0 gt 0.6)
  let trim_step_mv = (move_end_a - move_end_c) * 1e3 * step_sign
  echo "trimmed_mv = $&trimmed_mv"
  echo "untrimmed_mv = $&untrimmed_mv"
  echo "trim_step_mv = $&trim_step_mv"
else
  echo "threshold search incomplete: uncertainty $&last_a $&last_b $&last_c mV, ends $&move_end_a $&move_end_b $&move_end_c V"
end
.endc
.end
