* Armquant analog top: reference, comparator core, switch and level shifters

.subckt armquant_ana vref vout vin vins vddl vss clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5 rng0 rng1 seg0 seg1 seg2 seg3 seg4 cal hlu hld seln selp regen dec_l echo_l

* Reference and tap selection
xladder vref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder
xtapmux vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s0b s1 s1b s2 s2b s3 s3b samp sampb vtap vin vss tapmux

* Level shifters from the controller's buffers
xls_tap0 tap0 s0 s0b vddl vin vss lshift
xls_tap1 tap1 s1 s1b vddl vin vss lshift
xls_tap2 tap2 s2 s2b vddl vin vss lshift
xls_tap3 tap3 s3 s3b vddl vin vss lshift
xls_trim0 trim0 tr0 tr0b vddl vin vss lshift
xls_trim1 trim1 tr1 tr1b vddl vin vss lshift
xls_trim2 trim2 tr2 tr2b vddl vin vss lshift
xls_trim3 trim3 tr3 tr3b vddl vin vss lshift
xls_trim4 trim4 tr4 tr4b vddl vin vss lshift
xls_trim5 trim5 tr5 tr5b vddl vin vss lshift
xls_rng0 rng0 rg0 rg0b vddl vin vss lshift
xls_rng1 rng1 rg1 rg1b vddl vin vss lshift
xls_seg0 seg0 en0 en0b vddl vin vss lshift
xls_seg1 seg1 en1 en1b vddl vin vss lshift
xls_seg2 seg2 en2 en2b vddl vin vss lshift
xls_seg3 seg3 en3 en3b vddl vin vss lshift
xls_seg4 seg4 en4 en4b vddl vin vss lshift
xls_cal cal cal_h cal_hb vddl vin vss lshift
xls_hlu hlu hlu_h hlu_hb vddl vin vss lshift
xls_hld hld hld_h hld_hb vddl vin vss lshift
xls_seln seln seln_h seln_hb vddl vin vss lshift
xls_selp selp selp_h selp_hb vddl vin vss lshift
xls_regen regen regen_h regen_hb vddl vin vss lshift

* Clock phases and charge enables
xphase clk cal_h regen_h seln_h selp_h lckn lckp samp sampb onn onp echo vddl vin vss phase

* Comparator core
xcore vout vtap cal_h cal_hb samp sampb lckn lckp onn onp seln_h selp_h tr0 tr0b tr1 tr1b tr2 tr2b tr3 tr3b tr4 tr4b tr5 tr5b rg0 rg0b rg1 rg1b hlu_h hld_h fire dec vin vss vsacore

* Buffer and charge switch
xbuf fire gate vin vss superbuf
xswitch gate en0 en1 en2 en3 en4 vout vins vin vss pswitch

* Decision and clock echo back to the controller
xds_dec dec dec_l vddl vss dshift
xds_echo echo echo_l vddl vss dshift

* Wire estimates
cwire_vtap vtap vss 20f
cwire_vout vout vss 50f
cwire_fire fire vss 10f
cwire_gate gate vss 20f
cwire_lckn lckn vss 10f
cwire_lckp lckp vss 10f
cwire_dec dec vss 10f
cwire_echo echo vss 10f

.ends armquant_ana
