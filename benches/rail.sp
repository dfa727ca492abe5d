HurryWake logic rail: the logic's cells on vdd_logic, a seeded comparator pattern and a pd pulse
.option num_threads=1
* ngspice cuts trtol to 1 where XSPICE devices are present. Over this deck's first 300 ns at
* tt that took 1.6 times the CPU time of the default 7, and Sparse 1.3 times that of KLU.
.option xtrtol=7 klu
.include $ROOT/spice/logic_supply.sp
.include $ROOT/build/logic/sar_ctrl_cells.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.model rail_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rail_pattern.vvp"]

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
rclk clk_src clk 200

* PATTERN, PD AND REFERENCE
* benches/rail_pattern.sv releases pd after the first clock cycle, sends a 5 ns pd pulse in
* cycle 6 of the second conversion, moves comp at falling edges and raises done once the
* reference's second code is out. Its reference sar_ctrl sees the same clk, pd and
* bias_ready_logic as the cells.
abridge_in [bias_ready_logic pd clk] [bias_ready_d pd_d clk_d] bench_input
apattern [bias_ready_d pd_d clk_d]
+ [awake_d done_d comp_d rtl_ready_d rtl_valid_d
+ rtl_data9_d rtl_data8_d rtl_data7_d rtl_data6_d rtl_data5_d rtl_data4_d rtl_data3_d rtl_data2_d rtl_data1_d rtl_data0_d
+ rtl_trim5_d rtl_trim4_d rtl_trim3_d rtl_trim2_d rtl_trim1_d rtl_trim0_d] rail_logic
abridge_out [pd_drive_d done_d comp_d rtl_ready_d rtl_valid_d
+ rtl_data9_d rtl_data8_d rtl_data7_d rtl_data6_d rtl_data5_d rtl_data4_d rtl_data3_d rtl_data2_d rtl_data1_d rtl_data0_d
+ rtl_trim5_d rtl_trim4_d rtl_trim3_d rtl_trim2_d rtl_trim1_d rtl_trim0_d]
+ [pd_src done comp_src rtl_ready rtl_valid
+ rtl_data9 rtl_data8 rtl_data7 rtl_data6 rtl_data5 rtl_data4 rtl_data3 rtl_data2 rtl_data1 rtl_data0
+ rtl_trim5 rtl_trim4 rtl_trim3 rtl_trim2 rtl_trim1 rtl_trim0] bench_output
* d_cosim's outputs are all 0 at the operating point, so pd comes from the inverse of awake
* and the run starts in power-down.
apd_invert awake_d pd_drive_d bench_inverter
.model bench_inverter d_inverter rise_delay=1p fall_delay=1p
.model bench_input adc_bridge in_low={vdd/2} in_high={vdd/2}
.model bench_output dac_bridge out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n
rpd pd_src pd 200
* the comparator's SR latch through a source impedance, with the comp wire of spice/wires.sp
rcomp comp_src comp 200
ccomp comp 0 8f

* BIAS CELL
* vbp carries its wire estimate and the comparator's tail switch gate, which the tail driver
* pulls to vbp in every evaluation.
xbias pd vbp bias_ready vdd 0 bias
cvbp vbp 0 120f

* LOGIC RAIL
xsupply pd bias_ready bias_ready_logic vdd_logic rail_ok vdd 0 logic_supply

* LOGIC CELLS
xlogic clk pd bias_ready_logic comp track topsw_open dac_off dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ comp_en trim5 trim4 trim3 trim2 trim1 trim0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid ready vdd_logic 0 sar_ctrl_cells

* OUTPUT LOADS
* an input inverter of the next block and its wire on each internal net, a pin on each output
ctrack track 0 5f
ctopsw topsw_open 0 5f
cdac_off dac_off 0 5f
cdac9 dac9 0 5f
cdac8 dac8 0 5f
cdac7 dac7 0 5f
cdac6 dac6 0 5f
cdac5 dac5 0 5f
cdac4 dac4 0 5f
cdac3 dac3 0 5f
cdac2 dac2 0 5f
cdac1 dac1 0 5f
cdac0 dac0 0 5f
ccomp_en comp_en 0 5f
ctrim5 trim5 0 10f
ctrim4 trim4 0 10f
ctrim3 trim3 0 10f
ctrim2 trim2 0 10f
ctrim1 trim1 0 10f
ctrim0 trim0 0 10f
cdata9 data9 0 10f
cdata8 data8 0 10f
cdata7 data7 0 10f
cdata6 data6 0 10f
cdata5 data5 0 10f
cdata4 data4 0 10f
cdata3 data3 0 10f
cdata2 data2 0 10f
cdata1 data1 0 10f
cdata0 data0 0 10f
cvalid valid 0 10f
cready ready 0 10f

.tran 5n 7u

