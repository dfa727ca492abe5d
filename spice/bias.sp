.subckt bias pd vbp ready vdd vss

* PD BUFFERS
xpd_inv1_p pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ logic-level input
xpd_inv1_n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic-level input
xpd_inv2_p pdi pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives clamp gates
xpd_inv2_n pdi pdb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ drives clamp gates

* BETA MULTIPLIER
* The core's PMOS mirror is long and wide, because its ratio sets the current and the core runs
* in weak inversion when cold, where 20 mV of mismatch doubles a ratio. vbp comes from a separate
* output branch, whose diode has the tail's length so that the tail tracks its threshold.
xmn1 n1 n1 vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ unit, long for matching
xmn2 vbc n1 nr vss sg13_lv_nmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u $ four units, K = 4
xr nr vss vss rppd w=0.5u l=14u b=4 $ sets the core current
xmp_core_d vbc vbc vdd vdd sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ 4 um2, so the 1:1 ratio holds to about 10%
xmp_core_m n1 vbc vdd vdd sg13_lv_pmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ matches the core diode
xmn_out vbp n1 vss vss sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ one unit of core current into the output diode
xmp_diode vbp vbp vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ tail length, so the tail tracks its threshold
xcdec vbp vdd cap_cmim w=36.5u l=36.5u $ holds vbp against the tail driver's kick

* POWER-DOWN CLAMPS
xclamp_vbp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ pulls vbp to vdd
xclamp_vbc vbc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ pulls the core's gate to vdd
xclamp_n1 n1 pdi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ holds the core off

* START-UP
* sense is pulled high by two units of the output branch against an eighth of the core current
* and a leak of about a tenth. It mirrors vbp, not the core, so that the kick holds and the timer
* waits until vbp itself conducts: on a supply ramp vbp rides up with vdd on its decoupling cap.
xmp_sense sense vbp vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ two output units
xmn_sink sense n1 vss vss sg13_lv_nmos w=0.5u l=4u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ an eighth of the core unit
xmn_leak1 sense pdb leak_a vss sg13_lv_nmos w=0.15u l=40u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ four in series, about 0.15 uA, keeps sense low with the core off
xmn_leak2 leak_a pdb leak_b vss sg13_lv_nmos w=0.15u l=40u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ one device alone took two thirds of the sense current at ss
xmn_leak3 leak_b pdb leak_c vss sg13_lv_nmos w=0.15u l=40u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ of the leak stack
xmn_leak4 leak_c pdb vss vss sg13_lv_nmos w=0.15u l=40u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ of the leak stack
xmn_sense_pd sense pdi vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ clears sense in power-down
xst_p1 st_a sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NOR of sense and pd
xst_p2 kick pdi st_a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NOR of sense and pd
xst_n1 kick sense vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ NOR of sense and pd
xst_n2 kick pdi vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ NOR of sense and pd
xmn_kick vbc kick vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ pulls the core's gate down until current flows

* SUPPLY LEVEL
* A PMOS and an NMOS diode in series carry an eighth of the core current once vdd reaches about
* two thresholds, which the logic and the comparator also need. The stack has no resistor,
* because its drop follows the core current, whose spread under mismatch would move the trip by
* tens of mV, while a diode moves by only nVt for each e-fold of its current. The stack is
* switched off in power-down and the sink is the core's, so nothing flows then. There is no
* hysteresis, because a regenerative feedback stalled the time step at the pd edge of an ss
* mismatch sample.
xlv_p lv_d lv_d vdd vdd sg13_lv_pmos w=1u l=6u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ long, so that two diodes carry an eighth of the core current at the trip; 6 um2, threshold 0.9 mV rms
xlv_n lv_d lv_d lv_s vss sg13_lv_nmos w=1u l=6u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ as the PMOS diode, threshold 1.6 mV rms
xlv_sw lv_s pdb vss vss sg13_lv_nmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ long, opens the stack in power-down
xlv_m lv_sense lv_d vdd vdd sg13_lv_pmos w=1u l=6u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ copies the stack current, as the diode
xlv_sink lv_sense n1 vss vss sg13_lv_nmos w=1u l=8u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ an eighth of the core unit, 8 um2 for matching
xlv_pd lv_sense pdi vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ holds the flag low in power-down
xlv_i1p lv_low lv_sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum inverter
xlv_i1n lv_low lv_sense vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum inverter
xlv_i2p supply_ok lv_low vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum inverter
xlv_i2n supply_ok lv_low vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum inverter

* READY TIMER
* An RC timer on rppd and MIM starts once sense and the supply level are both good, and is
* emptied as soon as either drops. It waits for the core to settle and spreads less over the
* corners than a timer charged by the bias current.
xsb_p1 senseb sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NAND of sense and supply level
xsb_p2 senseb supply_ok vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NAND of sense and supply level
xsb_n1 senseb sense sb_a vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ NAND of sense and supply level
xsb_n2 sb_a supply_ok vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ NAND of sense and supply level
xmp_timer timer_r senseb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ switch, small against the resistor
xrtimer timer_r timer vss rppd w=0.5u l=20u b=57 $ about 600 kohm
xmn_timer_rst timer senseb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ clears the timer cap
xctimer timer vss cap_cmim w=36u l=36u $ about 2 pF, sets the settling wait
xtm_p timerb timer vdd vdd sg13_lv_pmos w=0.9u l=2u as=0.261p ad=0.261p ps=2.38u pd=2.38u $ long, wide enough to centre the threshold
xtm_n timerb timer vss vss sg13_lv_nmos w=0.3u l=2u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long, limits crowbar on the slow edge
xrdy_p1 rdy_a timerb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NOR of timerb and pd
xrdy_p2 ready pdi rdy_a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NOR of timerb and pd
xrdy_n1 ready timerb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ NOR of timerb and pd
xrdy_n2 ready pdi vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ NOR of timerb and pd

.ends bias
