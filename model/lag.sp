HurryWake model parameters: small-signal lag of the tracking sampler against the input level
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
* an ac drive of 1 V on each dc level, through the bench's source impedance
vin_source src 0 dc 0 ac 1
rin src vin 500
cin vin 0 1p

* TRACKING
* TGs on, top-plate switch closed and predrivers off, as in the last cycle of a track
vtrack track 0 {vdd}
vtopsw topsw_open 0 0
vdac_off dac_off 0 {vdd}

* SAMPLER AND ARRAY
xdut vin vcm top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt track topsw_open dac_ok vdd 0 sampler
xarray top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt 0 0 0 0 0 0 0 0 0 0 dac_off dac_ok vref vdd 0 cdac
xwires top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vbp comp 0 wires
* comparator in reset with its trim at zero, as the top plate sees it
xbias 0 vbp bias_ready vdd 0 bias
xcomp top vcm vdd 0 0 0 0 0 0 0 0 vbp comp vdd 0 comparator

.control
set num_threads=1

* LEVELS
* 41 levels 25 mV apart at the tone's frequency. The phasors are kept and printed after the last
* level, since the operating point's notes would break the lines printed between runs.
let points = 41
let phasors = vector(points*26)
let point = 0
while point < points
  let level = 0.025*point
  alter vin_source dc = $&level
  ac lin 1 490e3 490e3
  let node_index = 0
  foreach node top vcm b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt
    let phasors[point*26 + 2*node_index] = real(v($node))
    let phasors[point*26 + 2*node_index + 1] = imag(v($node))
    let node_index = node_index + 1
  end
  destroy
  let point = point + 1
end

let point = 0
while point < points
  let node_index = 0
  foreach node top vcm b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt
    let real_part = phasors[point*26 + 2*node_index]
    let imaginary_part = phasors[point*26 + 2*node_index + 1]
    echo "point $&point $node $&real_part $&imaginary_part"
    let node_index = node_index + 1
  end
  let point = point + 1
end
.endc
.end
