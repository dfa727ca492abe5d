* HurryWake top level
.subckt hurrywake vdd vss vref vcm vin clk pd data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ valid ready trim5 trim4 trim3 trim2 trim1 trim0

xbias pd vbp bias_ready vdd vss bias
xsupply pd bias_ready bias_ready_logic vdd_logic rail_ok vdd vss logic_supply
xsampler vin vcm top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt track topsw_open dac_ok vdd vss sampler
xcdac top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 dac_off dac_ok vref vdd vss cdac
xcomp top vcm clk comp_en trim0 trim1 trim2 trim3 trim4 trim5 half vbp comp vdd vss comparator
xcontrol clk pd bias_ready_logic comp track topsw_open dac_off d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 comp_en
+ trim0 trim1 trim2 trim3 trim4 trim5 half data0 data1 data2 data3 data4 data5 data6 data7 data8 data9
+ valid ready vdd_logic vdd vss control
xwires top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt vin vcm vbp comp vss wires

.ends hurrywake
