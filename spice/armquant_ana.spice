* Armquant analog top: sense path, charge switch and its level shifters

.subckt armquant_ana vref vout vin vins vddl vss clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5 rng0 rng1 seg0 seg1 seg2 seg3 seg4 cal hlu hld seln selp regen dec_l echo_l

xsense vref vout vin vddl vss clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5 rng0 rng1 cal hlu hld seln selp regen dec_l echo_l fire armquant_sense

* Segment enables
xls_seg0 seg0 en0 vddl vin vss lshift_single
xls_seg1 seg1 en1 vddl vin vss lshift_single
xls_seg2 seg2 en2 vddl vin vss lshift_single
xls_seg3 seg3 en3 vddl vin vss lshift_single
xls_seg4 seg4 en4 vddl vin vss lshift_single

* Buffer and charge switch
xbuf fire gate vin vss superbuf
xswitch gate en0 en1 en2 en3 en4 vout vins vin vss pswitch

* Wire estimates
cwire_gate gate vss 20f
cwire_en0 en0 vss 3f
cwire_en1 en1 vss 3f
cwire_en2 en2 vss 3f
cwire_en3 en3 vss 3f
cwire_en4 en4 vss 3f

.ends armquant_ana
