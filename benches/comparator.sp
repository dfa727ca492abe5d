comparator decision time, tail drop, hold, trim step, energy and noise
.option num_threads=1
* Floating bank plates and sharp source corners stall the step control without these.
.option rshunt=1e12

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vpd pd 0 0
xbias pd vbp ready vdd 0 bias

* REFERENCE PINS
* vcm pin through 10 ohm and 100 pF, inp through the same, then the top-plate stand-in
vcm vcm_src 0 {vcm}
xr_inn vcm_src inn 0 rsil w=2u l=2.4u
xc_inn inn 0 cap_cmim w=258u l=258u
voff off_src vcm_src 0
vstep inp_src off_src pwl(0 -1.25m 72.5n -1.25m 73n 0)
xr_inp inp_src inp_pin 0 rsil w=2u l=2.4u
xc_inp inp_pin 0 cap_cmim w=258u l=258u
* rppd and a 12 pF cap_cmim stand in for the array's bottom-plate drivers and top plate
xr_top inp_pin inp 0 rppd w=2u l=1.8u
xc_top inp 0 cap_cmim w=89.4u l=89.4u

* CLOCK, ENABLE AND TRIM
vclk clk 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
ven comp_en 0 pwl(0 0 11n 0 11.5n {vdd} 198.5n {vdd} 199n 0)
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 {vdd}
vth th 0 0

* COMPARATOR UNDER TEST
xcomp inp inn clk comp_en t0 t1 t2 t3 t4 t5 th vbp comp vddc 0 comparator
* logic input of the control block
xload_p comp_b comp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xload_n comp_b comp 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* NOISE COPY
* A second comparator is held in its integration phase at code 32. rppd loads on its
* integrating nodes stand in for the charging that a DC point cannot hold, at about a
* third of the latch threshold.
vnoise_in inp_noise inn dc 0 ac 1
vclk_noise clk_noise 0 0
vmid_noise t5_noise 0 {vdd}
xnoise inp_noise inn clk_noise vdd 0 0 0 0 0 t5_noise 0 vbp comp_noise vdd 0 comparator
xr_noise_a xnoise.xa 0 0 rppd w=1u l=20u
xr_noise_b xnoise.xb 0 0 rppd w=1u l=20u

.tran 20p 136n 0 0.2n
.control
set num_threads=1
save v(clk) v(comp) i(vddc) v(xcomp.tail) v(xcomp.outb)
let vmid = 0.5*@vt5[dc]

* THRESHOLD SEARCH
* Bisection on the offset source. Each run decides twice and keeps the second decision, so
* the latch starts from a real previous decision rather than from the operating point.
let codes = vector(4)
let thresholds_mv = vector(4)
let codes[0] = 32
let codes[1] = 31
let codes[2] = 33
let codes[3] = 32
let search = 0
while search < 4
  let code = codes[search]
  let bit = 0
  while bit < 6
    let level = vmid*2*(floor(code/2^bit) - 2*floor(code/2^(bit+1)))
    alter vt$&bit dc = $&level
    let bit = bit + 1
  end
  if search = 3
    alter vth dc = $&vmid
    alter vth dc = {vdd}
  end
  if search = 0
    let low = -16m
    let high = 16m
    let steps = 10
  else
    let low = thresholds_mv[0]*1m - 3m
    let high = thresholds_mv[0]*1m + 3m
    let steps = 8
  end
  let k = 0
  while k < steps
    let mid = 0.5*(low + high)
    alter voff dc = $&mid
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
let trim_step_mv = 0.5*(thresholds_mv[2] - thresholds_mv[1])
let half_step_mv = thresholds_mv[0] - thresholds_mv[3]
let offset_mv = thresholds_mv[0]
print trim_step_mv half_step_mv offset_mv
.endc
.end
