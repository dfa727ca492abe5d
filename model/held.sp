HurryWake model parameters: sampled error of inputs held at DC
.option num_threads=1
.include $ROOT/spice/wires.sp

* The model bench puts .param held_level0 to held_level4, the five inputs, ahead of this deck.

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vref_source vref_src 0 {vref}
rref vref_src vref 10
cref vref 0 100p
vcm_source vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 100p

* INPUT
* each level applied as the last window's plates are grounded, 125 ns before its own track
vin_source src 0 pwl(0 {held_level0} 510n {held_level0} 510.5n {held_level1} 1010n {held_level1}
+ 1010.5n {held_level2} 1510n {held_level2} 1510.5n {held_level3} 2010n {held_level3} 2010.5n {held_level4})
rin src vin 500
cin vin 0 1p

* CONTROL LOGIC OUTPUTS
.subckt logic_out in out vdd vss
xn out in vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends logic_out
* One window of 500 ns a level, on clock edges 62.5 ns apart: track for four cycles from 135 ns
* and every 500 ns after, then the sampling instant, where the top plate opens. The predrivers stay
* off until two cycles after it, so the plates hold their voltages while they are read 40 ns
* after the sampling instant, and the top plate closes a cycle before the next track.
vtrack track_n 0 pulse({vdd} 0 135n 0.5n 0.5n 249.5n 500n)
vtopsw topsw_open_n 0 pulse({vdd} 0 385n 0.5n 0.5n 187n 500n)
vdac_off dac_off_n 0 pulse({vdd} 0 135n 0.5n 0.5n 374.5n 500n)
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

.nodeset v(vref)=1 v(vcm)=0.5 v(top)=0.5

.tran 1n 2.45u

.control
set num_threads=1
save v(top) v(vcm) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(bt)
run
let sample = 0
while sample < 5
  let t_read = 425n + 500n*sample
  foreach node top vcm b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt
    meas tran level find v($node) at=$&t_read
    echo "sample $&sample $node = $&level"
  end
  let sample = sample + 1
end
.endc
.end
