.subckt sampler vin vcm top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bt track topsw dac_ok vdd vss

* INPUT BUFFERS
xtr1 track_b track vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xtr2 track_b track vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtr3 trk track_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtr4 trk track_b vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xts1 topsw_b topsw vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xts2 topsw_b topsw vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* TOP-PLATE SWITCH DRIVE
xtn1 tng topsw_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtn2 tng topsw_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtc1 topsw_c topsw_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xtc2 topsw_c topsw_b vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xtp1 tpg topsw_c vss vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xtp2 tpg topsw_c vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.32p ad=1.16p ps=17.16u pd=8.58u

* TOP-PLATE SWITCH
xmnt top tng vcm vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u $ off-current at ff sets W
xmpt top tpg vcm well sg13_lv_pmos w=120u l=0.3u ng=24 as=18.85p ad=17.4p ps=137.5u pd=127u $ small-signal path at vcm
xmwv well tng vcm vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmwd well tng vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* TOP-PLATE SWITCH SENSE
xsn1 tng_low tng vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xsn2 tng_low tng vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xso1 top_on tng_low so vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xso2 so tpg vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xso3 top_on tng_low vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xso4 top_on tpg vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* TRACK DELAY
xd1n trk_d1 trk vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xd1p trk_d1 trk vdd vdd sg13_lv_pmos w=0.6u l=1.0u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xd2n trk_d2 trk_d1 vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xd2p trk_d2 trk_d1 vdd vdd sg13_lv_pmos w=0.6u l=1.0u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xd3n trk_d3 trk_d2 vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xd3p trk_d3 trk_d2 vdd vdd sg13_lv_pmos w=0.6u l=1.0u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xd4n trk_late trk_d3 vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xd4p trk_late trk_d3 vdd vdd sg13_lv_pmos w=0.6u l=1.0u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* TG ENABLE
xen1 tg_off trk en_a vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xen2 en_a okb vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xen3 tg_off trk_late en_b vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xen4 en_b top_on vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xen5 tg_off trk en_c vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xen6 tg_off okb en_c vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xen7 en_c trk_late vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xen8 en_c top_on vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u

* TG GATE DRIVERS
xga1 ya tg_off vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xga2 ya tg_off vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xgb1 yb ya vss vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xgb2 yb ya vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u
xgn1 gn yb vss vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.48p ad=2.32p ps=25.74u pd=17.16u
xgn2 gn yb vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8 as=5.8p ad=4.64p ps=42.9u pd=34.32u
xgc1 yc yb vss vss sg13_lv_nmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xgc2 yc yb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=3.48p ad=1.74p ps=25.16u pd=12.58u
xgp1 gp yc vss vss sg13_lv_nmos w=24u l=0.13u ng=6 as=4.64p ad=3.48p ps=34.32u pd=25.74u
xgp2 gp yc vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 as=8.12p ad=6.96p ps=60.06u pd=51.48u

* BOTTOM-PLATE TRANSMISSION GATES
xn9 b9 gn vin vss sg13_lv_nmos w=153.6u l=0.3u ng=32 as=23.66p ad=22.27p ps=173.1u pd=162.9u $ 512 units
xp9 b9 gp vin vdd sg13_lv_pmos w=307.2u l=0.3u ng=64 as=45.94p ad=44.54p ps=335.9u pd=325.8u
xn8 b8 gn vin vss sg13_lv_nmos w=76.8u l=0.3u ng=16 as=12.53p ad=11.14p ps=91.62u pd=81.44u $ 256 units
xp8 b8 gp vin vdd sg13_lv_pmos w=153.6u l=0.3u ng=32 as=23.66p ad=22.27p ps=173.1u pd=162.9u
xn7 b7 gn vin vss sg13_lv_nmos w=38.4u l=0.3u ng=8 as=6.96p ad=5.568p ps=50.9u pd=40.72u $ 128 units
xp7 b7 gp vin vdd sg13_lv_pmos w=76.8u l=0.3u ng=16 as=12.53p ad=11.14p ps=91.62u pd=81.44u
xn6 b6 gn vin vss sg13_lv_nmos w=19.2u l=0.3u ng=4 as=4.176p ad=2.784p ps=30.54u pd=20.36u $ 64 units
xp6 b6 gp vin vdd sg13_lv_pmos w=38.4u l=0.3u ng=8 as=6.96p ad=5.568p ps=50.9u pd=40.72u
xn5 b5 gn vin vss sg13_lv_nmos w=9.6u l=0.3u ng=2 as=2.784p ad=1.392p ps=20.36u pd=10.18u $ 32 units
xp5 b5 gp vin vdd sg13_lv_pmos w=19.2u l=0.3u ng=4 as=4.176p ad=2.784p ps=30.54u pd=20.36u
xn4 b4 gn vin vss sg13_lv_nmos w=4.8u l=0.3u as=1.392p ad=1.392p ps=10.18u pd=10.18u $ 16 units
xp4 b4 gp vin vdd sg13_lv_pmos w=9.6u l=0.3u ng=2 as=2.784p ad=1.392p ps=20.36u pd=10.18u
xn3 b3 gn vin vss sg13_lv_nmos w=2.4u l=0.3u as=0.696p ad=0.696p ps=5.38u pd=5.38u $ 8 units
xp3 b3 gp vin vdd sg13_lv_pmos w=4.8u l=0.3u as=1.392p ad=1.392p ps=10.18u pd=10.18u
xn2 b2 gn vin vss sg13_lv_nmos w=1.2u l=0.3u as=0.348p ad=0.348p ps=2.98u pd=2.98u $ 4 units
xp2 b2 gp vin vdd sg13_lv_pmos w=2.4u l=0.3u as=0.696p ad=0.696p ps=5.38u pd=5.38u
xn1 b1 gn vin vss sg13_lv_nmos w=0.6u l=0.3u as=0.174p ad=0.174p ps=1.78u pd=1.78u $ 2 units
xp1 b1 gp vin vdd sg13_lv_pmos w=1.2u l=0.3u as=0.348p ad=0.348p ps=2.98u pd=2.98u
xn0 b0 gn vin vss sg13_lv_nmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 1 unit
xp0 b0 gp vin vdd sg13_lv_pmos w=0.6u l=0.3u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xnt bt gn vin vss sg13_lv_nmos w=0.3u l=0.3u as=0.087p ad=0.087p ps=1.18u pd=1.18u $ 1 unit
xpt bt gp vin vdd sg13_lv_pmos w=0.6u l=0.3u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* DAC_OK
xk1n gn_low gn vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xk1p gn_low gn vdd vdd sg13_lv_pmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xk2n gn_on gn_low vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xk2p gn_on gn_low vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xk3n gp_on gp vss vss sg13_lv_nmos w=0.3u l=1.0u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xk3p gp_on gp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xk4n ok_raw trk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xk5n ok_raw gn_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xk6n ok_raw gp_on vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xk4p ok_raw trk k_a vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xk5p k_a gn_on k_b vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xk6p k_b gp_on vdd vdd sg13_lv_pmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xk7n ok_b ok_raw vss vss sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xk7p ok_b ok_raw vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xk8n dac_ok ok_b vss vss sg13_lv_nmos w=3u l=0.13u as=0.87p ad=0.87p ps=6.58u pd=6.58u
xk8p dac_ok ok_b vdd vdd sg13_lv_pmos w=6u l=0.13u as=1.74p ad=1.74p ps=12.58u pd=12.58u
xk9n okb dac_ok vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xk9p okb dac_ok vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends sampler
