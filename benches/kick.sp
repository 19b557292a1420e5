Armquant kick: held input difference at the decision, calibration against regulation
.param vdd=3.3 vddl=1.2 code=7
.param trim=32

* range select per code, same table as the controller
.param rgsel={code<=1 ? 0 : code<=2 ? 1 : code<=7 ? 2 : code<=10 ? 3 : code<=11 ? 2 : code<=13 ? 1 : 0}
.param bn={code>=8 ? 1 : 0}

.include ../spice/lshift_single.spice
.include ../spice/armquant_sense.spice

* supplies
vvin vin_src 0 {vdd}
rvin_source vin_src vin 0.2
vvddl vddl_src 0 {vddl}
rvddl_source vddl_src vddl 0.2

* 3.0 V reference through its output impedance
vvref vref_src 0 3.0
rvref_source vref_src vref 50

* VOUT, set to the tap by the control block, through the tank's ESR
vvout vout_src 0 {code/16*3.0}
rtank vout_src vout 0.02

* 2 MHz clock through a kit buffer, rising edges at 0.25 us + k x 0.5 us
vclk clk_src 0 pulse(0 {vddl} 0.25u 2n 2n 248n 500n)
rclk_source clk_src clk_in 100
xclk_buf clk clk_in vddl 0 sg13g2_buf_4

* static controls at VDDL level, into the level shifters of the sense path
.param b0={trim-2*floor(trim/2)} b1={floor(trim/2)-2*floor(trim/4)} b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)-2*floor(trim/16)} b4={floor(trim/16)-2*floor(trim/32)} b5={floor(trim/32)-2*floor(trim/64)}
.param r0={rgsel-2*floor(rgsel/2)} r1={floor(rgsel/2)}
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)}
.param c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)-2*floor(code/16)}
vtap0 tap0_src 0 {vddl*c0}
vtap1 tap1_src 0 {vddl*c1}
vtap2 tap2_src 0 {vddl*c2}
vtap3 tap3_src 0 {vddl*c3}
vtr0 trim0_src 0 {vddl*b0}
vtr1 trim1_src 0 {vddl*b1}
vtr2 trim2_src 0 {vddl*b2}
vtr3 trim3_src 0 {vddl*b3}
vtr4 trim4_src 0 {vddl*b4}
vtr5 trim5_src 0 {vddl*b5}
vrg0 rng0_src 0 {vddl*r0}
vrg1 rng1_src 0 {vddl*r1}
vseln seln_src 0 {vddl*bn}
vselp selp_src 0 {vddl*(1-bn)}
vcal cal_src 0 {vddl}
vregen regen_src 0 0
vhalf half_src 0 0
xrtap0 tap0_src tap0 0 rppd w=0.5u l=4u
xrtap1 tap1_src tap1 0 rppd w=0.5u l=4u
xrtap2 tap2_src tap2 0 rppd w=0.5u l=4u
xrtap3 tap3_src tap3 0 rppd w=0.5u l=4u
xrtr0 trim0_src trim0 0 rppd w=0.5u l=4u
xrtr1 trim1_src trim1 0 rppd w=0.5u l=4u
xrtr2 trim2_src trim2 0 rppd w=0.5u l=4u
xrtr3 trim3_src trim3 0 rppd w=0.5u l=4u
xrtr4 trim4_src trim4 0 rppd w=0.5u l=4u
xrtr5 trim5_src trim5 0 rppd w=0.5u l=4u
xrrg0 rng0_src rng0 0 rppd w=0.5u l=4u
xrrg1 rng1_src rng1 0 rppd w=0.5u l=4u
xrseln seln_src seln 0 rppd w=0.5u l=4u
xrselp selp_src selp 0 rppd w=0.5u l=4u
xrcal cal_src cal 0 rppd w=0.5u l=4u
xrregen regen_src regen 0 rppd w=0.5u l=4u
* Both half-LSB elements stay out in both modes, so the two runs differ in the input path only.
xrhalf half_src half 0 rppd w=0.5u l=4u

