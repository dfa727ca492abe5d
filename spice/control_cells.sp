* Control logic as the flow's synthesised cells on vdd_logic (make logic-netlist)
.subckt control clk pd bias_ready comp track topsw_open dac_off d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 comp_en
+ trim0 trim1 trim2 trim3 trim4 trim5 half data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid ready vdd_logic vdd vss

* LOGIC
xcells clk pd bias_ready comp track topsw_open dac_off d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 comp_en
+ trim5 trim4 trim3 trim2 trim1 trim0 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid ready vdd_logic vss sar_ctrl_cells

* HALF-STEP ENABLE
* always on, as in the d_cosim view of the logic
xhalf_p half ready vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xhalf_n half ready vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

.ends control
