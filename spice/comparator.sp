.subckt comparator inp inn clk comp_en t0 t1 t2 t3 t4 t5 th vbp comp vdd vss

* INPUT BUFFERS
xclk1_p clkb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ logic-level input
xclk1_n clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic-level input
xclk2_p clki clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum inverter
xclk2_n clki clkb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ minimum inverter
xen1_p enb comp_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ logic-level input
xen1_n enb comp_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic-level input
xt0a_p t0b t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ logic-level input
xt0a_n t0b t0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic-level input
xt0b_p t0i t0b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives the bank switch
xt0b_n t0i t0b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ drives the bank switch
xt1a_p t1b t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ logic-level input
xt1a_n t1b t1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic-level input
xt1b_p t1i t1b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives the bank switch
xt1b_n t1i t1b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ drives the bank switch
xt2a_p t2b t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ logic-level input
xt2a_n t2b t2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic-level input
xt2b_p t2i t2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives the bank switch
xt2b_n t2i t2b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ drives the bank switch
xt3a_p t3b t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ logic-level input
xt3a_n t3b t3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic-level input
xt3b_p t3i t3b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives the bank switch
xt3b_n t3i t3b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ drives the bank switch
xt4a_p t4b t4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ logic-level input
xt4a_n t4b t4 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic-level input
xt4b_p t4i t4b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives the bank switch
xt4b_n t4i t4b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ drives the bank switch
xt5a_p t5b t5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ logic-level input
xt5a_n t5b t5 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic-level input
xt5b_p t5i t5b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives the bank switch
xt5b_n t5i t5b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ drives the bank switch
xtha_p thb th vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ logic-level input
xtha_n thb th vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ logic-level input
xthb_p thi thb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives the half-step switch
xthb_n thi thb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ drives the half-step switch

* PHASE
* evaluate while comp_en is high and clk is low, reset otherwise
xeval_pa xeval_m clki vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NOR of clk and comp_en low
xeval_pb eval enb xeval_m vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ NOR of clk and comp_en low
xeval_na eval clki vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ NOR of clk and comp_en low
xeval_nb eval enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ NOR of clk and comp_en low
xrst_p rst eval vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives four reset gates
xrst_n rst eval vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives four reset gates

* TAIL SWITCH
* The driver's low rail is vbp, so the tail's on level tracks the bias diode.
xtdrv_p tailg eval vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ pulls the tail off in reset
xtdrv_n tailg eval vbp vss sg13_lv_nmos w=2u l=0.3u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ longer for a lower threshold at ss
xtail tail tailg vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 as=4.64p ad=4.64p ps=32.58u pd=32.58u $ drop within 50 mV at ss

* INPUT PAIR
xin_a xa inp tail vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u $ long for headroom and matching
xin_b xb inn tail vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=4.64p ad=4.64p ps=32.58u pd=32.58u $ long for headroom and matching

* LATCH
xlp_a outa outb xa vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ regeneration, small load on x
xlp_b outb outa xb vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ regeneration, small load on x
xln_a outa outb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ regeneration
xln_b outb outa vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ regeneration

* RESET
xrst_xa xa rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ clears the node in the reset phase
xrst_xb xb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ clears the node in the reset phase
xrst_outa outa rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ clears the node in the reset phase
xrst_outb outb rst vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ clears the node in the reset phase

