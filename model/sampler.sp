HurryWake model parameters: sampled error after wake-up and on a 490 kHz full-scale sine
.option num_threads=1
.include $ROOT/spice/wires.sp

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vref_source vref_src 0 {vref}
rref vref_src vref 10
cref vref 0 100p
vcm_source vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 100p

* INPUT
* 0.98 V for the first sample after wake-up, then one conversion window of 1 us a sample of a
* 490 kHz full-scale sine, whose phase at the sampling instant steps by a sixteenth of a cycle
* from window to window. The bottom plates start every track from ground, so each sample
* sees only its own window.
.param tone_hz=490e3 first_level=0.98
bvin_source src 0 v = time < 1875n ? {first_level} :
+ {vref/2} + {vref/2}*sin(2*pi*{tone_hz}*(time - 1375n - 1000n*(floor((time - 1875n)/1000n) + 1))
+ + 2*pi*floor((time - 1875n)/1000n)/16)
rin src vin 500
cin vin 0 1p

* CONTROL LOGIC OUTPUTS
.subckt logic_out in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends logic_out
* Clock edges every 62.5 ns. The top plate first opens at 375 ns over bottom plates held at
* ground, as in the trim search, and closes at 1062.5 ns. Track runs from 1125 ns for four
* cycles, and every sample is taken 1 us after the last at 1375 ns, 2375 ns and so on. The
* predrivers stay off until two cycles after each sample, so the bottom plates hold their
* sampled voltages while they are read 40 ns after the sampling instant, and then ground
* the plates as the array reset does.
vtrack track_n 0 pulse({vdd} 0 1125n 0.5n 0.5n 249.5n 1000n)
vtopsw topsw_open_n 0 pulse({vdd} 0 375n 0.5n 0.5n 687n 1000n)
vdac_off dac_off_n 0 pulse({vdd} 0 1125n 0.5n 0.5n 374.5n 1000n)
xlogic_track track_n track vdd 0 logic_out
xlogic_topsw topsw_open_n topsw_open vdd 0 logic_out
xlogic_dac_off dac_off_n dac_off vdd 0 logic_out

* SAMPLER AND ARRAY
xdut vin vcm top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt track topsw_open dac_ok vdd 0 sampler
xarray top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt 0 0 0 0 0 0 0 0 0 0 dac_off dac_ok vref vdd 0 cdac
xwires top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vbp comp 0 wires
* comparator in reset with its trim at zero, as the top plate sees it
xbias 0 vbp bias_ready vdd 0 bias
xcomp top vcm vdd 0 0 0 0 0 0 0 0 vbp comp vdd 0 comparator

.nodeset v(vref)=1 v(vcm)=0.5 v(vin)=0.98 v(top)=0.5

* The run ends 45 ns after its last sample. The bench gives sine_samples in its preamble: 16
* for the model bench; none for the agreement bench, whose inputs are held at DC, so that only
* the trim search and the first sample after wake-up are simulated.
.csparam sine_samples={sine_samples}
.tran 1n {1420n + 1000n*sine_samples}

.control
set num_threads=1
save v(top) v(vcm) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(bt)
run

* TRIM SEARCH
* top plate against vcm at the last trim decision, 440 ns after it opened, and at the first,
* 93.75 ns after it opened, which give its drift while it floats
meas tran trim_top find v(top) at=815n
meas tran trim_vcm find v(vcm) at=815n
let trim_pedestal_mv = (trim_top - trim_vcm)*1000
echo "trim_pedestal_mv = $&trim_pedestal_mv"
meas tran first_top find v(top) at=468.75n
meas tran first_vcm find v(vcm) at=468.75n
let trim_first_mv = (first_top - first_vcm)*1000
echo "trim_first_mv = $&trim_first_mv"

* SAMPLES
let sample = 0
while sample < sine_samples + 1
  let t_read = 1375n + 1000n*sample + 40n
  foreach node top vcm b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt
    meas tran level find v($node) at=$&t_read
    echo "sample $&sample $node = $&level"
  end
  let sample = sample + 1
end
.endc
.end
