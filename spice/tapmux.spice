* tapmux: four-level transmission-gate tree onto vtree
.subckt tapmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s0b s1 s1b s2 s2b s3 s3b vtree vin vss

* Cdec, and Cfb too in calibration, follows vtree only while CLK is low, and the ladder's
* Thevenin (17.5 kOhm at code 14, 40 kOhm at code 8) already sets most of that time constant,
* so the four gates in series are sized to a small fraction of it. Widths grow towards vtree
* roughly as the square root of the gate count per level, which gives the least series
* resistance for the gate area on the select lines. PMOS is twice the NMOS because it alone
* conducts at the upper taps.
* The two gates of a pair swing in opposite directions at a code change, so their charge on
* the shared node largely cancels. What reaches the taps settles with the step itself.

* level 0, select s0
xn0_0a m0_0 s0b t0 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_0a m0_0 s0 t0 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_0b m0_0 s0 t1 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_0b m0_0 s0b t1 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_1a m0_1 s0b t2 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_1a m0_1 s0 t2 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_1b m0_1 s0 t3 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_1b m0_1 s0b t3 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_2a m0_2 s0b t4 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_2a m0_2 s0 t4 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_2b m0_2 s0 t5 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_2b m0_2 s0b t5 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_3a m0_3 s0b t6 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_3a m0_3 s0 t6 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_3b m0_3 s0 t7 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_3b m0_3 s0b t7 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_4a m0_4 s0b t8 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_4a m0_4 s0 t8 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_4b m0_4 s0 t9 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_4b m0_4 s0b t9 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_5a m0_5 s0b t10 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_5a m0_5 s0 t10 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_5b m0_5 s0 t11 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_5b m0_5 s0b t11 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_6a m0_6 s0b t12 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_6a m0_6 s0 t12 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_6b m0_6 s0 t13 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_6b m0_6 s0b t13 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_7a m0_7 s0b t14 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_7a m0_7 s0 t14 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line
xn0_7b m0_7 s0 t15 vss sg13_hv_nmos w=8u l=0.45u ; narrowest, sixteen gates on each select line
xp0_7b m0_7 s0b t15 vin sg13_hv_pmos w=16u l=0.45u ; narrowest, sixteen gates on each select line

* level 1, select s1
xn1_0a m1_0 s1b m0_0 vss sg13_hv_nmos w=10u l=0.45u ; eight gates on each select line
xp1_0a m1_0 s1 m0_0 vin sg13_hv_pmos w=20u l=0.45u ; eight gates on each select line
xn1_0b m1_0 s1 m0_1 vss sg13_hv_nmos w=10u l=0.45u ; eight gates on each select line
xp1_0b m1_0 s1b m0_1 vin sg13_hv_pmos w=20u l=0.45u ; eight gates on each select line
xn1_1a m1_1 s1b m0_2 vss sg13_hv_nmos w=10u l=0.45u ; eight gates on each select line
xp1_1a m1_1 s1 m0_2 vin sg13_hv_pmos w=20u l=0.45u ; eight gates on each select line
xn1_1b m1_1 s1 m0_3 vss sg13_hv_nmos w=10u l=0.45u ; eight gates on each select line
xp1_1b m1_1 s1b m0_3 vin sg13_hv_pmos w=20u l=0.45u ; eight gates on each select line
xn1_2a m1_2 s1b m0_4 vss sg13_hv_nmos w=10u l=0.45u ; eight gates on each select line
xp1_2a m1_2 s1 m0_4 vin sg13_hv_pmos w=20u l=0.45u ; eight gates on each select line
xn1_2b m1_2 s1 m0_5 vss sg13_hv_nmos w=10u l=0.45u ; eight gates on each select line
xp1_2b m1_2 s1b m0_5 vin sg13_hv_pmos w=20u l=0.45u ; eight gates on each select line
xn1_3a m1_3 s1b m0_6 vss sg13_hv_nmos w=10u l=0.45u ; eight gates on each select line
xp1_3a m1_3 s1 m0_6 vin sg13_hv_pmos w=20u l=0.45u ; eight gates on each select line
xn1_3b m1_3 s1 m0_7 vss sg13_hv_nmos w=10u l=0.45u ; eight gates on each select line
xp1_3b m1_3 s1b m0_7 vin sg13_hv_pmos w=20u l=0.45u ; eight gates on each select line

* level 2, select s2
xn2_0a m2_0 s2b m1_0 vss sg13_hv_nmos w=14u l=0.45u ; four gates on each select line
xp2_0a m2_0 s2 m1_0 vin sg13_hv_pmos w=28u l=0.45u ; four gates on each select line
xn2_0b m2_0 s2 m1_1 vss sg13_hv_nmos w=14u l=0.45u ; four gates on each select line
xp2_0b m2_0 s2b m1_1 vin sg13_hv_pmos w=28u l=0.45u ; four gates on each select line
xn2_1a m2_1 s2b m1_2 vss sg13_hv_nmos w=14u l=0.45u ; four gates on each select line
xp2_1a m2_1 s2 m1_2 vin sg13_hv_pmos w=28u l=0.45u ; four gates on each select line
xn2_1b m2_1 s2 m1_3 vss sg13_hv_nmos w=14u l=0.45u ; four gates on each select line
xp2_1b m2_1 s2b m1_3 vin sg13_hv_pmos w=28u l=0.45u ; four gates on each select line

* level 3, select s3
xn3_0a vtree s3b m2_0 vss sg13_hv_nmos w=20u l=0.45u ; widest, two gates on each select line
xp3_0a vtree s3 m2_0 vin sg13_hv_pmos w=40u l=0.45u ; widest, two gates on each select line
xn3_0b vtree s3 m2_1 vss sg13_hv_nmos w=20u l=0.45u ; widest, two gates on each select line
xp3_0b vtree s3b m2_1 vin sg13_hv_pmos w=40u l=0.45u ; widest, two gates on each select line

* wire estimates, inner nodes of the tree
* Level 0 nodes run between neighbouring taps, the upper levels span the tree.
cwire_m0_0 m0_0 vss 1f
cwire_m0_1 m0_1 vss 1f
cwire_m0_2 m0_2 vss 1f
cwire_m0_3 m0_3 vss 1f
cwire_m0_4 m0_4 vss 1f
cwire_m0_5 m0_5 vss 1f
cwire_m0_6 m0_6 vss 1f
cwire_m0_7 m0_7 vss 1f
cwire_m1_0 m1_0 vss 2f
cwire_m1_1 m1_1 vss 2f
cwire_m1_2 m1_2 vss 2f
cwire_m1_3 m1_3 vss 2f
cwire_m2_0 m2_0 vss 3f
cwire_m2_1 m2_1 vss 3f

.ends tapmux
