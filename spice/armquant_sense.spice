* Armquant sense path: reference, comparator core, clock phases and their level shifters

.subckt armquant_sense vref vout vin vddl vss clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5 rng0 rng1 cal hlu hld seln selp regen dec_l echo_l fire

* Reference and tap selection
xladder vref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vss ladder
xtapmux vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s0b s1 s1b s2 s2b s3 s3b vtree vin vss tapmux

* Level shifters from the controller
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
xls_cal cal cal_h cal_hb vddl vin vss lshift

* single output, complement unused
xls_hlu hlu hlu_h vddl vin vss lshift_single
xls_hld hld hld_h vddl vin vss lshift_single
xls_seln seln seln_h vddl vin vss lshift_single
xls_selp selp selp_h vddl vin vss lshift_single
xls_regen regen regen_h vddl vin vss lshift_single

* Clock phases and charge enables
xphase clk cal_h regen_h seln_h selp_h lckn lckp samp sampb onn onp echo vddl vin vss phase

* Comparator core
xcore vout vtree cal_h cal_hb samp sampb lckn lckp onn onp seln_h selp_h tr0 tr0b tr1 tr1b tr2 tr2b tr3 tr3b tr4 tr4b tr5 tr5b rg0 rg0b rg1 rg1b hlu_h hld_h fire dec vin vss vsacore

* Decision and clock echo back to the controller
xds_dec dec dec_l vddl vss dshift
xds_echo echo echo_l vddl vss dshift

* Wire estimates
* ladder taps, 16 runs of about 20 um each into the tree
cwire_t1 t1 vss 2f
cwire_t2 t2 vss 2f
cwire_t3 t3 vss 2f
cwire_t4 t4 vss 2f
cwire_t5 t5 vss 2f
cwire_t6 t6 vss 2f
cwire_t7 t7 vss 2f
cwire_t8 t8 vss 2f
cwire_t9 t9 vss 2f
cwire_t10 t10 vss 2f
cwire_t11 t11 vss 2f
cwire_t12 t12 vss 2f
cwire_t13 t13 vss 2f
cwire_t14 t14 vss 2f
cwire_t15 t15 vss 2f
cwire_vtree vtree vss 20f
cwire_vout vout vss 30f

* select lines, each along its tree level or trim array
cwire_s0 s0 vss 10f
cwire_s0b s0b vss 10f
cwire_s1 s1 vss 6f
cwire_s1b s1b vss 6f
cwire_s2 s2 vss 4f
cwire_s2b s2b vss 4f
cwire_s3 s3 vss 3f
cwire_s3b s3b vss 3f
cwire_tr0 tr0 vss 5f
cwire_tr0b tr0b vss 5f
cwire_tr1 tr1 vss 5f
cwire_tr1b tr1b vss 5f
cwire_tr2 tr2 vss 5f
cwire_tr2b tr2b vss 5f
cwire_tr3 tr3 vss 5f
cwire_tr3b tr3b vss 5f
cwire_tr4 tr4 vss 5f
cwire_tr4b tr4b vss 5f
cwire_tr5 tr5 vss 5f
cwire_tr5b tr5b vss 5f
cwire_rg0 rg0 vss 10f
cwire_rg0b rg0b vss 10f
cwire_rg1 rg1 vss 10f
cwire_rg1b rg1b vss 10f
cwire_cal_h cal_h vss 5f
cwire_cal_hb cal_hb vss 5f
cwire_hlu_h hlu_h vss 3f
cwire_hld_h hld_h vss 3f
cwire_seln_h seln_h vss 5f
cwire_selp_h selp_h vss 5f
cwire_regen_h regen_h vss 3f

* clock phases into the core
cwire_lckn lckn vss 10f
cwire_lckp lckp vss 10f
cwire_samp samp vss 5f
cwire_sampb sampb vss 5f
cwire_onn onn vss 5f
cwire_onp onp vss 5f

* returns to the controller
cwire_fire fire vss 10f
cwire_dec dec vss 10f
cwire_echo echo vss 10f
cwire_dec_l dec_l vss 5f
cwire_echo_l echo_l vss 5f

.ends armquant_sense