* SR LATCH
* A NOR latch, since both StrongARM outputs rest low in reset. It is cleared while comp_en
* is low, after the logic's capture edge, because a symmetric latch left metastable by the
* operating point draws about 100 uA at ff. The third input of the qb gate is a dummy.
xsr_q_pa xsr_q_m1 enb vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ set-reset latch, three high
xsr_q_pb xsr_q_m2 outa xsr_q_m1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ set-reset latch, three high
xsr_q_pc q qb xsr_q_m2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ set-reset latch, three high
xsr_q_na q outa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ set-reset latch, three high
xsr_q_nb q qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ set-reset latch, three high
xsr_q_nc q enb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ set-reset latch, three high
xsr_qb_pa xsr_qb_m1 vss vdd vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ set-reset latch, three high
xsr_qb_pb xsr_qb_m2 outb xsr_qb_m1 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ set-reset latch, three high
xsr_qb_pc qb q xsr_qb_m2 vdd sg13_lv_pmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ set-reset latch, three high
xsr_qb_na qb outb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ set-reset latch, three high
xsr_qb_nb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ set-reset latch, three high
xsr_qb_nc qb vss vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ set-reset latch, three high
xout_p comp qb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ drives the logic input
xout_n comp qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ drives the logic input
xout_dummy_p q_load q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ matches the load on qb
xout_dummy_n q_load q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ matches the load on qb

* TRIM BANK
* Bit b switches 2^b unit caps onto xb. xa carries the same bank with the code-32 state
* wired in, so both sides match at mid code.
xtbsw0 tbbot0 t0i vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ junction scales with the bit
xtbc0_0 xb tbbot0 cap_cmim w=1.14u l=1.14u
xtbsw1 tbbot1 t1i vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ junction scales with the bit
xtbc1_0 xb tbbot1 cap_cmim w=1.14u l=1.14u
xtbc1_1 xb tbbot1 cap_cmim w=1.14u l=1.14u
xtbsw2 tbbot2 t2i vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ junction scales with the bit
xtbc2_0 xb tbbot2 cap_cmim w=1.14u l=1.14u
xtbc2_1 xb tbbot2 cap_cmim w=1.14u l=1.14u
xtbc2_2 xb tbbot2 cap_cmim w=1.14u l=1.14u
xtbc2_3 xb tbbot2 cap_cmim w=1.14u l=1.14u
xtbsw3 tbbot3 t3i vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ junction scales with the bit
xtbc3_0 xb tbbot3 cap_cmim w=1.14u l=1.14u
xtbc3_1 xb tbbot3 cap_cmim w=1.14u l=1.14u
xtbc3_2 xb tbbot3 cap_cmim w=1.14u l=1.14u
xtbc3_3 xb tbbot3 cap_cmim w=1.14u l=1.14u
xtbc3_4 xb tbbot3 cap_cmim w=1.14u l=1.14u
xtbc3_5 xb tbbot3 cap_cmim w=1.14u l=1.14u
xtbc3_6 xb tbbot3 cap_cmim w=1.14u l=1.14u
xtbc3_7 xb tbbot3 cap_cmim w=1.14u l=1.14u
xtbsw4 tbbot4 t4i vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.696p ad=0.696p ps=5.38u pd=5.38u $ junction scales with the bit
xtbc4_0 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_1 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_2 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_3 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_4 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_5 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_6 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_7 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_8 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_9 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_10 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_11 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_12 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_13 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_14 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbc4_15 xb tbbot4 cap_cmim w=1.14u l=1.14u
xtbsw5 tbbot5 t5i vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.392p ad=1.392p ps=10.18u pd=10.18u $ junction scales with the bit
xtbc5_0 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_1 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_2 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_3 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_4 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_5 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_6 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_7 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_8 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_9 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_10 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_11 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_12 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_13 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_14 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_15 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_16 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_17 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_18 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_19 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_20 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_21 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_22 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_23 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_24 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_25 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_26 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_27 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_28 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_29 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_30 xb tbbot5 cap_cmim w=1.14u l=1.14u
xtbc5_31 xb tbbot5 cap_cmim w=1.14u l=1.14u

