.subckt sampler vin vcm top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt track topsw_open dac_ok vdd vss

* INPUT BUFFERS
xtr1 track_b track vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum input load
xtr2 track_b track vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the NMOS for mobility
xtr3 trk track_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ fans out to three gates
xtr4 trk track_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ twice the NMOS

* TOP-PLATE SWITCH DRIVE
* topsw_open is 0 on the logic's clamped rail in power-down, which closes the switch
xtn1 tng topsw_open vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ small NMOS and well switches
xtn2 tng topsw_open vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ twice the NMOS
xtc1 topsw_c topsw_open vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ fan-out of 4 to the driver
xtc2 topsw_c topsw_open vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ twice the NMOS
xtp1 tpg topsw_c vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u $ drives the 150 um PMOS
xtp2 tpg topsw_c vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u $ twice the NMOS

* TOP-PLATE SWITCH
* The PMOS sits in its own well, tied to vcm while the switch is closed and to
* vdd while it is open. Without body effect it conducts at vcm at ss, where an
* NMOS large enough would leak far above 20 nA at ff. The NMOS only helps the
* top plate back up when the array reset pulls it below vcm. In layout the
* PMOS needs an n-well of its own, tapped to well.
xmnt top tng vcm vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ minimum L, W set by the ff off-current
xmpt top tpg vcm well sg13_lv_pmos w=170u l=0.3u ng=34 as=26.1p ad=24.65p ps=190.44u pd=179.86u $ 4.6 ns with the array at ss, under the 5 ns that a full-scale step needs
xmwv well tng vcm vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ charges the well only
xmwd well tng vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ charges the well only

* TOP-PLATE SWITCH SENSE
xsn1 tng_low tng vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, logic only
xsn2 tng_low tng vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the NMOS
xso1 top_on tng_low so vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, logic only
xso2 so tpg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, logic only
xso3 top_on tng_low vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, logic only
xso4 top_on tpg vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, logic only

* TRACK DELAY
* Holds the TGs on when track falls while the top-plate switch stays closed, as on entering
* power-down. At the sampling instant top_on falls well before it.
xd1n trk_d1 trk vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long L, about 0.45 ns a stage
xd1p trk_d1 trk vdd vdd sg13_lv_pmos w=0.6u l=1.0u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ twice the NMOS
xd2n trk_d2 trk_d1 vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long L, about 0.45 ns a stage
xd2p trk_d2 trk_d1 vdd vdd sg13_lv_pmos w=0.6u l=1.0u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ twice the NMOS
xd3n trk_d3 trk_d2 vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long L, about 0.45 ns a stage
xd3p trk_d3 trk_d2 vdd vdd sg13_lv_pmos w=0.6u l=1.0u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ twice the NMOS
xd4n trk_late trk_d3 vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long L, about 0.45 ns a stage
xd4p trk_late trk_d3 vdd vdd sg13_lv_pmos w=0.6u l=1.0u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ twice the NMOS

* TG ENABLE
* tg_off = not (trk and okb or trk_late and top_on)
xen1 tg_off trk en_a vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ stack of two
xen2 en_a okb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ stack of two
xen3 tg_off trk_late en_b vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ stack of two
xen4 en_b top_on vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ stack of two
xen5 tg_off trk en_c vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ stack of two
xen6 tg_off okb en_c vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ stack of two
xen7 en_c trk_late vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ stack of two
xen8 en_c top_on vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ stack of two

