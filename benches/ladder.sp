ladder: tap settling after a full-scale code change
.param vdd=3.3 vddl=1.2 code=7

* code 1 until 1 us, code 14 until 17 us, then the code parameter
.param t_step=1u t_back=17u t_stop=33u

vin vin 0 {vdd}
vddl vddl 0 {vddl}

* 3.0 V reference with 10 Ohm source impedance
vref ref_src 0 3.0
rref ref_src vref 10

xladder vref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
xmux 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s0b s1 s1b s2 s2b s3 s3b samp sampb vtap vin 0 tapmux

* select bits through kit buffers and level shifters
.param bit0='floor(code/1) - 2*floor(code/2)'
vsel0 sel0_src 0 pwl(0 {vddl*1} {t_step} {vddl*1} {t_step+2n} {vddl*0} {t_back} {vddl*0} {t_back+2n} {vddl*bit0})
rsel0 sel0_src sel0_r 1k
xbuf0 sel0_in sel0_r vddl 0 sg13g2_buf_1
xls0 sel0_in s0 s0b vddl vin 0 lshift
.param bit1='floor(code/2) - 2*floor(code/4)'
vsel1 sel1_src 0 pwl(0 {vddl*0} {t_step} {vddl*0} {t_step+2n} {vddl*1} {t_back} {vddl*1} {t_back+2n} {vddl*bit1})
rsel1 sel1_src sel1_r 1k
xbuf1 sel1_in sel1_r vddl 0 sg13g2_buf_1
xls1 sel1_in s1 s1b vddl vin 0 lshift
.param bit2='floor(code/4) - 2*floor(code/8)'
vsel2 sel2_src 0 pwl(0 {vddl*0} {t_step} {vddl*0} {t_step+2n} {vddl*1} {t_back} {vddl*1} {t_back+2n} {vddl*bit2})
rsel2 sel2_src sel2_r 1k
xbuf2 sel2_in sel2_r vddl 0 sg13g2_buf_1
xls2 sel2_in s2 s2b vddl vin 0 lshift
.param bit3='floor(code/8) - 2*floor(code/16)'
vsel3 sel3_src 0 pwl(0 {vddl*0} {t_step} {vddl*0} {t_step+2n} {vddl*1} {t_back} {vddl*1} {t_back+2n} {vddl*bit3})
rsel3 sel3_src sel3_r 1k
xbuf3 sel3_in sel3_r vddl 0 sg13g2_buf_1
xls3 sel3_in s3 s3b vddl vin 0 lshift

* dummy sample switch held closed, as during calibration settling
vsamp samp_src 0 {vddl}
rsamp samp_src samp_r 1k
xbufs samp_in samp_r vddl 0 sg13g2_buf_1
xlss samp_in samp sampb vddl vin 0 lshift

* vsacore's vtap input, stand-in for the latch input gates and the cal mux
cstandin_vtap vtap 0 30f

* code as a node voltage, for the measures below
vcode code_probe 0 {code}
rcode code_probe 0 1meg

.tran 10n {t_stop}
.save v(vtap) v(s0) v(s3) i(vref) v(code_probe)

* times as in t_step, t_back and t_stop
.control
run
meas tran v14 find v(vtap) at=16.9u
meas tran vend find v(vtap) at=32.9u
meas tran iref avg i(vref) from=16u to=17u
let band = v14 - 1e-4
meas tran t_in when v(vtap)=$&band cross=last from=1u to=17u
let settle_us = (t_in - 1e-6)*1e6
let tap_err_mv = abs(v14 - 14/16*3.0)*1e3
let tap_err_code_mv = abs(vend - v(code_probe)[0]/16*3.0)*1e3
let iref_ua = abs(iref)*1e6
echo "settle_us = $&settle_us"
echo "tap_err_mv = $&tap_err_mv"
echo "tap_err_code_mv = $&tap_err_code_mv"
echo "iref_ua = $&iref_ua"
.endc
.end
