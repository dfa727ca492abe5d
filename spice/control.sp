* Control logic under d_cosim; the deck defines the model sar_logic for rtl/sar_ctrl_cosim.sv.
* d_cosim draws no supply current, so vdd_logic, the rail of the cells, is left open here.
.subckt control clk pd bias_ready comp track topsw_open dac_off d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 comp_en
+ trim0 trim1 trim2 trim3 trim4 trim5 half data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid ready vdd_logic vdd vss

* LOGIC
* The bridges stand for the logic's own input and output cells, which d_cosim does not model.
abridge_in [comp bias_ready pd clk] [comp_d bias_ready_d pd_d clk_d] logic_input
acontrol [comp_d bias_ready_d pd_d clk_d]
+ [ready_d valid_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d comp_en_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d dac_off_d topsw_open_d track_d] sar_logic
abridge_out [ready_d valid_d data9_d data8_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d
+ trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d comp_en_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d dac_off_d topsw_open_d track_d]
+ [ready valid data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ trim5 trim4 trim3 trim2 trim1 trim0 comp_en
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dac_off topsw_open track] logic_output
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2}
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* HALF-STEP ENABLE
* the comparator's half-step cap is in only while the trim search runs, that is while ready is low
xhalf_p half ready vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xhalf_n half ready vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

.ends control
