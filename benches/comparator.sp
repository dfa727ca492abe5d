comparator decision time, tail drop, hold, trim steps, energy and noise
.option num_threads=1
* Floating bank plates and sharp source corners stall the step control without rshunt. At
* reltol=1e-4 a decision within 0.3 mV of the threshold is decided by solver error at ff.
.option rshunt=1e12 reltol=1e-5

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
* pd comes through 200 ohm and a 20 fF wire. With no wire one run of the trim fault's copy
* stalled the time step at pd (tt, 47 ns), and with 5 fF, a 1 ps pole, another did (ss, 54 ns).
vpd pd_src 0 0
rpd pd_src pd 200
cpd pd 0 20f
xbias pd vbp ready vdd 0 bias

* REFERENCE PINS
* vcm pin through 10 ohm and 100 pF, inp through the same, then the top-plate stand-in
vcm vcm_src 0 {vcm}
xr_inn vcm_src inn 0 rsil w=2u l=2.4u
xc_inn inn 0 cap_cmim w=258u l=258u
voff off_src vcm_src dc {offset}
vstep inp_src off_src pwl(0 -1.25m 72.5n -1.25m 73n 0)
xr_inp inp_src inp_pin 0 rsil w=2u l=2.4u
xc_inp inp_pin 0 cap_cmim w=258u l=258u
* rppd and a 12 pF cap_cmim stand in for the array's bottom-plate drivers and top plate
xr_top inp_pin inp 0 rppd w=2u l=1.8u
xc_top inp 0 cap_cmim w=89.4u l=89.4u
* reference for the input-referred noise, at the gate
vnin inp_gate inp dc 0 ac 1

* CLOCK, ENABLE AND TRIM
* Logic pins are driven through 200 ohm with 0.5 ns edges, as from the control block's cells.
.param offset=0 bit0=0 bit1=0 bit2=0 bit3=0 bit4=0 bit5={vdd} half=0 noise_on=0 noise_load=1e15
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
rclk clk_src clk 200
ven en_pwl 0 pwl(0 0 11n 0 11.5n {vdd} 198.5n {vdd} 199n 0)
ven_noise en_src en_pwl {noise_on}
ren en_src comp_en 200
vt0 t0_src 0 {bit0}
vt1 t1_src 0 {bit1}
vt2 t2_src 0 {bit2}
vt3 t3_src 0 {bit3}
vt4 t4_src 0 {bit4}
vt5 t5_src 0 {bit5}
vth th_src 0 {half}
rt0 t0_src t0 200
rt1 t1_src t1 200
rt2 t2_src t2 200
rt3 t3_src t3 200
rt4 t4_src t4 200
rt5 t5_src t5 200
rth th_src th 200

* COMPARATOR UNDER TEST
xcomp inp_gate inn clk comp_en t0 t1 t2 t3 t4 t5 th vbp comp vddc 0 comparator
* logic input of the control block
xload_p comp_b comp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xload_n comp_b comp 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* NOISE LOADS
* For .noise the comparator is held in its integration phase, and these loads hold its
* integrating nodes below the latch threshold. They are noiseless bench elements so that
* only the comparator's own devices count, and they are open in transient.
rnoise_a xcomp.xa 0 {noise_load} noisy=0
rnoise_b xcomp.xb 0 {noise_load} noisy=0

* The maximum step is 0.5 ns. At 1 ns one search run at ss stopped with 'timestep too small'
* while the latch regenerated on a 2 mV input, once the bias cell's detector had changed the
* matrix. At 0.5 ns the ss deck ran through with the thresholds, trim steps and noise that the
* old cell gave at 1 ns, for about 9% more CPU time (ngspice alone), and tt and ff gave the
* trim steps, decision times and noise of the results table to its printed digits (signoff sim).
.tran 20p 134.5n 0 0.5n
.control
set num_threads=1
save v(comp)
let vmid = 0.5*@vt5[dc]
let vfull = @vt5[dc]

* THRESHOLD SEARCHES
* Bisection on the offset source. Each run decides at 1 mV below the trial offset and then at
* the trial offset, and keeps the second decision, so that the comparator is in its cycling
* state rather than in the one left by the operating point.
* Searches: code 32, 31 and 33 with th low, code 32 with th high, then codes 0 and 1. The
* window of code 0 is centred on the threshold that the mid-code steps predict, and every
* later window on the code-32 or code-0 threshold. A search that ends on a window edge is off
* by at least 2.5 mV, so its step fails either limit.
let codes = vector(6)
let codes[0] = 32
let codes[1] = 31
let codes[2] = 33
let codes[3] = 32
let codes[4] = 0
let codes[5] = 1
let thresholds_mv = vector(6)
let search = 0
while search < 6
  let code = codes[search]
  let bit = 0
  while bit < 6
    let level = vfull*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alterparam bit$&bit = $&level
    let bit = bit + 1
  end
  let th_level = 0
  if search = 3
    let th_level = vfull
  end
  alterparam half = $&th_level
  let centre = thresholds_mv[0]*1m
  let span = 2.5m
  let steps = 8
  if search = 0
    let span = 8m
    let steps = 10
  end
  if search = 4
    let centre = (thresholds_mv[0] - 16*(thresholds_mv[2] - thresholds_mv[1]))*1m
    let span = 6m
    let steps = 10
  end
  if search = 5
    let centre = thresholds_mv[4]*1m
  end
  let low = centre - span
  let high = centre + span
  let k = 0
  while k < steps
    let mid = 0.5*(low + high)
    alterparam offset = $&mid
    reset
    run
    let decided = v(comp)[length(v(comp)) - 1]
    if decided > vmid
      let high = mid
    else
      let low = mid
    end
    destroy
    let k = k + 1
  end
  let thresholds_mv[search] = 500*(low + high)
  let search = search + 1
