.subckt logic_supply pd bias_ready bias_ready_logic vdd_logic rail_ok vdd vss

* PD BUFFERS
xpd1_p pdb pd vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ logic-level input
xpd1_n pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic-level input
xpd2_p pdi pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives two gates and the timer reset
xpd2_n pdi pdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives two gates and the timer reset

* HEADER DRIVE
* The header turns on only once the clamp's gate is below the NOR's threshold, which the
* strong NMOS and weak PMOS put low, under the clamp's own threshold.
xhn_p1 hn_a pdi vdd vdd sg13_lv_pmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak, low threshold
xhn_p2 hon cg hn_a vdd sg13_lv_pmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak, low threshold
xhn_n1 hon pdi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NOR of pd and clamp gate
xhn_n2 hon cg vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ strong, low threshold
xhg_p hg hon vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ turns the header off within a ns
xhg_n hg hon vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ slow turn-on limits the inrush; leaks in power-down

* HEADER
xheader vdd_logic hg vdd vdd sg13_lv_pmos w=100u l=0.3u ng=20 as=20.5p ad=19p ps=118.2u pd=107.6u $ about 50 ohm on at ss, about 60 nA off at ff

* CLAMP DRIVE
* The clamp turns on only once the header's gate is near vdd: the NAND's series NMOS are
* weak against its PMOS, so its threshold on hg is high.
xcn_p1 cn pdi vdd vdd sg13_lv_pmos w=0.3u l=0.2u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ NAND of pd and header gate
xcn_p2 cn hg vdd vdd sg13_lv_pmos w=0.5u l=0.2u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ strong against the stack, high threshold
xcn_n1 cn pdi cn_a vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ NAND of pd and header gate
xcn_n2 cn_a hg vss vss sg13_lv_nmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak, high threshold
xcg_p cg cn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ clamp gate
xcg_n cg cn vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ releases the clamp before the header turns on

* CLAMP
xclamp vdd_logic cg vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ empties the rail in about 10 ns

* RAIL CAPACITOR
* A whole cycle's charge at ff, 4.1 pC in 60 mV. L = 4 um keeps the channel's own time
* constant near 0.1 ns at ss, by hand.
xcrail vss vdd_logic vss vss sg13_lv_nmos w=1380u l=4u ng=138 as=265.2p ad=262.2p ps=1453.04u pd=1432.44u $ 5520 um2, 70 pF

* RAIL_OK TIMER
* An RC on rppd and MIM, started as the header turns on and emptied while pd is high, so it
* draws no current in either state.
xtm_sw tm_r hg vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long, its leakage in power-down stays below 0.1 nA
xtm_r tm_r tm vss rppd w=0.5u l=20u b=9 $ about 105 kohm
xtm_c tm vss cap_cmim w=18u l=18u $ 0.49 pF, about 50 ns to the inverter's threshold at tt
xtm_rst tm pdi vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ empties the capacitor within a ns
xtmb_p tmb tm vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum inverter
xtmb_n tmb tm vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum inverter

* RAIL_OK
xok_p1 ok_a tmb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NOR of the timer and pd
xok_p2 rail_ok pdi ok_a vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NOR of the timer and pd
xok_n1 rail_ok tmb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ NOR of the timer and pd
xok_n2 rail_ok pdi vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ falls at once with pd

* BIAS_READY GATE
xand_p1 and_b bias_ready vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NAND of bias_ready and rail_ok
xand_p2 and_b rail_ok vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NAND of bias_ready and rail_ok
xand_n1 and_b bias_ready and_a vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NAND of bias_ready and rail_ok
xand_n2 and_a rail_ok vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ NAND of bias_ready and rail_ok
xbrl_p bias_ready_logic and_b vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives the synchroniser's reset; L cuts its leakage in power-down
xbrl_n bias_ready_logic and_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives the synchroniser's reset

.ends logic_supply