xtasw0 tabot0 vss vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ junction scales with the bit
xtac0_0 xa tabot0 cap_cmim w=1.14u l=1.14u
xtasw1 tabot1 vss vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ junction scales with the bit
xtac1_0 xa tabot1 cap_cmim w=1.14u l=1.14u
xtac1_1 xa tabot1 cap_cmim w=1.14u l=1.14u
xtasw2 tabot2 vss vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ junction scales with the bit
xtac2_0 xa tabot2 cap_cmim w=1.14u l=1.14u
xtac2_1 xa tabot2 cap_cmim w=1.14u l=1.14u
xtac2_2 xa tabot2 cap_cmim w=1.14u l=1.14u
xtac2_3 xa tabot2 cap_cmim w=1.14u l=1.14u
xtasw3 tabot3 vss vss vss sg13_lv_nmos w=1.2u l=0.13u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ junction scales with the bit
xtac3_0 xa tabot3 cap_cmim w=1.14u l=1.14u
xtac3_1 xa tabot3 cap_cmim w=1.14u l=1.14u
xtac3_2 xa tabot3 cap_cmim w=1.14u l=1.14u
xtac3_3 xa tabot3 cap_cmim w=1.14u l=1.14u
xtac3_4 xa tabot3 cap_cmim w=1.14u l=1.14u
xtac3_5 xa tabot3 cap_cmim w=1.14u l=1.14u
xtac3_6 xa tabot3 cap_cmim w=1.14u l=1.14u
xtac3_7 xa tabot3 cap_cmim w=1.14u l=1.14u
xtasw4 tabot4 vss vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 as=0.696p ad=0.696p ps=5.38u pd=5.38u $ junction scales with the bit
xtac4_0 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_1 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_2 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_3 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_4 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_5 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_6 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_7 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_8 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_9 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_10 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_11 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_12 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_13 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_14 xa tabot4 cap_cmim w=1.14u l=1.14u
xtac4_15 xa tabot4 cap_cmim w=1.14u l=1.14u
xtasw5 tabot5 vdd vss vss sg13_lv_nmos w=4.8u l=0.13u ng=4 as=1.392p ad=1.392p ps=10.18u pd=10.18u $ junction scales with the bit
xtac5_0 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_1 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_2 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_3 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_4 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_5 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_6 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_7 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_8 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_9 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_10 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_11 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_12 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_13 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_14 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_15 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_16 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_17 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_18 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_19 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_20 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_21 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_22 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_23 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_24 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_25 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_26 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_27 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_28 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_29 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_30 xa tabot5 cap_cmim w=1.14u l=1.14u
xtac5_31 xa tabot5 cap_cmim w=1.14u l=1.14u

* INTEGRATING CAPACITANCE
* equal fixed units on both sides, which set the trim step
xfix_xa_0 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_1 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_2 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_3 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_4 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_5 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_6 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_7 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_8 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_9 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_10 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_11 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_12 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_13 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_14 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_15 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_16 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_17 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_18 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_19 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_20 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_21 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_22 xa vss cap_cmim w=1.14u l=1.14u
xfix_xa_23 xa vss cap_cmim w=1.14u l=1.14u
xfix_xb_0 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_1 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_2 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_3 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_4 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_5 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_6 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_7 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_8 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_9 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_10 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_11 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_12 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_13 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_14 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_15 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_16 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_17 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_18 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_19 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_20 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_21 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_22 xb vss cap_cmim w=1.14u l=1.14u
xfix_xb_23 xb vss cap_cmim w=1.14u l=1.14u

* HALF STEP
* With th high the unit sees ground, with th low a second unit in series, so it switches
* half a unit. A switch between two floating plates would turn on when they swing below
* ground at reset, which happens at ff.
xhalf_a_top xa ha cap_cmim w=1.14u l=1.14u
xhalf_a_bot ha vss cap_cmim w=1.14u l=1.14u
xhalf_a_sw ha thi vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ same as the bit-0 switch
xhalf_b_top xb hb cap_cmim w=1.14u l=1.14u
xhalf_b_bot hb vss cap_cmim w=1.14u l=1.14u
xhalf_b_sw hb vss vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u $ dummy, keeps xb matched

.ends comparator