.control
set num_threads=1
save v(vdd) v(clk) v(pd) v(vdd_logic) v(rail_ok) v(bias_ready) v(bias_ready_logic) v(done) v(xbias.timerb)
+ v(ready) v(valid) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(rtl_ready) v(rtl_valid) v(rtl_data9) v(rtl_data8) v(rtl_data7) v(rtl_data6) v(rtl_data5) v(rtl_data4)
+ v(rtl_data3) v(rtl_data2) v(rtl_data1) v(rtl_data0)
+ v(rtl_trim5) v(rtl_trim4) v(rtl_trim3) v(rtl_trim2) v(rtl_trim1) v(rtl_trim0)

* RUN
* The tolerances follow what each stretch resolves. Each release and the rail's return run at
* reltol=1e-4 until rail_ok is up, the waits for the bias cell at 1e-3 with trtol=20 (half the
* CPU time of 1e-4 over 300 ns of the first wait at tt), and each rise of the bias cell's ready
* at 1e-5 from the moment its timer's inverter begins to switch, since at ss and 1e-4 the time
* step stalled there. The pulse clears the bias cell's timer, so it starts again. The trim
* searches and conversions run at 1e-4.
* done rises at the falling edge after the reference's second valid, once that code can be
* read, and ends the run at any stage; stop when reads only saved vectors. The stop time only
* bounds a run that fails.
stop when v(rail_ok) > 0.9
stop when v(done) > 0.6
run
option reltol=1e-3 trtol=20
delete all
stop when v(xbias.timerb) < 0.9
stop when v(done) > 0.6
resume
option reltol=1e-5 trtol=7
delete all
stop when v(bias_ready) > 0.9
stop when v(done) > 0.6
resume
option reltol=1e-4
delete all
stop when v(pd) > 0.6
stop when v(done) > 0.6
resume
delete all
stop when v(rail_ok) > 0.9
stop when v(done) > 0.6
resume
option reltol=1e-3 trtol=20
delete all
stop when v(xbias.timerb) > 1.0
stop when v(done) > 0.6
resume
delete all
stop when v(xbias.timerb) < 0.9
stop when v(done) > 0.6
resume
option reltol=1e-5 trtol=7
delete all
stop when v(bias_ready) > 0.9
stop when v(done) > 0.6
resume
option reltol=1e-4
delete all
stop when v(done) > 0.6
resume

let vfull = v(vdd)[0]
let vmid = 0.5*vfull
let v95 = 0.95*vfull
let missing = 0

* RELEASES
* pd falls twice: the release from power-down and the end of the pulse.
let t_release1 = -1
let t_release2 = -1
let t_pulse = -1
let t_ok1 = -1
let t_ok2 = -1
let t_ready1 = -1
let t_ready2 = -1
let t_brl2 = -1
meas tran t_release1 when v(pd)=$&vmid fall=1
meas tran t_pulse when v(pd)=$&vmid rise=1
meas tran t_release2 when v(pd)=$&vmid fall=2
meas tran t_ok1 when v(rail_ok)=$&vmid rise=1
meas tran t_ok2 when v(rail_ok)=$&vmid rise=2
meas tran t_ready1 when v(rtl_ready)=$&vmid rise=1
meas tran t_ready2 when v(rtl_ready)=$&vmid rise=2
meas tran t_brl2 when v(bias_ready_logic)=$&vmid rise=2
let ran = (t_release1 ge 0)*(t_pulse ge 0)*(t_release2 ge 0)*(t_ok1 ge 0)*(t_ok2 ge 0)
let ran = ran*(t_ready1 ge 0)*(t_ready2 ge 0)*(t_brl2 ge 0)
if ran = 0
  echo "rail: pd, rail_ok, the reference's ready or bias_ready_logic missed an edge"
  let missing = missing + 1
end

* RAIL SETTLING
* The last rise through 95% after each release, with the rail masked to zero beyond its
* window, so that the rail is within 5% from then on.
let t_end = time[length(time) - 1]
let t_set1 = -1
let t_set2 = -1
let rail1 = v(vdd_logic)*(time lt t_pulse)
let rail2 = v(vdd_logic)
meas tran t_set1 when rail1=$&v95 rise=last td=$&t_release1
meas tran dip2 min v(vdd_logic) from=$&t_pulse to=$&t_ok2
if dip2 < v95
  meas tran t_set2 when rail2=$&v95 rise=last td=$&t_release2
else
  let t_set2 = t_release2
end
if (t_set1 lt 0) + (t_set2 lt 0)
  echo "rail: vdd_logic never came within 5% after a release"
  let missing = missing + 1
end
let settle1_ns = (t_set1 - t_release1)*1e9
let settle2_ns = (t_set2 - t_release2)*1e9
let settle_ns = settle1_ns
if settle2_ns > settle1_ns
  let settle_ns = settle2_ns
