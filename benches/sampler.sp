HurryWake sampler: track time constant against vin, top-plate switch and dac_ok timing
.option num_threads=1
.include $ROOT/spice/wires.sp

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
* the sampler under test has its own supply, to read its drive energy
vsupply_sampler vdd_sampler 0 {vdd}
vref_source vref_src 0 {vref}
xrref vref_src vref 0 rppd w=20u l=0.5u
xcref vref 0 cap_cmim w=258.1u l=258.1u
vcm_source vcm_src 0 {vcm}
xrcm vcm_src vcm 0 rppd w=20u l=0.5u
xccm vcm 0 cap_cmim w=258.1u l=258.1u

* INPUT
* 0.98 V while the array is reset, then 50 mV steps around 0, 0.25, 0.5, 0.75 and 1.0 V
vin_source src 0 pwl(0 0.98 420n 0.98 420.5n 0
+ 700n 0 700.5n 0.05 1000n 0.05 1000.5n 0.225
+ 1300n 0.225 1300.5n 0.275 1600n 0.275 1600.5n 0.475
+ 1900n 0.475 1900.5n 0.525 2200n 0.525 2200.5n 0.725
+ 2500n 0.725 2500.5n 0.775 2800n 0.775 2800.5n 0.95
+ 3100n 0.95 3100.5n 1.0)
xrin src vin 0 rppd w=1u l=1.674u
xcin vin 0 cap_cmim w=25.77u l=25.77u

* CONTROL LOGIC OUTPUTS
.subckt logic_out in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends logic_out
* Clock edges at 19 ns and every 62.5 ns, outputs 1 ns later. Track starts
* at 20 ns from a reset array, the sampling instant with the MSB trial is at
* 270 ns, the array reset at 332.5 ns and track again at 395 ns.
vtrack track_n 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 270n 0 270.5n {vdd} 395n {vdd} 395.5n 0)
vtopsw topsw_open_n 0 pwl(0 {vdd} 270n {vdd} 270.5n 0 332.5n 0 333n {vdd})
vdac_off dac_off_n 0 pwl(0 {vdd} 20n {vdd} 20.5n 0 270n 0 270.5n {vdd} 395n {vdd} 395.5n 0)
vmsb msb_n 0 pwl(0 {vdd} 270n {vdd} 270.5n 0 332.5n 0 333n {vdd})
xlogic_track track_n track vdd 0 logic_out
xlogic_topsw topsw_open_n topsw_open vdd 0 logic_out
xlogic_dac_off dac_off_n dac_off vdd 0 logic_out
xlogic_msb msb_n d9 vdd 0 logic_out

* SAMPLER AND ARRAY
xdut vin vcm top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt track topsw_open dac_ok vdd_sampler 0 sampler
xarray top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt 0 0 0 0 0 0 0 0 0 d9 dac_off dac_ok vref vdd 0 cdac
xwires top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vbp comp 0 wires
* comparator in reset with its trim at zero, as the top plate sees it through track and sampling
xbias 0 vbp bias_ready vdd 0 bias
xcomp top vcm vdd 0 0 0 0 0 0 0 0 vbp comp vdd 0 comparator

* OFF-CURRENT
* A second sampler, open, with its top plate held at 0 V and vcm at 0.5 V, as
* during the MSB decision of a 98% input.
xopen 0 vcm top_open 0 0 0 0 0 0 0 0 0 0 0 0 vdd dac_ok_open vdd 0 sampler
vtop_open top_open 0 0

* The operating point at ss does not converge from zero without these hints.
.nodeset v(vref)=1 v(vcm)=0.5 v(vin)=0.98 v(top)=0.5

.control
set num_threads=1
save v(vdd) v(src) v(vin) v(vcm) v(top) v(b9) v(b0) v(dac_ok)
save v(xdut.gn) v(xdut.gp) v(xdut.tng) v(xdut.tpg) v(xarray.gn_b9) v(xarray.gn_b0) v(xarray.gp_b9)
save i(vtop_open) i(vsupply_sampler)
tran 0.1n 3400n 0 0.5n

* Measure results go to measures.txt, so the log carries only figures. A
* failed measure still reports its error in the log.

meas tran supply find v(vdd) at=10n >> measures.txt
let top_offset = v(top) - v(vcm)
let lo = 0.1*supply
let hi = 0.9*supply
let mid = 0.5*supply

* TRACK STARTS: dac_ok falls before any TG turns on
meas tran t_ok_fall when v(dac_ok)=$&mid td=15n fall=1 >> measures.txt
meas tran t_gn_on when v(xdut.gn)=$&lo td=15n rise=1 >> measures.txt
meas tran t_gp_on when v(xdut.gp)=$&hi td=15n fall=1 >> measures.txt
let gap_on_ns = (min(t_gn_on, t_gp_on) - t_ok_fall)*1e9
print gap_on_ns
* and the array's reference switches (b9 and b0 NMOS gates) are off by then
meas tran t_ref9_off when v(xarray.gn_b9)=$&lo td=15n fall=1 >> measures.txt
meas tran t_ref0_off when v(xarray.gn_b0)=$&lo td=15n fall=1 >> measures.txt
meas tran t_ref9_on when v(xarray.gp_b9)=$&hi td=260n fall=1 >> measures.txt
let ref_gap_on_ns = (min(t_gn_on, t_gp_on) - max(t_ref9_off, t_ref0_off))*1e9
print ref_gap_on_ns

