HurryWake model parameters: capacitance of every bottom plate and of the whole top plate
.option num_threads=1
.include $ROOT/spice/wires.sp

* The model bench puts .param unit_w and unit_l, the array's unit, ahead of this deck.

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vref_source vref 0 {vref}
vcm_source vcm 0 {vcm}
vin_source vin 0 {vcm}

* PLATES
* Each plate and the top plate are held by a source; an ac drive of 1 V on one of them reads
* its capacitance to the top plate from the current of vtop.
vtop top 0 dc {vcm} ac 0
vb0 b0 0 dc 0 ac 0
vb1 b1 0 dc 0 ac 0
vb2 b2 0 dc 0 ac 0
vb3 b3 0 dc 0 ac 0
vb4 b4 0 dc 0 ac 0
vb5 b5 0 dc 0 ac 0
vb6 b6 0 dc 0 ac 0
vb7 b7 0 dc 0 ac 0
vb8 b8 0 dc 0 ac 0
vb9 b9 0 dc 0 ac 0
vbt bt 0 dc 0 ac 0

* BLOCKS ON THE TOP PLATE
* as in a decision: TGs and top-plate switch open, predrivers off, comparator in reset
xsampler vin vcm top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt 0 vdd dac_ok vdd 0 sampler
xarray top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt 0 0 0 0 0 0 0 0 0 0 vdd dac_ok vref vdd 0 cdac
xwires top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vbp comp 0 wires
xbias 0 vbp bias_ready vdd 0 bias
xcomp top vcm vdd 0 0 0 0 0 0 0 0 vbp comp vdd 0 comparator

* ONE UNIT
vunit unit_top 0 dc 0 ac 1
xunit unit_top 0 cap_cmim w={unit_w} l={unit_l}

.control
set num_threads=1
let frequency = 1e6
let omega = 2*pi*frequency
ac lin 1 1e6 1e6
let unit_ff = abs(imag(i(vunit)))/omega*1e15
echo "unit_ff = $&unit_ff"
destroy

* every plate to top
foreach plate b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt
  alter v$plate acmag = 1
  ac lin 1 1e6 1e6
  let c_ff = abs(imag(i(vtop)))/omega*1e15
  echo "c_$plate = $&c_ff"
  destroy
  alter v$plate acmag = 0
end

* the whole top plate, every plate at ac ground
alter vtop acmag = 1
ac lin 1 1e6 1e6
let total_ff = abs(imag(i(vtop)))/omega*1e15
echo "total_ff = $&total_ff"
.endc
.end
