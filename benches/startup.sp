bias start-up from power-down release and from a supply ramp
.option num_threads=1
* At reltol=1e-4 the pd edge stalled the time step at pdb in some ff mismatch samples.
.option reltol=1e-5

* SUPPLIES
* Case 1 wakes from pd at 1 us on a steady supply. Case 2 ramps its own supply with pd low, over
* 1 us in the first run and over 100 us in the second, where the clocks stop.
.param ramp_time=1u clock_period=62.5n
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 pwl(0 0 0.5u 0 {0.5u + ramp_time} {vdd})
* pd comes through 200 ohm and a 5 fF wire
vpd1 pd1_src 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)
rpd1 pd1_src pd1 200
cpd1 pd1 0 5f
vpd2 pd2_src 0 0
rpd2 pd2_src pd2 200
cpd2 pd2 0 5f

* CELLS UNDER TEST
xbias1 pd1 vbp1 ready1 vdd1 0 bias
xbias2 pd2 vbp2 ready2 vdd2 0 bias

* COMPARATOR LOADS
* the real comparator on each vbp, clocked, with comp_en low
vcm vcm_src 0 {vcm}
xr_vcm vcm_src vcm 0 rsil w=2u l=2.4u
xc_vcm vcm 0 cap_cmim w=258u l=258u
vclk1 clk1_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n {clock_period})
rclk1 clk1_src clk1 200
xcomp1 vcm vcm clk1 0 0 0 0 0 0 vdd1 0 vbp1 comp1 vdd1 0 comparator
vclk2 clk2_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 30.75n {clock_period})
rclk2 clk2_src clk2 200
xcomp2 vcm vcm clk2 0 0 0 0 0 0 vdd2 0 vbp2 comp2 vdd2 0 comparator

* CURRENT PROBES
* A copy of the core's diode on vbp stands in for the comparator's tail load.
xprobe1 dprobe1 vbp1 vdd1 vdd1 sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
vprobe1 dprobe1 0 0
xprobe2 dprobe2 vbp2 vdd2 vdd2 sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
vprobe2 dprobe2 0 0

.tran 2n 4u
.control
set num_threads=1

* SUPPLY-LEVEL TRIP
* Each cell's supply swept down from 1.32 V with its pd low and the clocks low, since the two
* cells draw their mismatch apart; the trip is the last supply at which the detector's output
* is still above half of it. trip_vdd is the cell that wakes from pd, ramp_trip_vdd the other.
dc vdd1 1.32 0.6 -4m vpd1 0 0 1
let trip_margin = v(xbias1.supply_ok) - 0.5*v(vdd1)
meas dc trip1_v when trip_margin=0 fall=last
echo "trip_vdd = $&trip1_v"
dc vdd2 1.32 0.6 -4m
let trip_margin = v(xbias2.supply_ok) - 0.5*v(vdd2)
meas dc trip2_v when trip_margin=0 fall=last
echo "ramp_trip_vdd = $&trip2_v"

save v(vdd1) v(pd1) v(ready1) v(ready2) i(vprobe1) i(vprobe2)
run
let vmid = 0.5*v(vdd1)[0]

* PD RELEASE
meas tran release_s when v(pd1)=$&vmid fall=1
meas tran ready1_s when v(ready1)=$&vmid rise=1
meas tran final1_a avg i(vprobe1) from=3.5u to=4u
meas tran at_ready1_a find i(vprobe1) at=$&ready1_s
let ready_us = (ready1_s - release_s)*1e6
let ready_error_pct = 100*abs(at_ready1_a/final1_a - 1)
echo "ready_us = $&ready_us"
echo "ready_error_pct = $&ready_error_pct"
echo "wake_error_pct = $&ready_error_pct"

* SUPPLY RAMP
meas tran ready2_s when v(ready2)=$&vmid rise=1
meas tran final2_a avg i(vprobe2) from=3.5u to=4u
meas tran at_ready2_a find i(vprobe2) at=$&ready2_s
let ready_us = (ready2_s - 1.5u)*1e6
let ready_error_pct = 100*abs(at_ready2_a/final2_a - 1)
echo "ready_us = $&ready_us"
echo "ready_error_pct = $&ready_error_pct"
echo "wake_error_pct = $&ready_error_pct"

* SLOW SUPPLY RAMP
* Case 2 again, its supply ramped over 100 us with pd low. Each comparator is clocked once and
* then holds its clock low, since 1600 clock cycles would cost many times the CPU time of the
* first run. ready rises for good at its last crossing.
alterparam ramp_time = 100u
alterparam clock_period = 1
reset
tran 500n 106u
let ready_margin = v(ready2) - 0.5*v(vdd2)
meas tran ramp_ready_s when ready_margin=0 rise=last
meas tran ramp_final_a avg i(vprobe2) from=104u to=106u
meas tran at_ramp_ready_a find i(vprobe2) at=$&ramp_ready_s
meas tran ready_vdd find v(vdd2) at=$&ramp_ready_s
let ready_error_pct = 100*abs(at_ramp_ready_a/ramp_final_a - 1)
echo "ready_vdd = $&ready_vdd"
echo "ready_error_pct = $&ready_error_pct"
.endc
.end
