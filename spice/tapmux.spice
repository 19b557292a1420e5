* tapmux: four-level transmission-gate tree onto vtap
.subckt tapmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s0b s1 s1b s2 s2b s3 s3b samp sampb vtap vin vss

* Every gate is NMOS 1u/0.45u with PMOS 2u/0.45u. Ron stays under 7 kOhm from 0.19 V to 2.63 V
* at ss and 3.0 V (worst near 2 V, hot), so four in series keep the settling tau near 0.3 us.

* level 0, select s0
xn0_0a m0_0 s0b t0 vss sg13_hv_nmos w=1u l=0.45u
xp0_0a m0_0 s0 t0 vin sg13_hv_pmos w=2u l=0.45u
xn0_0b m0_0 s0 t1 vss sg13_hv_nmos w=1u l=0.45u
xp0_0b m0_0 s0b t1 vin sg13_hv_pmos w=2u l=0.45u
xn0_1a m0_1 s0b t2 vss sg13_hv_nmos w=1u l=0.45u
xp0_1a m0_1 s0 t2 vin sg13_hv_pmos w=2u l=0.45u
xn0_1b m0_1 s0 t3 vss sg13_hv_nmos w=1u l=0.45u
xp0_1b m0_1 s0b t3 vin sg13_hv_pmos w=2u l=0.45u
xn0_2a m0_2 s0b t4 vss sg13_hv_nmos w=1u l=0.45u
xp0_2a m0_2 s0 t4 vin sg13_hv_pmos w=2u l=0.45u
xn0_2b m0_2 s0 t5 vss sg13_hv_nmos w=1u l=0.45u
xp0_2b m0_2 s0b t5 vin sg13_hv_pmos w=2u l=0.45u
xn0_3a m0_3 s0b t6 vss sg13_hv_nmos w=1u l=0.45u
xp0_3a m0_3 s0 t6 vin sg13_hv_pmos w=2u l=0.45u
xn0_3b m0_3 s0 t7 vss sg13_hv_nmos w=1u l=0.45u
xp0_3b m0_3 s0b t7 vin sg13_hv_pmos w=2u l=0.45u
xn0_4a m0_4 s0b t8 vss sg13_hv_nmos w=1u l=0.45u
xp0_4a m0_4 s0 t8 vin sg13_hv_pmos w=2u l=0.45u
xn0_4b m0_4 s0 t9 vss sg13_hv_nmos w=1u l=0.45u
xp0_4b m0_4 s0b t9 vin sg13_hv_pmos w=2u l=0.45u
xn0_5a m0_5 s0b t10 vss sg13_hv_nmos w=1u l=0.45u
xp0_5a m0_5 s0 t10 vin sg13_hv_pmos w=2u l=0.45u
xn0_5b m0_5 s0 t11 vss sg13_hv_nmos w=1u l=0.45u
xp0_5b m0_5 s0b t11 vin sg13_hv_pmos w=2u l=0.45u
xn0_6a m0_6 s0b t12 vss sg13_hv_nmos w=1u l=0.45u
xp0_6a m0_6 s0 t12 vin sg13_hv_pmos w=2u l=0.45u
xn0_6b m0_6 s0 t13 vss sg13_hv_nmos w=1u l=0.45u
xp0_6b m0_6 s0b t13 vin sg13_hv_pmos w=2u l=0.45u
xn0_7a m0_7 s0b t14 vss sg13_hv_nmos w=1u l=0.45u
xp0_7a m0_7 s0 t14 vin sg13_hv_pmos w=2u l=0.45u
xn0_7b m0_7 s0 t15 vss sg13_hv_nmos w=1u l=0.45u
xp0_7b m0_7 s0b t15 vin sg13_hv_pmos w=2u l=0.45u

* level 1, select s1
xn1_0a m1_0 s1b m0_0 vss sg13_hv_nmos w=1u l=0.45u
xp1_0a m1_0 s1 m0_0 vin sg13_hv_pmos w=2u l=0.45u
xn1_0b m1_0 s1 m0_1 vss sg13_hv_nmos w=1u l=0.45u
xp1_0b m1_0 s1b m0_1 vin sg13_hv_pmos w=2u l=0.45u
xn1_1a m1_1 s1b m0_2 vss sg13_hv_nmos w=1u l=0.45u
xp1_1a m1_1 s1 m0_2 vin sg13_hv_pmos w=2u l=0.45u
xn1_1b m1_1 s1 m0_3 vss sg13_hv_nmos w=1u l=0.45u
xp1_1b m1_1 s1b m0_3 vin sg13_hv_pmos w=2u l=0.45u
xn1_2a m1_2 s1b m0_4 vss sg13_hv_nmos w=1u l=0.45u
xp1_2a m1_2 s1 m0_4 vin sg13_hv_pmos w=2u l=0.45u
xn1_2b m1_2 s1 m0_5 vss sg13_hv_nmos w=1u l=0.45u
xp1_2b m1_2 s1b m0_5 vin sg13_hv_pmos w=2u l=0.45u
xn1_3a m1_3 s1b m0_6 vss sg13_hv_nmos w=1u l=0.45u
xp1_3a m1_3 s1 m0_6 vin sg13_hv_pmos w=2u l=0.45u
xn1_3b m1_3 s1 m0_7 vss sg13_hv_nmos w=1u l=0.45u
xp1_3b m1_3 s1b m0_7 vin sg13_hv_pmos w=2u l=0.45u

* level 2, select s2
xn2_0a m2_0 s2b m1_0 vss sg13_hv_nmos w=1u l=0.45u
xp2_0a m2_0 s2 m1_0 vin sg13_hv_pmos w=2u l=0.45u
xn2_0b m2_0 s2 m1_1 vss sg13_hv_nmos w=1u l=0.45u
xp2_0b m2_0 s2b m1_1 vin sg13_hv_pmos w=2u l=0.45u
xn2_1a m2_1 s2b m1_2 vss sg13_hv_nmos w=1u l=0.45u
xp2_1a m2_1 s2 m1_2 vin sg13_hv_pmos w=2u l=0.45u
xn2_1b m2_1 s2 m1_3 vss sg13_hv_nmos w=1u l=0.45u
xp2_1b m2_1 s2b m1_3 vin sg13_hv_pmos w=2u l=0.45u

* level 3, select s3
xn3_0a vtap s3b m2_0 vss sg13_hv_nmos w=1u l=0.45u
xp3_0a vtap s3 m2_0 vin sg13_hv_pmos w=2u l=0.45u
xn3_0b vtap s3 m2_1 vss sg13_hv_nmos w=1u l=0.45u
xp3_0b vtap s3b m2_1 vin sg13_hv_pmos w=2u l=0.45u

* dummy sample switch, same devices and gates as the one in vsacore
* It returns the same switch charge to vtap as the real one gives vfb, so the latch sees it as common mode.
xdn vtap samp vtap vss sg13_hv_nmos w=4u l=0.45u
xdp vtap sampb vtap vin sg13_hv_pmos w=8u l=0.45u

* Cdec, same geometry as Cfb
xcdec vtap vss cap_cmim w=58u l=58u

* wire estimates
cwire_vtap vtap vss 20f

.ends tapmux
