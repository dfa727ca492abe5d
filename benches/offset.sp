HurryWake comparator offset after the control logic's trim search
.option num_threads=1
* The bias cell's start runs at reltol=1e-4. The run pauses when bias_ready rises and goes on
* at 1e-5, which the trim search and the windows need: at 1e-4 for the whole run one tt sample
* of ten found a code one step away, since the last trim comparisons sit close to the threshold,
* and with the windows alone at 1e-4 another stalled (time step too small) in a window's search,
* whose last comparisons sit closer still.
.option reltol=1e-4
.include $ROOT/spice/control.sp
.include $ROOT/spice/wires.sp
.model sar_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sar_ctrl_cosim.vvp"]

* WINDOWS
* Two conversions right after ready, each with its threshold found by a bench-side successive
* approximation of the comparator's reference: the first at the logic's trim code, the second
* at code 32. A timer counts from the first clock edge after ready, so each window holds exactly
* one conversion's ten comparisons at every corner and sample. The trim pins change 14.5 cycles
* in, after the first conversion's last comparison and 310 ns before the second's first.
.param t_release=0.2u t_code=0.90625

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
* either side. The code-32 window reaches +-49 mV.
.param ratio=0.5 first_a=8m first_b=34m thigh=31.25n
btimer 0 timer i = v(ready_gate) * 1e6
ctimer timer 0 1
bwin_b win_b 0 v = min(max((v(timer) - {t_code}) / 0.002, 0), 1)
bsign sign 0 v = 2 * v(decided_high) - 1
bcount_a 0 count_a i = v(gate) * v(ready_gate) * (1 - v(win_b)) / {thigh}
bcount_b 0 count_b i = v(gate) * v(win_b) / {thigh}
bmove_a 0 move_a i = v(gate) * v(ready_gate) * (1 - v(win_b)) * v(sign) * {first_a} * pwr({ratio}, v(count_a)) / {thigh}
bmove_b 0 move_b i = v(gate) * v(win_b) * v(sign) * {first_b} * pwr({ratio}, v(count_b)) / {thigh}
ccount_a count_a 0 1
ccount_b count_b 0 1
cmove_a move_a 0 1
cmove_b move_b 0 1
bref ref_src 0 v = {vcm} + (1 - v(win_b)) * v(move_a) + v(win_b) * v(move_b)
rref_search ref_src comp_ref 10
cref_search comp_ref 0 100p

* TRIM OVERRIDE
* Bench sources between the logic and the comparator's trim pins, which follow the logic in the
* first window and set code 32 in the second. They change over a 2 ns ramp, since a step from a
* behavioural source stalls the time step.
bt5 t5 0 v = v(trim5) + v(win_b) * ({vdd} - v(trim5))
bt4 t4 0 v = v(trim4) * (1 - v(win_b))
bt3 t3 0 v = v(trim3) * (1 - v(win_b))
bt2 t2 0 v = v(trim2) * (1 - v(win_b))
bt1 t1 0 v = v(trim1) * (1 - v(win_b))
bt0 t0 0 v = v(trim0) * (1 - v(win_b))

* BLOCKS
xbias pd vbp bias_ready vdd 0 bias
xsampler vin vcm top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt track topsw_open dac_ok vdd 0 sampler
* The array's DAC inputs are held low, so its bottom plates stay grounded at every decision and
* the top plate keeps the charge left by the top-plate switch.
xarray top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt 0 0 0 0 0 0 0 0 0 0 dac_off dac_ok vref vdd 0 cdac
xcomp top comp_ref clk comp_en t0 t1 t2 t3 t4 t5 half vbp comp vdd 0 comparator
xsupply pd bias_ready bias_ready_logic vdd_logic rail_ok vdd 0 logic_supply
xcontrol clk pd bias_ready_logic comp track topsw_open dac_off d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 comp_en
+ trim0 trim1 trim2 trim3 trim4 trim5 half data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid ready vdd_logic vdd 0 control
xwires top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vbp comp 0 wires

