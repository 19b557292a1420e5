ladder: held tap settling after full-scale and mid-scale code changes
.param vdd=3.3 vddl=1.2 code=7

* code 1 until 1 us, code 14 until 17 us, the code parameter until 33 us,
* code 1 until 37 us, then code 8
.param t_step=1u t_back=17u t_low=33u t_mid=37u t_stop=53u

vin vin 0 {vdd}
vddl vddl 0 {vddl}

* 3.0 V reference with 10 Ohm source impedance
vref ref_src 0 3.0
rref ref_src vref 10

xladder vref t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder
xmux 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 s0 s0b s1 s1b s2 s2b s3 s3b vtree vin 0 tapmux

* select bits through kit buffers and level shifters
.param bit0='floor(code/1) - 2*floor(code/2)'
vsel0 sel0_src 0 pwl(0 {vddl*1} {t_step} {vddl*1} {t_step+2n} {vddl*0} {t_back} {vddl*0} {t_back+2n} {vddl*bit0}
+ {t_low} {vddl*bit0} {t_low+2n} {vddl*1} {t_mid} {vddl*1} {t_mid+2n} {vddl*0})
rsel0 sel0_src sel0_r 1k
xbuf0 sel0_in sel0_r vddl 0 sg13g2_buf_1
xls0 sel0_in s0 s0b vddl vin 0 lshift
.param bit1='floor(code/2) - 2*floor(code/4)'
vsel1 sel1_src 0 pwl(0 {vddl*0} {t_step} {vddl*0} {t_step+2n} {vddl*1} {t_back} {vddl*1} {t_back+2n} {vddl*bit1}
+ {t_low} {vddl*bit1} {t_low+2n} {vddl*0} {t_mid} {vddl*0} {t_mid+2n} {vddl*0})
rsel1 sel1_src sel1_r 1k
xbuf1 sel1_in sel1_r vddl 0 sg13g2_buf_1
xls1 sel1_in s1 s1b vddl vin 0 lshift
.param bit2='floor(code/4) - 2*floor(code/8)'
vsel2 sel2_src 0 pwl(0 {vddl*0} {t_step} {vddl*0} {t_step+2n} {vddl*1} {t_back} {vddl*1} {t_back+2n} {vddl*bit2}
+ {t_low} {vddl*bit2} {t_low+2n} {vddl*0} {t_mid} {vddl*0} {t_mid+2n} {vddl*0})
rsel2 sel2_src sel2_r 1k
xbuf2 sel2_in sel2_r vddl 0 sg13g2_buf_1
xls2 sel2_in s2 s2b vddl vin 0 lshift
.param bit3='floor(code/8) - 2*floor(code/16)'
vsel3 sel3_src 0 pwl(0 {vddl*0} {t_step} {vddl*0} {t_step+2n} {vddl*1} {t_back} {vddl*1} {t_back+2n} {vddl*bit3}
+ {t_low} {vddl*bit3} {t_low+2n} {vddl*0} {t_mid} {vddl*0} {t_mid+2n} {vddl*1})
rsel3 sel3_src sel3_r 1k
xbuf3 sel3_in sel3_r vddl 0 sg13g2_buf_1
xls3 sel3_in s3 s3b vddl vin 0 lshift

* sample switches closed while CLK is low, 2 MHz
* Codes change at a CLK fall, as the controller changes them, which is where the switches close.
vsamp samp_src 0 pulse(0 {vddl} 0 2n 2n 248n 500n)
rsamp samp_src samp_r 1k
xbufs samp_in samp_r vddl 0 sg13g2_buf_1
xlss samp_in samp sampb vddl vin 0 lshift

* comparator core in calibration, latches idle
* cal is high while the tap settles, so vtree charges Cfb through the mux as well as Cdec.
vhigh high_src 0 {vdd}
vlow low_src 0 0
xrhigh high_src high 0 rppd w=0.5u l=4u
xrlow low_src low 0 rppd w=0.5u l=4u
vvout vout_src 0 1.5
rtank vout_src vout 0.02
xcore vout vtree high low samp sampb low high low low low low
+ low high low high low high low high low high low high low high low high low low fire dec vin 0 vsacore
cstandin_fire fire 0 10f ; superbuf input
cstandin_dec dec 0 5f ; dshift input

