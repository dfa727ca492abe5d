bias start-up from power-down release and from a supply ramp
.option num_threads=1

* SUPPLIES
* case 1 wakes from pd at 1 us on a steady supply, case 2 ramps its own supply with pd low
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 pwl(0 0 0.5u 0 1.5u {vdd})
vpd1 pd1 0 pwl(0 {vdd} 1u {vdd} 1.0005u 0)
vpd2 pd2 0 0

* CELLS UNDER TEST
xbias1 pd1 vbp1 ready1 vdd1 0 bias
xbias2 pd2 vbp2 ready2 vdd2 0 bias

* CURRENT PROBES
* a copy of the core's diode on vbp stands in for the comparator's tail load
xprobe1 dprobe1 vbp1 vdd1 vdd1 sg13_lv_pmos w=0.15u l=0.3u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
vprobe1 dprobe1 0 0
xprobe2 dprobe2 vbp2 vdd2 vdd2 sg13_lv_pmos w=0.15u l=0.3u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
vprobe2 dprobe2 0 0

.tran 1n 6u
.control
set num_threads=1
set measoutfile=measures.txt
save v(xbias1.sense) v(xbias1.timer) v(xbias2.sense) v(xbias2.timer) i(vdd1) v(vdd1) v(pd1) v(ready1) v(ready2) i(vprobe1) i(vprobe2)
run
let vmid = 0.5*v(vdd1)[0]

* PD RELEASE
meas tran t_release when v(pd1)=$&vmid fall=1
meas tran t_ready1 when v(ready1)=$&vmid rise=1
meas tran i_final1 avg i(vprobe1) from=5.5u to=6u
let t_at = t_ready1
meas tran i_ready1 find i(vprobe1) at=$&t_at
let ready_us = (t_ready1 - t_release)*1e6
let ready_error_pct = 100*abs(i_ready1/i_final1 - 1)
print ready_us ready_error_pct

* SUPPLY RAMP
meas tran t_ready2 when v(ready2)=$&vmid rise=1
meas tran i_final2 avg i(vprobe2) from=5.5u to=6u
let t_at = t_ready2
meas tran i_ready2 find i(vprobe2) at=$&t_at
let ready_us = (t_ready2 - 1.5u)*1e6
let ready_error_pct = 100*abs(i_ready2/i_final2 - 1)
print ready_us ready_error_pct
meas tran i_vdd avg i(vdd1) from=5.5u to=6u
let i_ua = -i_final1*1e6
print i_ua
wrdata probe.txt i(vprobe1) i(vprobe2) v(ready1) v(ready2) v(xbias1.sense) v(xbias1.timer) v(xbias2.sense) v(xbias2.timer)
.endc
.end