* SETTLING 230 NS INTO TRACK
let t_end = t_ok_fall + 230n
meas tran top_end find v(top) at=$&t_end >> measures.txt
meas tran vcm_end find v(vcm) at=$&t_end >> measures.txt
meas tran bottom_end find v(b9) at=$&t_end >> measures.txt
meas tran src_end find v(src) at=$&t_end >> measures.txt
let top_error_mv = abs(top_end - vcm_end)*1000
let track_error_mv = abs((bottom_end - top_end) - (src_end - vcm_end))*1000
print top_error_mv
print track_error_mv

* SAMPLING INSTANT: top-plate switch off, then the TGs, then dac_ok
meas tran t_tng_off when v(xdut.tng)=$&lo td=260n fall=1 >> measures.txt
meas tran t_tpg_off when v(xdut.tpg)=$&hi td=260n rise=1 >> measures.txt
meas tran t_gn_start when v(xdut.gn)=$&hi td=260n fall=1 >> measures.txt
meas tran t_gp_start when v(xdut.gp)=$&lo td=260n rise=1 >> measures.txt
meas tran t_gn_off when v(xdut.gn)=$&lo td=260n fall=1 >> measures.txt
meas tran t_gp_off when v(xdut.gp)=$&hi td=260n rise=1 >> measures.txt
meas tran t_ok_rise when v(dac_ok)=$&mid td=260n rise=1 >> measures.txt
let topsw_lead_ns = (min(t_gn_start, t_gp_start) - max(t_tng_off, t_tpg_off))*1e9
let gap_off_ns = (t_ok_rise - max(t_gn_off, t_gp_off))*1e9
print topsw_lead_ns
print gap_off_ns
* the MSB reference PMOS turns on only after the TGs are off
let ref_gap_off_ns = (t_ref9_on - max(t_gn_off, t_gp_off))*1e9
print ref_gap_off_ns

* PEDESTAL OF THE TOP-PLATE SWITCH
* top plate against vcm before topsw_open rises and once the switch is off, while the TGs still hold
* the bottom plates
meas tran top_closed find top_offset at=269n >> measures.txt
meas tran top_opened find top_offset at=$&t_gn_start >> measures.txt
let topsw_pedestal_mv = (top_opened - top_closed)*1000
print topsw_pedestal_mv

* DRIVE ENERGY OF ONE CONVERSION
* from 100 ns to 400 ns the TGs and the top-plate switch each open and close once
meas tran charge integ i(vsupply_sampler) from=100n to=400n >> measures.txt
let drive_energy_pj = abs(charge)*supply*1e12
print drive_energy_pj

* TRACK TIME CONSTANT
* 63% point of the sampled voltage after each 50 mV step
let sampled = v(b9) - v(top)
let sampled_lsb = v(b0) - v(top)
let tau = vector(5)
let step_at = vector(5)
let step_at[0] = 700n
let step_at[1] = 1300n
let step_at[2] = 1900n
let step_at[3] = 2500n
let step_at[4] = 3100n
let k = 0
while k < 5
  * clear the last step's results, so that a failed measure cannot reuse them
  unlet s0 t_cross
  let t0 = step_at[k] - 1n
  let t1 = step_at[k] + 249n
  meas tran s0 find sampled at=$&t0 >> measures.txt
  let level = s0 + 0.05*0.63212
  meas tran t_cross when sampled=$&level td=$&t0 rise=1 >> measures.txt
  let tau[k] = (t_cross - step_at[k] - 0.25n)*1e9
  if k = 2
    meas tran l0 find sampled_lsb at=$&t0 >> measures.txt
    let level = l0 + 0.05*0.63212
    meas tran t_lsb when sampled_lsb=$&level td=$&t0 rise=1 >> measures.txt
    let tau_lsb_0p5_ns = (t_lsb - step_at[k] - 0.25n)*1e9
    * the area under the top-plate excursion is Ron of the switch times the array
    meas tran e0 find top_offset at=$&t0 >> measures.txt
    meas tran e_area integ top_offset from=$&t0 to=$&t1 >> measures.txt
    let topsw_tau_ns = (e_area - e0*250n)/0.05*1e9
  end
  let k = k + 1
end
let tau_0_ns = tau[0]
let tau_0p25_ns = tau[1]
let tau_0p5_ns = tau[2]
let tau_0p75_ns = tau[3]
let tau_1p0_ns = tau[4]
let tau_spread_ns = vecmax(tau) - vecmin(tau)
print tau_0_ns
print tau_0p25_ns
print tau_0p5_ns
print tau_0p75_ns
print tau_1p0_ns
print tau_spread_ns
print tau_lsb_0p5_ns
print topsw_tau_ns

* OFF-CURRENT OF THE OPEN TOP-PLATE SWITCH
meas tran leak_avg avg i(vtop_open) from=3300n to=3400n >> measures.txt
let topsw_leak_na = abs(leak_avg)*1e9
print topsw_leak_na
.endc
.end