* DECISION MONITOR
* Bench flops sample comp, comp_en and ready at each rising clk edge, as the logic does, so gate
* is high for the clock-high half after each comparison and decided_high holds its result. comp
* itself is cleared whenever comp_en falls. The search sources read only these bridge outputs,
* since a switch on a solved node such as clk stalls the Newton iteration.
abench_in [clk comp comp_en ready] [clk_d comp_d enable_d ready_d] bench_input
abench_comp comp_d clk_d NULL NULL comp_q comp_qb bench_flop
abench_enable enable_d clk_d NULL NULL enable_q enable_qb bench_flop
abench_ready ready_d clk_d NULL NULL ready_q ready_qb bench_flop
abench_gate [enable_q clk_d] gate_d bench_and
abench_out [gate_d comp_q ready_q] [gate decided_high ready_gate] bench_output
.model bench_input adc_bridge in_low={vdd/2} in_high={vdd/2}
.model bench_flop d_dff clk_delay=0.1n set_delay=0.1n reset_delay=0.1n rise_delay=0.1n fall_delay=0.1n ic=0
.model bench_and d_and rise_delay=0.1n fall_delay=0.1n
.model bench_output dac_bridge out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n

* Entering power-down from a full-scale track without the top-plate switch would leave the top
* plate here; the closed switch must bring it back to vcm before the search.
.ic v(top)=-0.47

.ic v(timer)=0 v(count_a)=0 v(count_b)=0 v(move_a)=0 v(move_b)=0

.tran 1n 5.8u uic

.control
set num_threads=1
save v(bias_ready) v(vbp) v(xbias.sense) v(xbias.timer) v(ready) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(vcm) v(timer) v(count_a) v(count_b) v(move_a) v(move_b)
stop when v(bias_ready) > 0.6
run
option reltol=1e-5
delete all
stop when v(ready) > 0.6
resume
delete all
* The timer reads microseconds. The run stops 29.9 cycles in, once the second window's last
* comparison has moved the reference. A ready that never rises runs to the end and prints no
* offset.
stop when v(timer) > 1.87
resume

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

* BIAS
* the bias cell's state when ready rises, to tell a start-up failure from a slow timer
meas tran bias_vbp find v(vbp) at=$&t_ready
meas tran bias_sense find v(xbias.sense) at=$&t_ready
meas tran bias_timer find v(xbias.timer) at=$&t_ready
meas tran bias_ready_v find v(bias_ready) at=$&t_ready

* THRESHOLDS
* The reference that each search ends on, read after the window's last comparison (14 and 29.76
* cycles in). A window that made too few comparisons or ran into the end of its reach
* prints no offset.
let vcm_set = @vcm_source[dc]
meas tran t_end_a when v(timer)=0.875
meas tran t_end_b when v(timer)=1.86
meas tran t_first_b when v(timer)=1.25
meas tran count_end_a find v(count_a) at=$&t_end_a
meas tran count_end_b find v(count_b) at=$&t_end_b
meas tran move_end_a find v(move_a) at=$&t_end_a
meas tran move_end_b find v(move_b) at=$&t_end_b
meas tran vcm_a avg v(vcm) from=$&t_ready to=$&t_end_a
meas tran vcm_b avg v(vcm) from=$&t_first_b to=$&t_end_b
echo "comparisons_a = $&count_end_a"
echo "comparisons_b = $&count_end_b"
* reach and what is left of it after the last comparison, in mV (1.4427 is 1/ln 2)
let reach_a = 8 * 1.4427
let reach_b = 34 * 1.4427
let last_a = reach_a * 0.5 ^ count_end_a
let last_b = reach_b * 0.5 ^ count_end_b
let searched = (last_a lt 0.1) * (last_b lt 0.1)
let inside = (abs(move_end_a * 1e3) lt 0.95 * reach_a) * (abs(move_end_b * 1e3) lt 0.95 * reach_b)
if searched * inside
  * The offset is referred to the conversion's own comparison, the top plate's rest level
  * against vcm, so it holds the top-plate switch's injection together with the comparator's.
  let trimmed_mv = (vcm_a - vcm_set - move_end_a) * 1e3
  let untrimmed_mv = (vcm_b - vcm_set - move_end_b) * 1e3
  echo "trimmed_mv = $&trimmed_mv"
  echo "untrimmed_mv = $&untrimmed_mv"
  * mean step from code 32 to the logic's code; a higher code lowers the threshold
  if trim_code ne 32
    let trim_step_mean_mv = (move_end_b - move_end_a) * 1e3 / (trim_code - 32)
    echo "trim_step_mean_mv = $&trim_step_mean_mv"
  end
else
  echo "threshold search incomplete: uncertainty $&last_a $&last_b mV, ends $&move_end_a $&move_end_b V"
end
.endc
.end
