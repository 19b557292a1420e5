phase: reset pulse, enables, vote and armed timing
.param vdd=3.3 vddl=1.2 code=7

vin vin 0 {vdd}
vphase vin_phase 0 {vdd}
vddl vddl 0 {vddl}

* eight 2 MHz cycles, then CLK stops low after its fall at 3.85 us
vclk clk_src 0 pwl(0 0
+ 0.100u 0 0.102u {vddl} 0.350u {vddl} 0.352u 0
+ 0.600u 0 0.602u {vddl} 0.850u {vddl} 0.852u 0
+ 1.100u 0 1.102u {vddl} 1.350u {vddl} 1.352u 0
+ 1.600u 0 1.602u {vddl} 1.850u {vddl} 1.852u 0
+ 2.100u 0 2.102u {vddl} 2.350u {vddl} 2.352u 0
+ 2.600u 0 2.602u {vddl} 2.850u {vddl} 2.852u 0
+ 3.100u 0 3.102u {vddl} 3.350u {vddl} 3.352u 0
+ 3.600u 0 3.602u {vddl} 3.850u {vddl} 3.852u 0
+ )
rclk clk_src clk_r 1k
xbufclk clk clk_r vddl 0 sg13g2_buf_1
cwire_clk_r clk_r 0 5f
cwire_clk clk 0 10f

* cal is high for the evaluation at 2.6 us, changing on CLK falls as the controller does
vcal cal_src 0 pwl(0 0 2.352u 0 2.354u {vddl} 2.852u {vddl} 2.854u 0)
rcal cal_src cal_r 1k
xbufcal cal_in cal_r vddl 0 sg13g2_buf_1
xlscal cal_in cal calb vddl vin 0 lshift

* regen and seln high, selp low, as for codes 8 to 14
vhigh high 0 {vddl}
vlow low 0 0
rhigh high high_r 1k
rlow low low_r 1k
xbufreg regen_in high_r vddl 0 sg13g2_buf_1
xlsreg regen_in regen regenb vddl vin 0 lshift
xbufseln seln_in high_r vddl 0 sg13g2_buf_1
xlsseln seln_in seln selnb vddl vin 0 lshift
xbufselp selp_in low_r vddl 0 sg13g2_buf_1
xlsselp selp_in selp selpb vddl vin 0 lshift

xphase clk cal regen seln selp lckn lckp samp sampb onn onp echo vddl vin_phase 0 phase

* second copy with the P latch selected, as for codes 1 to 7
xphasep clk cal regen selp seln p_lckn p_lckp p_samp p_sampb p_onn p_onp p_echo vddl vin 0 phase
cstandin_p_lckn p_lckn 0 75f
cstandin_p_lckp p_lckp 0 75f
cstandin_p_onn p_onn 0 10f
cstandin_p_onp p_onp 0 10f
cstandin_p_samp p_samp 0 10f
cstandin_p_sampb p_sampb 0 18f
cstandin_p_echo p_echo 0 10f

* stand-ins for the latch clocks and the AND2 inputs in vsacore
cstandin_lckn lckn 0 75f
cstandin_lckp lckp 0 75f
cstandin_onn onn 0 10f
cstandin_onp onp 0 10f

* the two sample switches, real size, channels at mid-scale
vmid mid 0 1.5
xsw1n mid samp mid 0 sg13_hv_nmos w=2u l=0.45u
xsw1p mid sampb mid vin sg13_hv_pmos w=4u l=0.45u
xsw2n mid samp mid 0 sg13_hv_nmos w=2u l=0.45u
xsw2p mid sampb mid vin sg13_hv_pmos w=4u l=0.45u

* echo back to VDDL
xdsecho echo echo_l vddl 0 dshift
xinvecho echo_lb echo_l vddl 0 sg13g2_inv_1

.tran 1n 7u
.save v(p_lckn) v(p_lckp) v(p_samp) v(p_sampb) v(p_onn) v(p_onp) v(clk) v(lckn) v(lckp) v(samp) v(sampb) v(onn) v(onp) v(echo) v(echo_l) v(xphase.pb) v(xphase.armed) v(xphase.a) v(xphase.vote) i(vphase) v(vin)

* CLK rises at 0.1 us + k x 0.5 us and falls 0.25 us later
.control
run
let vh = v(vin)[0]/2
let vl = v(clk)[length(v(clk))-1]
meas tran vddl_v max v(clk) from=0.2u to=0.3u
let cl = vddl_v/2

* reset pulse of the third cycle
meas tran pb_fall when v(xphase.pb)=$&vh fall=3
meas tran pb_rise when v(xphase.pb)=$&vh rise=3
let pulse_ns = (pb_rise - pb_fall)*1e9

