ladder_crossing_stop: ladder bench at ss MOS with bcs resistors, without the tap and select-line wire estimates, stops 0.6 ns into the CLK rising edge at 16 us

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_bcs
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_ss
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4 rshunt=1e12
.temp 27
.include ../../spice/ladder.spice
.include ../../spice/tapmux.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/lshift.spice
.include ../../spice/vsacore.spice
.param vdd=3.3 vddl=1.2 code=7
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

* wire estimates at the bench's own nets
cwire_vtree vtree 0 20f
cwire_samp samp 0 5f
cwire_sampb sampb 0 5f



.save v(xcore.vtap) v(vtree) v(samp)

* Run with ngspice -n -b -D tstep=10n ladder_crossing_stop.sp from this folder. Count stops
* over tstep 9n, 10n, 11n and 12n, since a stop moves with every change of step.
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set norefvalue
if $?tstep
else
  set tstep=10n
end
tran $tstep 17u
let last = time[length(time)-1]
echo "end_us = $&last"
.endc
.end