xsense vref vout vin vddl 0 clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5 rng0 rng1
+ cal half half seln selp regen dec_l echo_l fire armquant_sense

* loads: superbuf on fire, controller inputs on the returns
xbuf fire gate vin 0 superbuf
cstandin_gates gate 0 60f ; stand-in for the pswitch NAND2 inputs
cstandin_dec_l dec_l 0 3f ; stand-in for the controller input
cstandin_echo_l echo_l 0 3f ; stand-in for the controller input

* wire estimates at the bench's own nets
cwire_clk clk 0 10f
cwire_clk_in clk_in 0 2f

* code as a node voltage, for the control block
vcode code_probe 0 {code}
rcode code_probe 0 1meg

.save v(xsense.xcore.vtap) v(xsense.xcore.vfb) v(xsense.vtree) v(vout) v(code_probe)
+ v(xsense.xcore.nfb) v(xsense.xcore.ntap) v(xsense.xcore.pfb) v(xsense.xcore.ptap) v(vin) v(vddl)

* Four cycles per mode. The held difference is read where the active latch's outputs
* are 20 mV apart after the fourth CLK rising edge, and 2 ns before that edge.
* Read later, it carries the regeneration's own differential kick (about 0.2 mV at
* 0.5 V apart), whose sign follows the decision and so can flip between the two modes.
.control
let vt = 0
let vddl_v = 0
let code_v = 0
let cal_diff_mv = 0
let reg_diff_mv = 0
let cal_track_mv = 0
let reg_track_mv = 0
let kick_mv = 0
op
let vt = v(xsense.vtree)
let vddl_v = v(vddl)
let code_v = v(code_probe)
destroy all

* VOUT sits exactly on the tree's operating point, so only the kicks and the switch charge differ
alter vvout dc = $&vt

* Both transients step at most 1 ns. At 0.1 ns the bench read the same
* kick difference to 0.1 uV at code 1 and 6 uV at code 14 in three times
* the CPU of 0.5 ns, and 1 ns read 0.5 ns's to 0.04 uV at code 14, tt, in
* 0.7 times its CPU (design notes, Kick bench step).

* calibration: cal high, regen low
tran 1n 1.85u
if code_v > 7.5
  let sep = abs(v(xsense.xcore.nfb) - v(xsense.xcore.ntap))
else
  let sep = abs(v(xsense.xcore.pfb) - v(xsense.xcore.ptap))
end
let diff = v(xsense.xcore.vtap) - v(xsense.xcore.vfb)
meas tran t_cal when sep=0.02 rise=1 from=1.752e-6
meas tran d_cal find diff at=t_cal
meas tran d_cal_track find diff at=1.748e-6
let cal_diff_mv = d_cal * 1000
let cal_track_mv = d_cal_track * 1000
destroy all

* regulation: cal low, regen high, VOUT at the tap
alter vcal dc = 0
alter vregen dc = $&vddl_v
tran 1n 1.85u
if code_v > 7.5
  let sep = abs(v(xsense.xcore.nfb) - v(xsense.xcore.ntap))
else
  let sep = abs(v(xsense.xcore.pfb) - v(xsense.xcore.ptap))
end
let diff = v(xsense.xcore.vtap) - v(xsense.xcore.vfb)
meas tran t_reg when sep=0.02 rise=1 from=1.752e-6
meas tran d_reg find diff at=t_reg
meas tran d_reg_track find diff at=1.748e-6
let reg_diff_mv = d_reg * 1000
let reg_track_mv = d_reg_track * 1000

let kick_mv = abs(reg_diff_mv - cal_diff_mv)
echo "cal_diff_mv = $&cal_diff_mv"
echo "reg_diff_mv = $&reg_diff_mv"
echo "cal_track_mv = $&cal_track_mv"
echo "reg_track_mv = $&reg_track_mv"
echo "kick_mv = $&kick_mv"
.endc
.end
