* the array is not in a cdac subcircuit
X0 top b2 cap_cmim l=2.74u w=2.74u
X1 top b2 cap_cmim l=2.74u w=2.74u
X2 top b1 cap_cmim l=2.74u w=2.74u
X3 top b2 cap_cmim l=2.74u w=2.74u
X4 top b0 cap_cmim l=2.74u w=2.74u
X5 top b1 cap_cmim l=2.74u
+ w=2.74u
X6 top b2 cap_cmim l=2.74u w=2.74u
X7 top bt cap_cmim l=2.74u w=2.74u
X8 vss vss cap_cmim l=2.74u w=2.74u
X9 top vss cap_cmim l=2.74u w=2.74u
X10 b2 g vss vss sg13_lv_nmos w=0.5u l=0.13u
C0 b2 top 2.1f
C1 top b1 0.8f
C2 b0 top 4e-16
C3 bt top 0.4f
C4 b2 b1 30f
C5 b2 vss 100f
C6 top vss 50f
.subckt other top b2
C0 b2 top 1p
.ends other
