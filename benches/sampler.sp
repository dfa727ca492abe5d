sampler exploration
.option num_threads=1
vvdd vdd 0 {vdd}
vvcm vcm 0 {vcm}
vsrc src 0 pwl(0 0 300n 0 300.5n 0.05 600n 0.05 600.5n 0.225 900n 0.225 900.5n 0.275 1200n 0.275 1200.5n 0.475 1500n 0.475 1500.5n 0.525 1800n 0.525 1800.5n 0.725 2100n 0.725 2100.5n 0.775 2400n 0.775 2400.5n 0.95 2700n 0.95 2700.5n 1.0)
r0 src in0 500
c0 in0 0 1p
xn0 b0 vdd in0 0 sg13_lv_nmos w=229.6u l=0.16u ng=46 as=34.74p ad=33.29p ps=253.5u pd=242.9u
xp0 b0 0 in0 vdd sg13_lv_pmos w=183.7u l=0.16u ng=37 as=27.35p ad=27.35p ps=199.7u pd=199.7u
ca0 b0 t0 12p
rt0 t0 vcm 220
r1 src in1 500
c1 in1 0 1p
xn1 b1 vdd in1 0 sg13_lv_nmos w=328u l=0.16u ng=66 as=49p ad=47.56p ps=357.7u pd=347.1u
xp1 b1 0 in1 vdd sg13_lv_pmos w=262.4u l=0.16u ng=52 as=39.51p ad=38.05p ps=288.2u pd=277.5u
ca1 b1 t1 12p
rt1 t1 vcm 220
r2 src in2 500
c2 in2 0 1p
xn2 b2 vdd in2 0 sg13_lv_nmos w=459.2u l=0.16u ng=92 as=68.03p ad=66.58p ps=496.4u pd=485.9u
xp2 b2 0 in2 vdd sg13_lv_pmos w=367.4u l=0.16u ng=73 as=54p ad=54p ps=393.9u pd=393.9u
ca2 b2 t2 12p
rt2 t2 vcm 220
r3 src in3 500
c3 in3 0 1p
xn3 b3 vdd in3 0 sg13_lv_nmos w=229.6u l=0.16u ng=46 as=34.74p ad=33.29p ps=253.5u pd=242.9u
xp3 b3 0 in3 vdd sg13_lv_pmos w=229.6u l=0.16u ng=46 as=34.74p ad=33.29p ps=253.5u pd=242.9u
ca3 b3 t3 12p
rt3 t3 vcm 220
r4 src in4 500
c4 in4 0 1p
xn4 b4 vdd in4 0 sg13_lv_nmos w=328u l=0.16u ng=66 as=49p ad=47.56p ps=357.7u pd=347.1u
xp4 b4 0 in4 vdd sg13_lv_pmos w=328u l=0.16u ng=66 as=49p ad=47.56p ps=357.7u pd=347.1u
ca4 b4 t4 12p
rt4 t4 vcm 220
r5 src in5 500
c5 in5 0 1p
xn5 b5 vdd in5 0 sg13_lv_nmos w=459.2u l=0.16u ng=92 as=68.03p ad=66.58p ps=496.4u pd=485.9u
xp5 b5 0 in5 vdd sg13_lv_pmos w=459.2u l=0.16u ng=92 as=68.03p ad=66.58p ps=496.4u pd=485.9u
ca5 b5 t5 12p
rt5 t5 vcm 220
r6 src in6 500
c6 in6 0 1p
xn6 b6 vdd in6 0 sg13_lv_nmos w=229.6u l=0.16u ng=46 as=34.74p ad=33.29p ps=253.5u pd=242.9u
xp6 b6 0 in6 vdd sg13_lv_pmos w=287u l=0.16u ng=57 as=42.35p ad=42.35p ps=308.9u pd=308.9u
ca6 b6 t6 12p
rt6 t6 vcm 220
r7 src in7 500
c7 in7 0 1p
xn7 b7 vdd in7 0 sg13_lv_nmos w=328u l=0.16u ng=66 as=49p ad=47.56p ps=357.7u pd=347.1u
xp7 b7 0 in7 vdd sg13_lv_pmos w=410u l=0.16u ng=82 as=60.9p ad=59.45p ps=444.4u pd=433.8u
ca7 b7 t7 12p
rt7 t7 vcm 220
r8 src in8 500
c8 in8 0 1p
xn8 b8 vdd in8 0 sg13_lv_nmos w=459.2u l=0.16u ng=92 as=68.03p ad=66.58p ps=496.4u pd=485.9u
xp8 b8 0 in8 vdd sg13_lv_pmos w=574u l=0.16u ng=115 as=83.95p ad=83.95p ps=612.6u pd=612.6u
ca8 b8 t8 12p
rt8 t8 vcm 220
r9 src in9 500
c9 in9 0 1p
xn9 b9 vdd in9 0 sg13_lv_nmos w=287u l=0.2u ng=57 as=42.35p ad=42.35p ps=308.9u pd=308.9u
xp9 b9 0 in9 vdd sg13_lv_pmos w=229.6u l=0.2u ng=46 as=34.74p ad=33.29p ps=253.5u pd=242.9u
ca9 b9 t9 12p
rt9 t9 vcm 220
r10 src in10 500
c10 in10 0 1p
xn10 b10 vdd in10 0 sg13_lv_nmos w=410u l=0.2u ng=82 as=60.9p ad=59.45p ps=444.4u pd=433.8u
xp10 b10 0 in10 vdd sg13_lv_pmos w=328u l=0.2u ng=66 as=49p ad=47.56p ps=357.7u pd=347.1u
ca10 b10 t10 12p
rt10 t10 vcm 220
r11 src in11 500
c11 in11 0 1p
xn11 b11 vdd in11 0 sg13_lv_nmos w=574u l=0.2u ng=115 as=83.95p ad=83.95p ps=612.6u pd=612.6u
xp11 b11 0 in11 vdd sg13_lv_pmos w=459.2u l=0.2u ng=92 as=68.03p ad=66.58p ps=496.4u pd=485.9u
ca11 b11 t11 12p
rt11 t11 vcm 220
r12 src in12 500
c12 in12 0 1p
xn12 b12 vdd in12 0 sg13_lv_nmos w=287u l=0.2u ng=57 as=42.35p ad=42.35p ps=308.9u pd=308.9u
xp12 b12 0 in12 vdd sg13_lv_pmos w=287u l=0.2u ng=57 as=42.35p ad=42.35p ps=308.9u pd=308.9u
ca12 b12 t12 12p
rt12 t12 vcm 220
r13 src in13 500
c13 in13 0 1p
xn13 b13 vdd in13 0 sg13_lv_nmos w=410u l=0.2u ng=82 as=60.9p ad=59.45p ps=444.4u pd=433.8u
xp13 b13 0 in13 vdd sg13_lv_pmos w=410u l=0.2u ng=82 as=60.9p ad=59.45p ps=444.4u pd=433.8u
ca13 b13 t13 12p
rt13 t13 vcm 220
r14 src in14 500
c14 in14 0 1p
xn14 b14 vdd in14 0 sg13_lv_nmos w=574u l=0.2u ng=115 as=83.95p ad=83.95p ps=612.6u pd=612.6u
xp14 b14 0 in14 vdd sg13_lv_pmos w=574u l=0.2u ng=115 as=83.95p ad=83.95p ps=612.6u pd=612.6u
ca14 b14 t14 12p
rt14 t14 vcm 220
r15 src in15 500
c15 in15 0 1p
xn15 b15 vdd in15 0 sg13_lv_nmos w=287u l=0.2u ng=57 as=42.35p ad=42.35p ps=308.9u pd=308.9u
xp15 b15 0 in15 vdd sg13_lv_pmos w=358.8u l=0.2u ng=72 as=53.46p ad=52.02p ps=390.2u pd=379.6u
ca15 b15 t15 12p
rt15 t15 vcm 220
r16 src in16 500
c16 in16 0 1p
xn16 b16 vdd in16 0 sg13_lv_nmos w=410u l=0.2u ng=82 as=60.9p ad=59.45p ps=444.4u pd=433.8u
xp16 b16 0 in16 vdd sg13_lv_pmos w=512.5u l=0.2u ng=102 as=75.77p ad=74.31p ps=552.7u pd=542.1u
ca16 b16 t16 12p
rt16 t16 vcm 220
r17 src in17 500
c17 in17 0 1p
xn17 b17 vdd in17 0 sg13_lv_nmos w=574u l=0.2u ng=115 as=83.95p ad=83.95p ps=612.6u pd=612.6u
xp17 b17 0 in17 vdd sg13_lv_pmos w=717.5u l=0.2u ng=144 as=105.5p ad=104p ps=769.8u pd=759.3u
ca17 b17 t17 12p
rt17 t17 vcm 220
r18 src in18 500
c18 in18 0 1p
xn18 b18 vdd in18 0 sg13_lv_nmos w=358.8u l=0.25u ng=72 as=53.46p ad=52.02p ps=390.2u pd=379.6u
xp18 b18 0 in18 vdd sg13_lv_pmos w=287u l=0.25u ng=57 as=42.35p ad=42.35p ps=308.9u pd=308.9u
ca18 b18 t18 12p
rt18 t18 vcm 220
r19 src in19 500
c19 in19 0 1p
xn19 b19 vdd in19 0 sg13_lv_nmos w=512.5u l=0.25u ng=102 as=75.77p ad=74.31p ps=552.7u pd=542.1u
xp19 b19 0 in19 vdd sg13_lv_pmos w=410u l=0.25u ng=82 as=60.9p ad=59.45p ps=444.4u pd=433.8u
ca19 b19 t19 12p
rt19 t19 vcm 220
r20 src in20 500
c20 in20 0 1p
xn20 b20 vdd in20 0 sg13_lv_nmos w=717.5u l=0.25u ng=144 as=105.5p ad=104p ps=769.8u pd=759.3u
xp20 b20 0 in20 vdd sg13_lv_pmos w=574u l=0.25u ng=115 as=83.95p ad=83.95p ps=612.6u pd=612.6u
ca20 b20 t20 12p
rt20 t20 vcm 220
r21 src in21 500
c21 in21 0 1p
xn21 b21 vdd in21 0 sg13_lv_nmos w=358.8u l=0.25u ng=72 as=53.46p ad=52.02p ps=390.2u pd=379.6u
xp21 b21 0 in21 vdd sg13_lv_pmos w=358.8u l=0.25u ng=72 as=53.46p ad=52.02p ps=390.2u pd=379.6u
ca21 b21 t21 12p
rt21 t21 vcm 220
r22 src in22 500
c22 in22 0 1p
xn22 b22 vdd in22 0 sg13_lv_nmos w=512.5u l=0.25u ng=102 as=75.77p ad=74.31p ps=552.7u pd=542.1u
xp22 b22 0 in22 vdd sg13_lv_pmos w=512.5u l=0.25u ng=102 as=75.77p ad=74.31p ps=552.7u pd=542.1u
ca22 b22 t22 12p
rt22 t22 vcm 220
r23 src in23 500
c23 in23 0 1p
xn23 b23 vdd in23 0 sg13_lv_nmos w=717.5u l=0.25u ng=144 as=105.5p ad=104p ps=769.8u pd=759.3u
xp23 b23 0 in23 vdd sg13_lv_pmos w=717.5u l=0.25u ng=144 as=105.5p ad=104p ps=769.8u pd=759.3u
ca23 b23 t23 12p
rt23 t23 vcm 220
r24 src in24 500
c24 in24 0 1p
xn24 b24 vdd in24 0 sg13_lv_nmos w=358.8u l=0.25u ng=72 as=53.46p ad=52.02p ps=390.2u pd=379.6u
xp24 b24 0 in24 vdd sg13_lv_pmos w=448.4u l=0.25u ng=90 as=66.47p ad=65.02p ps=485.1u pd=474.5u
ca24 b24 t24 12p
rt24 t24 vcm 220
r25 src in25 500
c25 in25 0 1p
xn25 b25 vdd in25 0 sg13_lv_nmos w=512.5u l=0.25u ng=102 as=75.77p ad=74.31p ps=552.7u pd=542.1u
xp25 b25 0 in25 vdd sg13_lv_pmos w=640.6u l=0.25u ng=128 as=94.34p ad=92.89p ps=688.3u pd=677.7u
ca25 b25 t25 12p
rt25 t25 vcm 220
r26 src in26 500
c26 in26 0 1p
xn26 b26 vdd in26 0 sg13_lv_nmos w=717.5u l=0.25u ng=144 as=105.5p ad=104p ps=769.8u pd=759.3u
xp26 b26 0 in26 vdd sg13_lv_pmos w=896.9u l=0.25u ng=179 as=130.8p ad=130.8p ps=954.1u pd=954.1u
ca26 b26 t26 12p
rt26 t26 vcm 220
.control
set num_threads=1
save v(b0) v(t0) v(b1) v(t1) v(b2) v(t2) v(b3) v(t3) v(b4) v(t4) v(b5) v(t5) v(b6) v(t6) v(b7) v(t7) v(b8) v(t8) v(b9) v(t9) v(b10) v(t10) v(b11) v(t11) v(b12) v(t12) v(b13) v(t13) v(b14) v(t14) v(b15) v(t15) v(b16) v(t16) v(b17) v(t17) v(b18) v(t18) v(b19) v(t19) v(b20) v(t20) v(b21) v(t21) v(b22) v(t22) v(b23) v(t23) v(b24) v(t24) v(b25) v(t25) v(b26) v(t26) v(src)
tran 0.1n 3000n 0 0.5n
let s0 = v(b0) - v(t0)
meas tran a0_0 find s0 at=299n
let lvl = a0_0 + 0.05*0.63212
meas tran c0_0 when s0=$&lvl rise=1 td=299n
let x0 = (c0_0 - 300.25n)*1e9
meas tran a0_1 find s0 at=899n
let lvl = a0_1 + 0.05*0.63212
meas tran c0_1 when s0=$&lvl rise=1 td=899n
let x1 = (c0_1 - 900.25n)*1e9
meas tran a0_2 find s0 at=1499n
let lvl = a0_2 + 0.05*0.63212
meas tran c0_2 when s0=$&lvl rise=1 td=1499n
let x2 = (c0_2 - 1500.25n)*1e9
meas tran a0_3 find s0 at=2099n
let lvl = a0_3 + 0.05*0.63212
meas tran c0_3 when s0=$&lvl rise=1 td=2099n
let x3 = (c0_3 - 2100.25n)*1e9
meas tran a0_4 find s0 at=2699n
let lvl = a0_4 + 0.05*0.63212
meas tran c0_4 when s0=$&lvl rise=1 td=2699n
let x4 = (c0_4 - 2700.25n)*1e9
echo "case Ln=0.16 Lp=0.16 k=0.8 s=1.4: $&x0 $&x1 $&x2 $&x3 $&x4"
let s1 = v(b1) - v(t1)
meas tran a1_0 find s1 at=299n
let lvl = a1_0 + 0.05*0.63212
meas tran c1_0 when s1=$&lvl rise=1 td=299n
let x0 = (c1_0 - 300.25n)*1e9
meas tran a1_1 find s1 at=899n
let lvl = a1_1 + 0.05*0.63212
meas tran c1_1 when s1=$&lvl rise=1 td=899n
let x1 = (c1_1 - 900.25n)*1e9
meas tran a1_2 find s1 at=1499n
let lvl = a1_2 + 0.05*0.63212
meas tran c1_2 when s1=$&lvl rise=1 td=1499n
let x2 = (c1_2 - 1500.25n)*1e9
meas tran a1_3 find s1 at=2099n
let lvl = a1_3 + 0.05*0.63212
meas tran c1_3 when s1=$&lvl rise=1 td=2099n
let x3 = (c1_3 - 2100.25n)*1e9
meas tran a1_4 find s1 at=2699n
let lvl = a1_4 + 0.05*0.63212
meas tran c1_4 when s1=$&lvl rise=1 td=2699n
let x4 = (c1_4 - 2700.25n)*1e9
echo "case Ln=0.16 Lp=0.16 k=0.8 s=2: $&x0 $&x1 $&x2 $&x3 $&x4"
let s2 = v(b2) - v(t2)
meas tran a2_0 find s2 at=299n
let lvl = a2_0 + 0.05*0.63212
meas tran c2_0 when s2=$&lvl rise=1 td=299n
let x0 = (c2_0 - 300.25n)*1e9
meas tran a2_1 find s2 at=899n
let lvl = a2_1 + 0.05*0.63212
meas tran c2_1 when s2=$&lvl rise=1 td=899n
let x1 = (c2_1 - 900.25n)*1e9
meas tran a2_2 find s2 at=1499n
let lvl = a2_2 + 0.05*0.63212
meas tran c2_2 when s2=$&lvl rise=1 td=1499n
let x2 = (c2_2 - 1500.25n)*1e9
meas tran a2_3 find s2 at=2099n
let lvl = a2_3 + 0.05*0.63212
meas tran c2_3 when s2=$&lvl rise=1 td=2099n
let x3 = (c2_3 - 2100.25n)*1e9
meas tran a2_4 find s2 at=2699n
let lvl = a2_4 + 0.05*0.63212
meas tran c2_4 when s2=$&lvl rise=1 td=2699n
let x4 = (c2_4 - 2700.25n)*1e9
echo "case Ln=0.16 Lp=0.16 k=0.8 s=2.8: $&x0 $&x1 $&x2 $&x3 $&x4"
let s3 = v(b3) - v(t3)
meas tran a3_0 find s3 at=299n
let lvl = a3_0 + 0.05*0.63212
meas tran c3_0 when s3=$&lvl rise=1 td=299n
let x0 = (c3_0 - 300.25n)*1e9
meas tran a3_1 find s3 at=899n
let lvl = a3_1 + 0.05*0.63212
meas tran c3_1 when s3=$&lvl rise=1 td=899n
let x1 = (c3_1 - 900.25n)*1e9
meas tran a3_2 find s3 at=1499n
let lvl = a3_2 + 0.05*0.63212
meas tran c3_2 when s3=$&lvl rise=1 td=1499n
let x2 = (c3_2 - 1500.25n)*1e9
meas tran a3_3 find s3 at=2099n
let lvl = a3_3 + 0.05*0.63212
meas tran c3_3 when s3=$&lvl rise=1 td=2099n
let x3 = (c3_3 - 2100.25n)*1e9
meas tran a3_4 find s3 at=2699n
let lvl = a3_4 + 0.05*0.63212
meas tran c3_4 when s3=$&lvl rise=1 td=2699n
let x4 = (c3_4 - 2700.25n)*1e9
echo "case Ln=0.16 Lp=0.16 k=1 s=1.4: $&x0 $&x1 $&x2 $&x3 $&x4"
let s4 = v(b4) - v(t4)
meas tran a4_0 find s4 at=299n
let lvl = a4_0 + 0.05*0.63212
meas tran c4_0 when s4=$&lvl rise=1 td=299n
let x0 = (c4_0 - 300.25n)*1e9
meas tran a4_1 find s4 at=899n
let lvl = a4_1 + 0.05*0.63212
meas tran c4_1 when s4=$&lvl rise=1 td=899n
let x1 = (c4_1 - 900.25n)*1e9
meas tran a4_2 find s4 at=1499n
let lvl = a4_2 + 0.05*0.63212
meas tran c4_2 when s4=$&lvl rise=1 td=1499n
let x2 = (c4_2 - 1500.25n)*1e9
meas tran a4_3 find s4 at=2099n
let lvl = a4_3 + 0.05*0.63212
meas tran c4_3 when s4=$&lvl rise=1 td=2099n
let x3 = (c4_3 - 2100.25n)*1e9
meas tran a4_4 find s4 at=2699n
let lvl = a4_4 + 0.05*0.63212
meas tran c4_4 when s4=$&lvl rise=1 td=2699n
let x4 = (c4_4 - 2700.25n)*1e9
echo "case Ln=0.16 Lp=0.16 k=1 s=2: $&x0 $&x1 $&x2 $&x3 $&x4"
let s5 = v(b5) - v(t5)
meas tran a5_0 find s5 at=299n
let lvl = a5_0 + 0.05*0.63212
meas tran c5_0 when s5=$&lvl rise=1 td=299n
let x0 = (c5_0 - 300.25n)*1e9
meas tran a5_1 find s5 at=899n
let lvl = a5_1 + 0.05*0.63212
meas tran c5_1 when s5=$&lvl rise=1 td=899n
let x1 = (c5_1 - 900.25n)*1e9
meas tran a5_2 find s5 at=1499n
let lvl = a5_2 + 0.05*0.63212
meas tran c5_2 when s5=$&lvl rise=1 td=1499n
let x2 = (c5_2 - 1500.25n)*1e9
meas tran a5_3 find s5 at=2099n
let lvl = a5_3 + 0.05*0.63212
meas tran c5_3 when s5=$&lvl rise=1 td=2099n
let x3 = (c5_3 - 2100.25n)*1e9
meas tran a5_4 find s5 at=2699n
let lvl = a5_4 + 0.05*0.63212
meas tran c5_4 when s5=$&lvl rise=1 td=2699n
let x4 = (c5_4 - 2700.25n)*1e9
echo "case Ln=0.16 Lp=0.16 k=1 s=2.8: $&x0 $&x1 $&x2 $&x3 $&x4"
let s6 = v(b6) - v(t6)
meas tran a6_0 find s6 at=299n
let lvl = a6_0 + 0.05*0.63212
meas tran c6_0 when s6=$&lvl rise=1 td=299n
let x0 = (c6_0 - 300.25n)*1e9
meas tran a6_1 find s6 at=899n
let lvl = a6_1 + 0.05*0.63212
meas tran c6_1 when s6=$&lvl rise=1 td=899n
let x1 = (c6_1 - 900.25n)*1e9
meas tran a6_2 find s6 at=1499n
let lvl = a6_2 + 0.05*0.63212
meas tran c6_2 when s6=$&lvl rise=1 td=1499n
let x2 = (c6_2 - 1500.25n)*1e9
meas tran a6_3 find s6 at=2099n
let lvl = a6_3 + 0.05*0.63212
meas tran c6_3 when s6=$&lvl rise=1 td=2099n
let x3 = (c6_3 - 2100.25n)*1e9
meas tran a6_4 find s6 at=2699n
let lvl = a6_4 + 0.05*0.63212
meas tran c6_4 when s6=$&lvl rise=1 td=2699n
let x4 = (c6_4 - 2700.25n)*1e9
echo "case Ln=0.16 Lp=0.16 k=1.25 s=1.4: $&x0 $&x1 $&x2 $&x3 $&x4"
let s7 = v(b7) - v(t7)
meas tran a7_0 find s7 at=299n
let lvl = a7_0 + 0.05*0.63212
meas tran c7_0 when s7=$&lvl rise=1 td=299n
let x0 = (c7_0 - 300.25n)*1e9
meas tran a7_1 find s7 at=899n
let lvl = a7_1 + 0.05*0.63212
meas tran c7_1 when s7=$&lvl rise=1 td=899n
let x1 = (c7_1 - 900.25n)*1e9
meas tran a7_2 find s7 at=1499n
let lvl = a7_2 + 0.05*0.63212
meas tran c7_2 when s7=$&lvl rise=1 td=1499n
let x2 = (c7_2 - 1500.25n)*1e9
meas tran a7_3 find s7 at=2099n
let lvl = a7_3 + 0.05*0.63212
meas tran c7_3 when s7=$&lvl rise=1 td=2099n
let x3 = (c7_3 - 2100.25n)*1e9
meas tran a7_4 find s7 at=2699n
let lvl = a7_4 + 0.05*0.63212
meas tran c7_4 when s7=$&lvl rise=1 td=2699n
let x4 = (c7_4 - 2700.25n)*1e9
echo "case Ln=0.16 Lp=0.16 k=1.25 s=2: $&x0 $&x1 $&x2 $&x3 $&x4"
let s8 = v(b8) - v(t8)
meas tran a8_0 find s8 at=299n
let lvl = a8_0 + 0.05*0.63212
meas tran c8_0 when s8=$&lvl rise=1 td=299n
let x0 = (c8_0 - 300.25n)*1e9
meas tran a8_1 find s8 at=899n
let lvl = a8_1 + 0.05*0.63212
meas tran c8_1 when s8=$&lvl rise=1 td=899n
let x1 = (c8_1 - 900.25n)*1e9
meas tran a8_2 find s8 at=1499n
let lvl = a8_2 + 0.05*0.63212
meas tran c8_2 when s8=$&lvl rise=1 td=1499n
let x2 = (c8_2 - 1500.25n)*1e9
meas tran a8_3 find s8 at=2099n
let lvl = a8_3 + 0.05*0.63212
meas tran c8_3 when s8=$&lvl rise=1 td=2099n
let x3 = (c8_3 - 2100.25n)*1e9
meas tran a8_4 find s8 at=2699n
let lvl = a8_4 + 0.05*0.63212
meas tran c8_4 when s8=$&lvl rise=1 td=2699n
let x4 = (c8_4 - 2700.25n)*1e9
echo "case Ln=0.16 Lp=0.16 k=1.25 s=2.8: $&x0 $&x1 $&x2 $&x3 $&x4"
let s9 = v(b9) - v(t9)
meas tran a9_0 find s9 at=299n
let lvl = a9_0 + 0.05*0.63212
meas tran c9_0 when s9=$&lvl rise=1 td=299n
let x0 = (c9_0 - 300.25n)*1e9
meas tran a9_1 find s9 at=899n
let lvl = a9_1 + 0.05*0.63212
meas tran c9_1 when s9=$&lvl rise=1 td=899n
let x1 = (c9_1 - 900.25n)*1e9
meas tran a9_2 find s9 at=1499n
let lvl = a9_2 + 0.05*0.63212
meas tran c9_2 when s9=$&lvl rise=1 td=1499n
let x2 = (c9_2 - 1500.25n)*1e9
meas tran a9_3 find s9 at=2099n
let lvl = a9_3 + 0.05*0.63212
meas tran c9_3 when s9=$&lvl rise=1 td=2099n
let x3 = (c9_3 - 2100.25n)*1e9
meas tran a9_4 find s9 at=2699n
let lvl = a9_4 + 0.05*0.63212
meas tran c9_4 when s9=$&lvl rise=1 td=2699n
let x4 = (c9_4 - 2700.25n)*1e9
echo "case Ln=0.2 Lp=0.2 k=0.8 s=1.4: $&x0 $&x1 $&x2 $&x3 $&x4"
let s10 = v(b10) - v(t10)
meas tran a10_0 find s10 at=299n
let lvl = a10_0 + 0.05*0.63212
meas tran c10_0 when s10=$&lvl rise=1 td=299n
let x0 = (c10_0 - 300.25n)*1e9
meas tran a10_1 find s10 at=899n
let lvl = a10_1 + 0.05*0.63212
meas tran c10_1 when s10=$&lvl rise=1 td=899n
let x1 = (c10_1 - 900.25n)*1e9
meas tran a10_2 find s10 at=1499n
let lvl = a10_2 + 0.05*0.63212
meas tran c10_2 when s10=$&lvl rise=1 td=1499n
let x2 = (c10_2 - 1500.25n)*1e9
meas tran a10_3 find s10 at=2099n
let lvl = a10_3 + 0.05*0.63212
meas tran c10_3 when s10=$&lvl rise=1 td=2099n
let x3 = (c10_3 - 2100.25n)*1e9
meas tran a10_4 find s10 at=2699n
let lvl = a10_4 + 0.05*0.63212
meas tran c10_4 when s10=$&lvl rise=1 td=2699n
let x4 = (c10_4 - 2700.25n)*1e9
echo "case Ln=0.2 Lp=0.2 k=0.8 s=2: $&x0 $&x1 $&x2 $&x3 $&x4"
let s11 = v(b11) - v(t11)
meas tran a11_0 find s11 at=299n
let lvl = a11_0 + 0.05*0.63212
meas tran c11_0 when s11=$&lvl rise=1 td=299n
let x0 = (c11_0 - 300.25n)*1e9
meas tran a11_1 find s11 at=899n
let lvl = a11_1 + 0.05*0.63212
meas tran c11_1 when s11=$&lvl rise=1 td=899n
let x1 = (c11_1 - 900.25n)*1e9
meas tran a11_2 find s11 at=1499n
let lvl = a11_2 + 0.05*0.63212
meas tran c11_2 when s11=$&lvl rise=1 td=1499n
let x2 = (c11_2 - 1500.25n)*1e9
meas tran a11_3 find s11 at=2099n
let lvl = a11_3 + 0.05*0.63212
meas tran c11_3 when s11=$&lvl rise=1 td=2099n
let x3 = (c11_3 - 2100.25n)*1e9
meas tran a11_4 find s11 at=2699n
let lvl = a11_4 + 0.05*0.63212
meas tran c11_4 when s11=$&lvl rise=1 td=2699n
let x4 = (c11_4 - 2700.25n)*1e9
echo "case Ln=0.2 Lp=0.2 k=0.8 s=2.8: $&x0 $&x1 $&x2 $&x3 $&x4"
let s12 = v(b12) - v(t12)
meas tran a12_0 find s12 at=299n
let lvl = a12_0 + 0.05*0.63212
meas tran c12_0 when s12=$&lvl rise=1 td=299n
let x0 = (c12_0 - 300.25n)*1e9
meas tran a12_1 find s12 at=899n
let lvl = a12_1 + 0.05*0.63212
meas tran c12_1 when s12=$&lvl rise=1 td=899n
let x1 = (c12_1 - 900.25n)*1e9
meas tran a12_2 find s12 at=1499n
let lvl = a12_2 + 0.05*0.63212
meas tran c12_2 when s12=$&lvl rise=1 td=1499n
let x2 = (c12_2 - 1500.25n)*1e9
meas tran a12_3 find s12 at=2099n
let lvl = a12_3 + 0.05*0.63212
meas tran c12_3 when s12=$&lvl rise=1 td=2099n
let x3 = (c12_3 - 2100.25n)*1e9
meas tran a12_4 find s12 at=2699n
let lvl = a12_4 + 0.05*0.63212
meas tran c12_4 when s12=$&lvl rise=1 td=2699n
let x4 = (c12_4 - 2700.25n)*1e9
echo "case Ln=0.2 Lp=0.2 k=1 s=1.4: $&x0 $&x1 $&x2 $&x3 $&x4"
let s13 = v(b13) - v(t13)
meas tran a13_0 find s13 at=299n
let lvl = a13_0 + 0.05*0.63212
meas tran c13_0 when s13=$&lvl rise=1 td=299n
let x0 = (c13_0 - 300.25n)*1e9
meas tran a13_1 find s13 at=899n
let lvl = a13_1 + 0.05*0.63212
meas tran c13_1 when s13=$&lvl rise=1 td=899n
let x1 = (c13_1 - 900.25n)*1e9
meas tran a13_2 find s13 at=1499n
let lvl = a13_2 + 0.05*0.63212
meas tran c13_2 when s13=$&lvl rise=1 td=1499n
let x2 = (c13_2 - 1500.25n)*1e9
meas tran a13_3 find s13 at=2099n
let lvl = a13_3 + 0.05*0.63212
meas tran c13_3 when s13=$&lvl rise=1 td=2099n
let x3 = (c13_3 - 2100.25n)*1e9
meas tran a13_4 find s13 at=2699n
let lvl = a13_4 + 0.05*0.63212
meas tran c13_4 when s13=$&lvl rise=1 td=2699n
let x4 = (c13_4 - 2700.25n)*1e9
echo "case Ln=0.2 Lp=0.2 k=1 s=2: $&x0 $&x1 $&x2 $&x3 $&x4"
let s14 = v(b14) - v(t14)
meas tran a14_0 find s14 at=299n
let lvl = a14_0 + 0.05*0.63212
meas tran c14_0 when s14=$&lvl rise=1 td=299n
let x0 = (c14_0 - 300.25n)*1e9
meas tran a14_1 find s14 at=899n
let lvl = a14_1 + 0.05*0.63212
meas tran c14_1 when s14=$&lvl rise=1 td=899n
let x1 = (c14_1 - 900.25n)*1e9
meas tran a14_2 find s14 at=1499n
let lvl = a14_2 + 0.05*0.63212
meas tran c14_2 when s14=$&lvl rise=1 td=1499n
let x2 = (c14_2 - 1500.25n)*1e9
meas tran a14_3 find s14 at=2099n
let lvl = a14_3 + 0.05*0.63212
meas tran c14_3 when s14=$&lvl rise=1 td=2099n
let x3 = (c14_3 - 2100.25n)*1e9
meas tran a14_4 find s14 at=2699n
let lvl = a14_4 + 0.05*0.63212
meas tran c14_4 when s14=$&lvl rise=1 td=2699n
let x4 = (c14_4 - 2700.25n)*1e9
echo "case Ln=0.2 Lp=0.2 k=1 s=2.8: $&x0 $&x1 $&x2 $&x3 $&x4"
let s15 = v(b15) - v(t15)
meas tran a15_0 find s15 at=299n
let lvl = a15_0 + 0.05*0.63212
meas tran c15_0 when s15=$&lvl rise=1 td=299n
let x0 = (c15_0 - 300.25n)*1e9
meas tran a15_1 find s15 at=899n
let lvl = a15_1 + 0.05*0.63212
meas tran c15_1 when s15=$&lvl rise=1 td=899n
let x1 = (c15_1 - 900.25n)*1e9
meas tran a15_2 find s15 at=1499n
let lvl = a15_2 + 0.05*0.63212
meas tran c15_2 when s15=$&lvl rise=1 td=1499n
let x2 = (c15_2 - 1500.25n)*1e9
meas tran a15_3 find s15 at=2099n
let lvl = a15_3 + 0.05*0.63212
meas tran c15_3 when s15=$&lvl rise=1 td=2099n
let x3 = (c15_3 - 2100.25n)*1e9
meas tran a15_4 find s15 at=2699n
let lvl = a15_4 + 0.05*0.63212
meas tran c15_4 when s15=$&lvl rise=1 td=2699n
let x4 = (c15_4 - 2700.25n)*1e9
echo "case Ln=0.2 Lp=0.2 k=1.25 s=1.4: $&x0 $&x1 $&x2 $&x3 $&x4"
let s16 = v(b16) - v(t16)
meas tran a16_0 find s16 at=299n
let lvl = a16_0 + 0.05*0.63212
meas tran c16_0 when s16=$&lvl rise=1 td=299n
let x0 = (c16_0 - 300.25n)*1e9
meas tran a16_1 find s16 at=899n
let lvl = a16_1 + 0.05*0.63212
meas tran c16_1 when s16=$&lvl rise=1 td=899n
let x1 = (c16_1 - 900.25n)*1e9
meas tran a16_2 find s16 at=1499n
let lvl = a16_2 + 0.05*0.63212
meas tran c16_2 when s16=$&lvl rise=1 td=1499n
let x2 = (c16_2 - 1500.25n)*1e9
meas tran a16_3 find s16 at=2099n
let lvl = a16_3 + 0.05*0.63212
meas tran c16_3 when s16=$&lvl rise=1 td=2099n
let x3 = (c16_3 - 2100.25n)*1e9
meas tran a16_4 find s16 at=2699n
let lvl = a16_4 + 0.05*0.63212
meas tran c16_4 when s16=$&lvl rise=1 td=2699n
let x4 = (c16_4 - 2700.25n)*1e9
echo "case Ln=0.2 Lp=0.2 k=1.25 s=2: $&x0 $&x1 $&x2 $&x3 $&x4"
let s17 = v(b17) - v(t17)
meas tran a17_0 find s17 at=299n
let lvl = a17_0 + 0.05*0.63212
meas tran c17_0 when s17=$&lvl rise=1 td=299n
let x0 = (c17_0 - 300.25n)*1e9
meas tran a17_1 find s17 at=899n
let lvl = a17_1 + 0.05*0.63212
meas tran c17_1 when s17=$&lvl rise=1 td=899n
let x1 = (c17_1 - 900.25n)*1e9
meas tran a17_2 find s17 at=1499n
let lvl = a17_2 + 0.05*0.63212
meas tran c17_2 when s17=$&lvl rise=1 td=1499n
let x2 = (c17_2 - 1500.25n)*1e9
meas tran a17_3 find s17 at=2099n
let lvl = a17_3 + 0.05*0.63212
meas tran c17_3 when s17=$&lvl rise=1 td=2099n
let x3 = (c17_3 - 2100.25n)*1e9
meas tran a17_4 find s17 at=2699n
let lvl = a17_4 + 0.05*0.63212
meas tran c17_4 when s17=$&lvl rise=1 td=2699n
let x4 = (c17_4 - 2700.25n)*1e9
echo "case Ln=0.2 Lp=0.2 k=1.25 s=2.8: $&x0 $&x1 $&x2 $&x3 $&x4"
let s18 = v(b18) - v(t18)
meas tran a18_0 find s18 at=299n
let lvl = a18_0 + 0.05*0.63212
meas tran c18_0 when s18=$&lvl rise=1 td=299n
let x0 = (c18_0 - 300.25n)*1e9
meas tran a18_1 find s18 at=899n
let lvl = a18_1 + 0.05*0.63212
meas tran c18_1 when s18=$&lvl rise=1 td=899n
let x1 = (c18_1 - 900.25n)*1e9
meas tran a18_2 find s18 at=1499n
let lvl = a18_2 + 0.05*0.63212
meas tran c18_2 when s18=$&lvl rise=1 td=1499n
let x2 = (c18_2 - 1500.25n)*1e9
meas tran a18_3 find s18 at=2099n
let lvl = a18_3 + 0.05*0.63212
meas tran c18_3 when s18=$&lvl rise=1 td=2099n
let x3 = (c18_3 - 2100.25n)*1e9
meas tran a18_4 find s18 at=2699n
let lvl = a18_4 + 0.05*0.63212
meas tran c18_4 when s18=$&lvl rise=1 td=2699n
let x4 = (c18_4 - 2700.25n)*1e9
echo "case Ln=0.25 Lp=0.25 k=0.8 s=1.4: $&x0 $&x1 $&x2 $&x3 $&x4"
let s19 = v(b19) - v(t19)
meas tran a19_0 find s19 at=299n
let lvl = a19_0 + 0.05*0.63212
meas tran c19_0 when s19=$&lvl rise=1 td=299n
let x0 = (c19_0 - 300.25n)*1e9
meas tran a19_1 find s19 at=899n
let lvl = a19_1 + 0.05*0.63212
meas tran c19_1 when s19=$&lvl rise=1 td=899n
let x1 = (c19_1 - 900.25n)*1e9
meas tran a19_2 find s19 at=1499n
let lvl = a19_2 + 0.05*0.63212
meas tran c19_2 when s19=$&lvl rise=1 td=1499n
let x2 = (c19_2 - 1500.25n)*1e9
meas tran a19_3 find s19 at=2099n
let lvl = a19_3 + 0.05*0.63212
meas tran c19_3 when s19=$&lvl rise=1 td=2099n
let x3 = (c19_3 - 2100.25n)*1e9
meas tran a19_4 find s19 at=2699n
let lvl = a19_4 + 0.05*0.63212
meas tran c19_4 when s19=$&lvl rise=1 td=2699n
let x4 = (c19_4 - 2700.25n)*1e9
echo "case Ln=0.25 Lp=0.25 k=0.8 s=2: $&x0 $&x1 $&x2 $&x3 $&x4"
let s20 = v(b20) - v(t20)
meas tran a20_0 find s20 at=299n
let lvl = a20_0 + 0.05*0.63212
meas tran c20_0 when s20=$&lvl rise=1 td=299n
let x0 = (c20_0 - 300.25n)*1e9
meas tran a20_1 find s20 at=899n
let lvl = a20_1 + 0.05*0.63212
meas tran c20_1 when s20=$&lvl rise=1 td=899n
let x1 = (c20_1 - 900.25n)*1e9
meas tran a20_2 find s20 at=1499n
let lvl = a20_2 + 0.05*0.63212
meas tran c20_2 when s20=$&lvl rise=1 td=1499n
let x2 = (c20_2 - 1500.25n)*1e9
meas tran a20_3 find s20 at=2099n
let lvl = a20_3 + 0.05*0.63212
meas tran c20_3 when s20=$&lvl rise=1 td=2099n
let x3 = (c20_3 - 2100.25n)*1e9
meas tran a20_4 find s20 at=2699n
let lvl = a20_4 + 0.05*0.63212
meas tran c20_4 when s20=$&lvl rise=1 td=2699n
let x4 = (c20_4 - 2700.25n)*1e9
echo "case Ln=0.25 Lp=0.25 k=0.8 s=2.8: $&x0 $&x1 $&x2 $&x3 $&x4"
let s21 = v(b21) - v(t21)
meas tran a21_0 find s21 at=299n
let lvl = a21_0 + 0.05*0.63212
meas tran c21_0 when s21=$&lvl rise=1 td=299n
let x0 = (c21_0 - 300.25n)*1e9
meas tran a21_1 find s21 at=899n
let lvl = a21_1 + 0.05*0.63212
meas tran c21_1 when s21=$&lvl rise=1 td=899n
let x1 = (c21_1 - 900.25n)*1e9
meas tran a21_2 find s21 at=1499n
let lvl = a21_2 + 0.05*0.63212
meas tran c21_2 when s21=$&lvl rise=1 td=1499n
let x2 = (c21_2 - 1500.25n)*1e9
meas tran a21_3 find s21 at=2099n
let lvl = a21_3 + 0.05*0.63212
meas tran c21_3 when s21=$&lvl rise=1 td=2099n
let x3 = (c21_3 - 2100.25n)*1e9
meas tran a21_4 find s21 at=2699n
let lvl = a21_4 + 0.05*0.63212
meas tran c21_4 when s21=$&lvl rise=1 td=2699n
let x4 = (c21_4 - 2700.25n)*1e9
echo "case Ln=0.25 Lp=0.25 k=1 s=1.4: $&x0 $&x1 $&x2 $&x3 $&x4"
let s22 = v(b22) - v(t22)
meas tran a22_0 find s22 at=299n
let lvl = a22_0 + 0.05*0.63212
meas tran c22_0 when s22=$&lvl rise=1 td=299n
let x0 = (c22_0 - 300.25n)*1e9
meas tran a22_1 find s22 at=899n
let lvl = a22_1 + 0.05*0.63212
meas tran c22_1 when s22=$&lvl rise=1 td=899n
let x1 = (c22_1 - 900.25n)*1e9
meas tran a22_2 find s22 at=1499n
let lvl = a22_2 + 0.05*0.63212
meas tran c22_2 when s22=$&lvl rise=1 td=1499n
let x2 = (c22_2 - 1500.25n)*1e9
meas tran a22_3 find s22 at=2099n
let lvl = a22_3 + 0.05*0.63212
meas tran c22_3 when s22=$&lvl rise=1 td=2099n
let x3 = (c22_3 - 2100.25n)*1e9
meas tran a22_4 find s22 at=2699n
let lvl = a22_4 + 0.05*0.63212
meas tran c22_4 when s22=$&lvl rise=1 td=2699n
let x4 = (c22_4 - 2700.25n)*1e9
echo "case Ln=0.25 Lp=0.25 k=1 s=2: $&x0 $&x1 $&x2 $&x3 $&x4"
let s23 = v(b23) - v(t23)
meas tran a23_0 find s23 at=299n
let lvl = a23_0 + 0.05*0.63212
meas tran c23_0 when s23=$&lvl rise=1 td=299n
let x0 = (c23_0 - 300.25n)*1e9
meas tran a23_1 find s23 at=899n
let lvl = a23_1 + 0.05*0.63212
meas tran c23_1 when s23=$&lvl rise=1 td=899n
let x1 = (c23_1 - 900.25n)*1e9
meas tran a23_2 find s23 at=1499n
let lvl = a23_2 + 0.05*0.63212
meas tran c23_2 when s23=$&lvl rise=1 td=1499n
let x2 = (c23_2 - 1500.25n)*1e9
meas tran a23_3 find s23 at=2099n
let lvl = a23_3 + 0.05*0.63212
meas tran c23_3 when s23=$&lvl rise=1 td=2099n
let x3 = (c23_3 - 2100.25n)*1e9
meas tran a23_4 find s23 at=2699n
let lvl = a23_4 + 0.05*0.63212
meas tran c23_4 when s23=$&lvl rise=1 td=2699n
let x4 = (c23_4 - 2700.25n)*1e9
echo "case Ln=0.25 Lp=0.25 k=1 s=2.8: $&x0 $&x1 $&x2 $&x3 $&x4"
let s24 = v(b24) - v(t24)
meas tran a24_0 find s24 at=299n
let lvl = a24_0 + 0.05*0.63212
meas tran c24_0 when s24=$&lvl rise=1 td=299n
let x0 = (c24_0 - 300.25n)*1e9
meas tran a24_1 find s24 at=899n
let lvl = a24_1 + 0.05*0.63212
meas tran c24_1 when s24=$&lvl rise=1 td=899n
let x1 = (c24_1 - 900.25n)*1e9
meas tran a24_2 find s24 at=1499n
let lvl = a24_2 + 0.05*0.63212
meas tran c24_2 when s24=$&lvl rise=1 td=1499n
let x2 = (c24_2 - 1500.25n)*1e9
meas tran a24_3 find s24 at=2099n
let lvl = a24_3 + 0.05*0.63212
meas tran c24_3 when s24=$&lvl rise=1 td=2099n
let x3 = (c24_3 - 2100.25n)*1e9
meas tran a24_4 find s24 at=2699n
let lvl = a24_4 + 0.05*0.63212
meas tran c24_4 when s24=$&lvl rise=1 td=2699n
let x4 = (c24_4 - 2700.25n)*1e9
echo "case Ln=0.25 Lp=0.25 k=1.25 s=1.4: $&x0 $&x1 $&x2 $&x3 $&x4"
let s25 = v(b25) - v(t25)
meas tran a25_0 find s25 at=299n
let lvl = a25_0 + 0.05*0.63212
meas tran c25_0 when s25=$&lvl rise=1 td=299n
let x0 = (c25_0 - 300.25n)*1e9
meas tran a25_1 find s25 at=899n
let lvl = a25_1 + 0.05*0.63212
meas tran c25_1 when s25=$&lvl rise=1 td=899n
let x1 = (c25_1 - 900.25n)*1e9
meas tran a25_2 find s25 at=1499n
let lvl = a25_2 + 0.05*0.63212
meas tran c25_2 when s25=$&lvl rise=1 td=1499n
let x2 = (c25_2 - 1500.25n)*1e9
meas tran a25_3 find s25 at=2099n
let lvl = a25_3 + 0.05*0.63212
meas tran c25_3 when s25=$&lvl rise=1 td=2099n
let x3 = (c25_3 - 2100.25n)*1e9
meas tran a25_4 find s25 at=2699n
let lvl = a25_4 + 0.05*0.63212
meas tran c25_4 when s25=$&lvl rise=1 td=2699n
let x4 = (c25_4 - 2700.25n)*1e9
echo "case Ln=0.25 Lp=0.25 k=1.25 s=2: $&x0 $&x1 $&x2 $&x3 $&x4"
let s26 = v(b26) - v(t26)
meas tran a26_0 find s26 at=299n
let lvl = a26_0 + 0.05*0.63212
meas tran c26_0 when s26=$&lvl rise=1 td=299n
let x0 = (c26_0 - 300.25n)*1e9
meas tran a26_1 find s26 at=899n
let lvl = a26_1 + 0.05*0.63212
meas tran c26_1 when s26=$&lvl rise=1 td=899n
let x1 = (c26_1 - 900.25n)*1e9
meas tran a26_2 find s26 at=1499n
let lvl = a26_2 + 0.05*0.63212
meas tran c26_2 when s26=$&lvl rise=1 td=1499n
let x2 = (c26_2 - 1500.25n)*1e9
meas tran a26_3 find s26 at=2099n
let lvl = a26_3 + 0.05*0.63212
meas tran c26_3 when s26=$&lvl rise=1 td=2099n
let x3 = (c26_3 - 2100.25n)*1e9
meas tran a26_4 find s26 at=2699n
let lvl = a26_4 + 0.05*0.63212
meas tran c26_4 when s26=$&lvl rise=1 td=2699n
let x4 = (c26_4 - 2700.25n)*1e9
echo "case Ln=0.25 Lp=0.25 k=1.25 s=2.8: $&x0 $&x1 $&x2 $&x3 $&x4"
.endc
.end
