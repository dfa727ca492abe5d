HurryWake model parameters: comparator threshold with its input floating on the top plate
.option num_threads=1
* As in the comparator bench: at reltol=1e-4 a decision within 0.3 mV of the threshold is
* decided by solver error at ff.
.option reltol=1e-5

* The model bench puts .param top_w ahead of this deck, the side of a square MIM whose
* capacitance at this corner equals the top plate's from the capacitance deck. That figure holds
* the comparator's input, which is therefore counted twice here, well under 1% of the node.

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vcm_source vcm_src 0 {vcm}
rcm vcm_src vcm 10
ccm vcm 0 100p

* TOP PLATE
* A bench switch sets the top plate to vcm plus the trial offset while the comparator is in
* reset and lets it float from 1 ns before each evaluation, as it floats in a conversion. The
* offset steps from 1.25 mV below the trial to the trial between the two evaluations. The
* array's bottom plates are grounded in a decision, so one MIM to ground stands in for it.
.param offset=0
voff off_src vcm_src dc {offset}
vstep top_src off_src pwl(0 -1.25m 72.5n -1.25m 73n 0)
shold top_src top hold 0 bench_switch
.model bench_switch sw vt={vdd/2} vh=0 ron=100 roff=1e15
vhold hold 0 pulse({vdd} 0 40n 0.1n 0.1n 33n 62.5n)
xtop top 0 cap_cmim w={top_w} l={top_w}

* COMPARATOR
* code 32 with the half-step capacitor out, as in the comparator bench's first search, then
* code 40 for the steps above 32
.param bit3=0
vclk clk_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n 62.5n)
rclk clk_src clk 200
ven en_src 0 pwl(0 0 11n 0 11.5n {vdd})
ren en_src comp_en 200
vt3 t3_src 0 {bit3}
rt3 t3_src t3 200
xbias 0 vbp bias_ready vdd 0 bias
xcomp top vcm clk comp_en 0 0 0 t3 0 vdd 0 vbp comp vdd 0 comparator

.nodeset v(vcm)=0.5 v(top)=0.5

* 1 ns maximum step; the two thresholds came out the same as at 0.2 ns at tt, ss and ff
* (against the run of .ci/run on commit 54772e4)
.tran 20p 134.5n 0 1n

.control
set num_threads=1
save v(comp)
let vfull = @vsupply[dc]
let vmid = 0.5*vfull

* THRESHOLD SEARCHES
* Eight bisection steps each, keeping the second decision of each run: at code 32 over 4 mV
* either side of zero, which holds the nominal comparator at every corner, and at code 40 from 4
* to 12 mV above that, eight trim steps of 0.5 to 1.5 mV. A search that ends within a step of
* its window's edge is rejected by the model bench.
let thresholds_mv = vector(2)
let search = 0
while search < 2
  let low = -4m
  let high = 4m
  if search = 1
    alterparam bit3 = $&vfull
    let low = thresholds_mv[0]*1m + 4m
    let high = thresholds_mv[0]*1m + 12m
  end
  let k = 0
  while k < 8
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
let floating_offset_mv = thresholds_mv[0]
let floating_offset_40_mv = thresholds_mv[1]
echo "floating_offset_mv = $&floating_offset_mv"
echo "floating_offset_40_mv = $&floating_offset_40_mv"
.endc
.end