end
let margin1_ns = (t_ok1 - t_release1)*1e9 - settle1_ns
let margin2_ns = (t_ok2 - t_release2)*1e9 - settle2_ns
let rail_ok_margin_ns = margin1_ns
if margin2_ns < margin1_ns
  let rail_ok_margin_ns = margin2_ns
end
let rail_ok_delay1_ns = (t_ok1 - t_release1)*1e9
let rail_ok_delay2_ns = (t_ok2 - t_release2)*1e9

* DROOP
* from the first ready, through the first code and the sampling edge after it, to the pulse;
* then from the second ready to the end
let low1 = -1
let low2 = -1
meas tran low1 min v(vdd_logic) from=$&t_ready1 to=$&t_pulse
meas tran low2 min v(vdd_logic) from=$&t_ready2 to=$&t_end
if (low1 lt 0) + (low2 lt 0)
  echo "rail: the droop windows were not measured"
  let missing = missing + 1
end
let low = low1
if low2 < low1
  let low = low2
end
let droop_pct = (vfull - low)/vfull*100

* RETRIM
* rising clock edges from bias_ready_logic's return to the cells' ready: two of the
* synchroniser, IDLE, the settle cycle and six comparisons
let t_edge = -1
let t_cells_ready2 = -1
meas tran t_edge when v(clk)=$&vmid rise=1 td=$&t_brl2
meas tran t_cells_ready2 when v(ready)=$&vmid rise=2
if (t_edge lt 0) + (t_cells_ready2 lt 0)
  echo "rail: the cells' ready did not rise after the pulse"
  let missing = missing + 1
end
let retrim_cycles = floor((t_cells_ready2 - t_edge)/62.5n + 0.5) + 1

* CODES
* Every valid of the reference and every rise of its ready is read 20 ns on, against the
* cells' outputs at the same instant; the cells' valid or ready must be high there too.
let code_mismatches = 0
let codes_compared = 0
let kind = 0
while kind < 2
  let count = 1
  while count <= 2
    let t_at = -1
    if kind = 0
      meas tran t_at when v(rtl_valid)=$&vmid rise=$&count
    else
      meas tran t_at when v(rtl_ready)=$&vmid rise=$&count
    end
    if t_at lt 0
      echo "rail: the reference gave no code $&count"
      let missing = missing + 1
    end
    let t_read = t_at + 20n
    let rtl_code = 0
    let cell_code = 0
    let bit = 0
    while bit < 10 - 4*kind
      let rtl_level = -1
      let cell_level = -1
      if kind = 0
        meas tran rtl_level find v(rtl_data$&bit) at=$&t_read
        meas tran cell_level find v(data$&bit) at=$&t_read
      else
        meas tran rtl_level find v(rtl_trim$&bit) at=$&t_read
        meas tran cell_level find v(trim$&bit) at=$&t_read
      end
      let missing = missing + (rtl_level lt -0.5) + (cell_level lt -0.5)
      let rtl_code = rtl_code + (2^bit)*(rtl_level gt vmid)
      let cell_code = cell_code + (2^bit)*(cell_level gt vmid)
      let bit = bit + 1
    end
    let flag = -1
    if kind = 0
      meas tran flag find v(valid) at=$&t_read
    else
      meas tran flag find v(ready) at=$&t_read
    end
    let missing = missing + (flag lt -0.5)
    let code_mismatches = code_mismatches + (((rtl_code ne cell_code) + (flag lt vmid)) gt 0)
    let codes_compared = codes_compared + 1
    if kind = 0
      echo "code $&count: reference $&rtl_code, cells $&cell_code"
    else
      echo "trim $&count: reference $&rtl_code, cells $&cell_code"
    end
    let count = count + 1
  end
  let kind = kind + 1
end

* A valid of the cells that the reference did not give counts too. Each valid is one cycle high.
let valid_area = -1
meas tran valid_area integ v(valid) from=0 to=$&t_end
let missing = missing + (valid_area lt 0)
let cell_valids = floor(valid_area/(vfull*62.5n) + 0.5)
if cell_valids > 2
  let code_mismatches = code_mismatches + cell_valids - 2
end

if missing = 0
  echo "droop_pct = $&droop_pct"
  echo "settle_ns = $&settle_ns"
  echo "rail_ok_margin_ns = $&rail_ok_margin_ns"
  echo "rail_ok_delay1_ns = $&rail_ok_delay1_ns"
  echo "rail_ok_delay2_ns = $&rail_ok_delay2_ns"
  echo "code_mismatches = $&code_mismatches"
  echo "codes_compared = $&codes_compared"
  echo "retrim_cycles = $&retrim_cycles"
else
  echo "rail: $&missing measures did not run, so no figure is printed"
end
.endc
.end