* TG GATE DRIVERS
xga1 ya tg_off vss vss sg13_lv_nmos w=2.25u l=0.13u as=0.6525p ad=0.6525p ps=5.08u pd=5.08u $ taper of 4
xga2 ya tg_off vdd vdd sg13_lv_pmos w=4.5u l=0.13u as=1.305p ad=1.305p ps=9.58u pd=9.58u $ twice the NMOS
xgb1 yb ya vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=2.61p ad=1.305p ps=19.16u pd=9.58u $ taper of 4
xgb2 yb ya vdd vdd sg13_lv_pmos w=18u l=0.13u ng=3 as=3.48p ad=3.48p ps=25.16u pd=25.16u $ twice the NMOS
xgn1 gn yb vss vss sg13_lv_nmos w=36u l=0.13u ng=9 as=5.8p ad=5.8p ps=42.9u pd=42.9u $ drives 768 um of TG gate
xgn2 gn yb vdd vdd sg13_lv_pmos w=72u l=0.13u ng=18 as=11.6p ad=10.44p ps=85.8u pd=77.22u $ twice the NMOS
xgc1 yc yb vss vss sg13_lv_nmos w=9u l=0.13u ng=2 as=2.61p ad=1.305p ps=19.16u pd=9.58u $ taper of 4
xgc2 yc yb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=3 as=3.48p ad=3.48p ps=25.16u pd=25.16u $ twice the NMOS
xgp1 gp yc vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u $ drives 507 um of TG gate
xgp2 gp yc vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u $ twice the NMOS

* BOTTOM-PLATE TRANSMISSION GATES
* 0.75 um of NMOS and 0.495 um of PMOS a unit at L = 0.18 um. At ss both halves
* are near threshold at mid-scale, so the track lag peaks there and bends a
* moving input. The model bench at ss (schematic) gave a lag of 13.84 to
* 15.21 ns over vin and an SNDR of 55.86 dB with 0.5 and 0.33 um a unit, and
* 14.16 to 15.05 ns and 57.73 dB at this size.
xn9 b9 gn vin vss sg13_lv_nmos w=384u l=0.18u ng=96 as=56.84p ad=55.68p ps=420.4u pd=411.8u $ 512 units, 4 um fingers
xp9 b9 gp vin vdd sg13_lv_pmos w=253.4u l=0.18u ng=48 as=38.28p ad=36.75p ps=278.5u pd=267.4u $ 512 units, 5.28 um fingers
xn8 b8 gn vin vss sg13_lv_nmos w=192u l=0.18u ng=48 as=29p ad=27.84p ps=214.5u pd=205.9u $ 256 units, 4 um fingers
xp8 b8 gp vin vdd sg13_lv_pmos w=126.7u l=0.18u ng=24 as=19.91p ad=18.37p ps=144.8u pd=133.7u $ 256 units, 5.28 um fingers
xn7 b7 gn vin vss sg13_lv_nmos w=96u l=0.18u ng=24 as=15.08p ad=13.92p ps=111.5u pd=103u $ 128 units, 4 um fingers
xp7 b7 gp vin vdd sg13_lv_pmos w=63.36u l=0.18u ng=12 as=10.72p ad=9.187p ps=77.98u pd=66.84u $ 128 units, 5.28 um fingers
xn6 b6 gn vin vss sg13_lv_nmos w=48u l=0.18u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u $ 64 units, 4 um fingers
xp6 b6 gp vin vdd sg13_lv_pmos w=31.68u l=0.18u ng=6 as=6.125p ad=4.594p ps=44.56u pd=33.42u $ 64 units, 5.28 um fingers
xn5 b5 gn vin vss sg13_lv_nmos w=24u l=0.18u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u $ 32 units, 4 um fingers
xp5 b5 gp vin vdd sg13_lv_pmos w=15.84u l=0.18u ng=3 as=3.062p ad=3.062p ps=22.28u pd=22.28u $ 32 units, 5.28 um fingers
xn4 b4 gn vin vss sg13_lv_nmos w=12u l=0.18u ng=3 as=2.32p ad=2.32p ps=17.16u pd=17.16u $ 16 units, 4 um fingers
xp4 b4 gp vin vdd sg13_lv_pmos w=7.92u l=0.18u ng=2 as=2.297p ad=1.148p ps=17u pd=8.5u $ 16 units, 3.96 um fingers
xn3 b3 gn vin vss sg13_lv_nmos w=6u l=0.18u ng=2 as=1.74p ad=0.87p ps=13.16u pd=6.58u $ 8 units, 3 um fingers
xp3 b3 gp vin vdd sg13_lv_pmos w=3.96u l=0.18u as=1.148p ad=1.148p ps=8.5u pd=8.5u $ 8 units
xn2 b2 gn vin vss sg13_lv_nmos w=3u l=0.18u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ 4 units
xp2 b2 gp vin vdd sg13_lv_pmos w=1.98u l=0.18u as=0.5742p ad=0.5742p ps=4.54u pd=4.54u $ 4 units
xn1 b1 gn vin vss sg13_lv_nmos w=1.5u l=0.18u as=0.435p ad=0.435p ps=3.58u pd=3.58u $ 2 units
xp1 b1 gp vin vdd sg13_lv_pmos w=0.99u l=0.18u as=0.2871p ad=0.2871p ps=2.56u pd=2.56u $ 2 units
xn0 b0 gn vin vss sg13_lv_nmos w=0.75u l=0.18u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u $ 1 unit
xp0 b0 gp vin vdd sg13_lv_pmos w=0.495u l=0.18u as=0.1435p ad=0.1435p ps=1.57u pd=1.57u $ 1 unit
xnt bt gn vin vss sg13_lv_nmos w=0.75u l=0.18u as=0.2175p ad=0.2175p ps=2.08u pd=2.08u $ 1 unit
xpt bt gp vin vdd sg13_lv_pmos w=0.495u l=0.18u as=0.1435p ad=0.1435p ps=1.57u pd=1.57u $ 1 unit