* wire estimates, as in the sense path
* With only the devices' own capacitance on the taps, select lines and stand-in nets, the
* bench stopped 0.6 ns into a CLK edge at ss with bcs resistors.
cwire_vtree vtree 0 20f
cwire_samp samp 0 5f
cwire_sampb sampb 0 5f

* ladder taps into the tree
cwire_t1 t1 0 2f
cwire_t2 t2 0 2f
cwire_t3 t3 0 2f
cwire_t4 t4 0 2f
cwire_t5 t5 0 2f
cwire_t6 t6 0 2f
cwire_t7 t7 0 2f
cwire_t8 t8 0 2f
cwire_t9 t9 0 2f
cwire_t10 t10 0 2f
cwire_t11 t11 0 2f
cwire_t12 t12 0 2f
cwire_t13 t13 0 2f
cwire_t14 t14 0 2f
cwire_t15 t15 0 2f

* select lines along their tree levels
cwire_s0 s0 0 10f
cwire_s0b s0b 0 10f
cwire_s1 s1 0 6f
cwire_s1b s1b 0 6f
cwire_s2 s2 0 4f
cwire_s2b s2b 0 4f
cwire_s3 s3 0 3f
cwire_s3b s3b 0 3f

* controller stand-in, its outputs and the buffer to shifter runs
cwire_sel0_r sel0_r 0 10f
cwire_sel1_r sel1_r 0 10f
cwire_sel2_r sel2_r 0 10f
cwire_sel3_r sel3_r 0 10f
cwire_samp_r samp_r 0 10f
cwire_sel0_in sel0_in 0 2f
cwire_sel1_in sel1_in 0 2f
cwire_sel2_in sel2_in 0 2f
cwire_sel3_in sel3_in 0 2f
cwire_samp_in samp_in 0 2f

* code as a node voltage, for the measures below
vcode code_probe 0 {code}
rcode code_probe 0 1meg

.tran 10n {t_stop}
.save v(xcore.vtap) v(xcore.vfb) v(vtree) v(samp) i(vref) v(code_probe)

* times as in t_step, t_back, t_low, t_mid and t_stop
* Cdec moves only while the switches are closed, so settling is judged on the held
* value, read 50 ns before each switch closes.
.control
let held = vector(34) * 0
let held_mid = vector(34) * 0
let k = 0
let tk = 0
let settle_us = 0
let settle_mid_us = 0
run
meas tran v14 find v(xcore.vtap) at=16.95u
meas tran vend find v(xcore.vtap) at=32.95u
meas tran v8 find v(xcore.vtap) at=52.95u
meas tran iref avg i(vref) from=16u to=17u
while k < 34
  let tk = 0.45e-6 + k * 0.5e-6
  meas tran hk find v(xcore.vtap) at=$&tk
  let held[k] = hk
  let tk = 36.45e-6 + k * 0.5e-6
  meas tran hm find v(xcore.vtap) at=$&tk
  let held_mid[k] = hm
  let k = k + 1
end

* last held value outside the band after the step to code 14, then the cycle after it
let k = 2
let last = 1
while k < 34
  if abs(held[k] - v14) > 1e-4
    let last = k
  end
  let k = k + 1
end
let settle_us = (0.25e-6 + (last + 1) * 0.5e-6 - 1e-6) * 1e6

* the same after the step from code 1 to code 8, where the ladder's Thevenin peaks
let k = 2
let last = 1
while k < 34
  if abs(held_mid[k] - v8) > 1e-4
    let last = k
  end
  let k = k + 1
end
let settle_mid_us = (0.25e-6 + (last + 1) * 0.5e-6 - 1e-6) * 1e6
let tap_err_mv = abs(v14 - 14/16*3.0)*1e3
let tap_err_code_mv = abs(vend - v(code_probe)[0]/16*3.0)*1e3
let iref_ua = abs(iref)*1e6
echo "settle_us = $&settle_us"
echo "settle_mid_us = $&settle_mid_us"
echo "tap_err_mv = $&tap_err_mv"
echo "tap_err_code_mv = $&tap_err_code_mv"
echo "iref_ua = $&iref_ua"
.endc
.end