* edges of the third cycle against CLK
meas tran clk_rise when v(clk)=$&cl rise=3
meas tran clk_fall when v(clk)=$&cl fall=3
meas tran lckn_fall when v(lckn)=$&vh fall=1 from=1.05u
meas tran lckn_rise when v(lckn)=$&vh rise=1 from=1.05u
meas tran samp_fall when v(samp)=$&vh fall=1 from=1.05u
meas tran sampb_rise when v(sampb)=$&vh rise=1 from=1.05u
meas tran p_samp_fall when v(p_samp)=$&vh fall=1 from=1.05u
meas tran p_sampb_rise when v(p_sampb)=$&vh rise=1 from=1.05u
meas tran samp_rise when v(samp)=$&vh rise=1 from=1.2u
meas tran onn_fall when v(onn)=$&vh fall=1 from=1.05u
meas tran onn_rise when v(onn)=$&vh rise=1 from=1.2u
meas tran echo_rise when v(echo_l)=$&cl rise=1 from=1.05u
let lckn_fall_ns = (lckn_fall - clk_rise)*1e9
let lckn_rise_ns = (lckn_rise - clk_rise)*1e9
let samp_open = (samp_fall + sampb_rise + abs(samp_fall - sampb_rise))/2
let p_samp_open = (p_samp_fall + p_sampb_rise + abs(p_samp_fall - p_sampb_rise))/2
let samp_open_ns = (samp_open - clk_rise)*1e9
let samp_close_ns = (samp_rise - clk_fall)*1e9
let onn_off_ns = (onn_fall - clk_rise)*1e9
let onn_on_ns = (onn_rise - clk_fall)*1e9
let echo_ns = (echo_rise - clk_rise)*1e9

* onn during evaluation, third and fourth cycles
meas tran onn_eval3 max v(onn) from=$&lckn_rise to=$&clk_fall
let t4a = lckn_rise + 0.5u
let t4b = clk_fall + 0.5u
meas tran onn_eval4 max v(onn) from=$&t4a to=$&t4b
meas tran lckp_rise when v(p_lckp)=$&vh rise=1 from=1.05u
meas tran lckp_fall when v(p_lckp)=$&vh fall=1 from=1.05u
let lckp_rise_ns = (lckp_rise - clk_rise)*1e9
let lckp_fall_ns = (lckp_fall - clk_rise)*1e9

* both sample switches open before either latch clock moves
let lead_n = lckn_fall - samp_open
let lead_p = lckp_rise - p_samp_open
let samp_lead_ns = (lead_n + lead_p - abs(lead_n - lead_p))/2*1e9

meas tran onp_eval3 max v(p_onp) from=$&lckp_fall to=$&clk_fall
let t4c = lckp_fall + 0.5u
meas tran onp_eval4 max v(p_onp) from=$&t4c to=$&t4b
let high_n = (onn_eval3 + onn_eval4 + abs(onn_eval3 - onn_eval4))/2
let high_p = (onp_eval3 + onp_eval4 + abs(onp_eval3 - onp_eval4))/2
let onn_high_max_v = (high_n + high_p + abs(high_n - high_p))/2

* charge window after the evaluation made with cal high, and the one after it
meas tran onn_vote max v(onn) from=2.87u to=3.1u
meas tran onn_after max v(onn) from=3.37u to=3.6u
let vote_onn_max_v = onn_vote
let after_vote_onn_v = onn_after

* idle latch held in precharge, its ON off
meas tran lckp_min min v(lckp) from=0.05u to=7u
meas tran lckn_max max v(p_lckn) from=0.05u to=7u
meas tran onp_max max v(onp) from=0.05u to=7u
meas tran onn_max max v(p_onn) from=0.05u to=7u
let lckp_idle_min_v = lckp_min
let lckn_idle_max_v = lckn_max
let idle_on_max_v = (onp_max + onn_max + abs(onp_max - onn_max))/2

* armed and onn after the clock stops low
meas tran armed_fall when v(xphase.armed)=$&vh fall=last
meas tran onn_last when v(onn)=$&vh fall=last
let armed_clear_us = (armed_fall - 3.852e-6)*1e6
let on_end_us = (onn_last - 3.852e-6)*1e6

* VIN charge of phase per cycle, cycles three and four
meas tran iphase avg i(vphase) from=1.1u to=2.1u
let q_vin_pc = abs(iphase)*0.5e-6*1e12

echo "pulse_ns = $&pulse_ns"
echo "lckn_fall_ns = $&lckn_fall_ns"
echo "lckn_rise_ns = $&lckn_rise_ns"
echo "samp_open_ns = $&samp_open_ns"
echo "samp_close_ns = $&samp_close_ns"
echo "samp_lead_ns = $&samp_lead_ns"
echo "onn_off_ns = $&onn_off_ns"
echo "onn_on_ns = $&onn_on_ns"
echo "echo_ns = $&echo_ns"
echo "onn_high_max_v = $&onn_high_max_v"
echo "vote_onn_max_v = $&vote_onn_max_v"
echo "after_vote_onn_v = $&after_vote_onn_v"
echo "lckp_idle_min_v = $&lckp_idle_min_v"
echo "lckp_rise_ns = $&lckp_rise_ns"
echo "lckp_fall_ns = $&lckp_fall_ns"
echo "lckn_idle_max_v = $&lckn_idle_max_v"
echo "idle_on_max_v = $&idle_on_max_v"
echo "armed_clear_us = $&armed_clear_us"
echo "on_end_us = $&on_end_us"
echo "q_vin_pc = $&q_vin_pc"
.endc
.end