* DAC_OK
* dac_ok = not trk and gn low and gp high, sensed on the TG gate nets. The
* sense inverters are skewed, so the gates count as off only near the rails.
xk1n gn_low gn vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ strong pull-down, low threshold
xk1p gn_low gn vdd vdd sg13_lv_pmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak pull-up
xk2n gn_on gn_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, logic only
xk2p gn_on gn_low vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the NMOS
xk3n gp_on gp vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ weak pull-down, high threshold
xk3p gp_on gp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ strong pull-up
xk4n ok_raw trk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, logic only
xk5n ok_raw gn_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, logic only
xk6n ok_raw gp_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, logic only
xk4p ok_raw trk k_a vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ stack of three
xk5p k_a gn_on k_b vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ stack of three
xk6p k_b gp_on vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ stack of three
xk7n ok_b ok_raw vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ taper of 3
xk7p ok_b ok_raw vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u $ twice the NMOS
xk8n dac_ok ok_b vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ array enable gate and wire
xk8p dac_ok ok_b vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u $ twice the NMOS

* TG TURN-ON INTERLOCK
* The TGs turn on only after dac_ok is seen low at the pin, five stages later,
* so that the array's reference switches are already off. The array's enable
* path is four gates deep, so three long-L stages give it margin at ss.
xk9n ok_d1 dac_ok vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, logic only
xk9p ok_d1 dac_ok vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the NMOS
xk10n ok_d2 ok_d1 vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long L, about 0.45 ns a stage
xk10p ok_d2 ok_d1 vdd vdd sg13_lv_pmos w=0.6u l=1.0u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ twice the NMOS
xk12n ok_d3 ok_d2 vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long L, about 0.45 ns a stage
xk12p ok_d3 ok_d2 vdd vdd sg13_lv_pmos w=0.6u l=1.0u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ twice the NMOS
xk13n ok_d4 ok_d3 vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ long L, about 0.45 ns a stage
xk13p ok_d4 ok_d3 vdd vdd sg13_lv_pmos w=0.6u l=1.0u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ twice the NMOS
xk11n okb ok_d4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u $ minimum, logic only
xk11p okb ok_d4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u $ twice the NMOS
.ends sampler