end
let offset_mv = thresholds_mv[0]
let trim_step_31_32_mv = thresholds_mv[0] - thresholds_mv[1]
let trim_step_32_33_mv = thresholds_mv[2] - thresholds_mv[0]
let trim_step_lsb_mv = thresholds_mv[5] - thresholds_mv[4]
let half_step_mv = thresholds_mv[0] - thresholds_mv[3]
let half_step_ratio = half_step_mv/(0.5*(trim_step_31_32_mv + trim_step_32_33_mv))
let offset_code0_mv = thresholds_mv[4]

* DECISION RUN
* code 32 with th low, the input 0.25 mV above the threshold found above, after a
* decision 1 mV below it
alterparam half = 0
alterparam bit0 = 0
alterparam bit1 = 0
alterparam bit2 = 0
alterparam bit3 = 0
alterparam bit4 = 0
alterparam bit5 = $&vfull
let overdrive = offset_mv*1m + 0.25m
alterparam offset = $&overdrive
reset
save v(clk) v(comp) i(vddc) v(xcomp.tail) v(xcomp.outb)
tran 20p 260n 0 0.5n
meas tran clk_fall_s when v(clk)=$&vmid fall=2
meas tran comp_rise_s when v(comp)=$&vmid rise=1 from=$&clk_fall_s
meas tran integrated_s when v(xcomp.outb)=0.1 rise=1 from=$&clk_fall_s
let tdec_ns = (comp_rise_s - clk_fall_s)*1e9
let tint_ns = (integrated_s - clk_fall_s)*1e9
* tail drop over the second half of integration, once the tail node has recovered from reset
let drop_from = 0.5*(clk_fall_s + integrated_s)
let drop_to = integrated_s
meas tran tail_avg_v avg v(xcomp.tail) from=$&drop_from to=$&drop_to
let tail_drop_mv = (vfull - tail_avg_v)*1e3
meas tran charge_c integ i(vddc) from=72.5n to=135n
let energy_pj = -charge_c*vfull*1e12

* HOLD
* comp must stay high from before the capture edge at 135 ns to 5 ns after it and through
* the reset phase that follows, and be cleared once comp_en has fallen after 197.5 ns
meas tran before_v find v(comp) at=134n
meas tran after_v find v(comp) at=140n
meas tran reset_v find v(comp) at=165n
meas tran capture_v find v(comp) at=197.6n
meas tran idle_v find v(comp) at=255n
let hold_ok = (before_v gt vmid)*(after_v gt vmid)*(reset_v gt vmid)*(capture_v gt vmid)*(idle_v lt vmid)
echo "tdec_ns = $&tdec_ns"
echo "tail_drop_mv = $&tail_drop_mv"
echo "hold_ok = $&hold_ok"
echo "energy_pj = $&energy_pj"
echo "trim_step_31_32_mv = $&trim_step_31_32_mv"
echo "trim_step_32_33_mv = $&trim_step_32_33_mv"
echo "trim_step_lsb_mv = $&trim_step_lsb_mv"
echo "half_step_mv = $&half_step_mv"
echo "half_step_ratio = $&half_step_ratio"
echo "offset_mv = $&offset_mv"
echo "offset_code0_mv = $&offset_code0_mv"

* NOISE
* ngspice devices are silent in transient, so this is an estimate: the input-referred
* density of the comparator held in integration, integrated up to 1/(2 Tint).
* Sparse rather than KLU, which breaks .noise
option sparse
alterparam noise_on = $&vfull
* size the loads for 0.1 V from the pair current found in transient
meas tran supply_avg_a avg i(vddc) from=$&drop_from to=$&drop_to
let load_ohm = 0.1/(-0.5*supply_avg_a)
alterparam noise_load = $&load_ohm
reset
let band_hz = 0.5/(tint_ns*1n)
echo "tint_ns = $&tint_ns"
noise v(xcomp.xb, xcomp.xa) vnin dec 20 10k $&band_hz
setplot noise2
let noise_uv_rms = inoise_total*1e6
echo "noise_uv_rms = $&noise_uv_rms"
.endc
.end
