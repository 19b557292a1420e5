* Whole-circuit harness: supplies, reference, clock, reset, code and controller

* Whole-circuit solver settings, after the sign-off header so they win
* PSP103 has no voltage limiting, and a long first step into a CLK edge or
* into a latch's regeneration lets the Newton iterates run away to NaN.
* trtol 0.25 keeps those steps short, and reltol 1e-3 pays for it; the
* counted runs are in the design notes (Whole circuit).
.option reltol=1e-3 trtol=0.25

* Fast process at 3.6 V (ff_cold) once stopped at that setting; step.inc,
* included by the offset, safety, late_vin and VIN step control sections
* before their transients, sets reltol 1e-4 and trtol 1 there (design notes,
* Stops at ff_cold after the handover). The regulate decks finished at
* ff_cold on the setting above and take it there too (follow.inc).
.csparam fast_high={vdd > 3.5 && vddl > 1.3 ? 1 : 0}

* Timing defaults; a deck's own later .param lines win
.param t_rst=2u vin_start={vdd} t_vin=1n t_vin_ramp=1n
.param t_vddl_fall=1 vddl_end=0
.param clk_pulses=0

* VIN, split so that the switch channel is measured apart from the rest
vvin vin_src 0 pwl(0 {vin_start} {t_vin} {vin_start} {t_vin + t_vin_ramp} {vdd})
rvin_source vin_src vin_node 0.2
vsense_core vin_node vin 0
vsense_switch vin_node vins 0

* Logic supply
vvddl vddl_src 0 pwl(0 {vddl} {t_vddl_fall} {vddl} {t_vddl_fall + 2u} {vddl_end})
rvddl_source vddl_src vddl_node 0.2
vsense_vddl vddl_node vddl 0

* Bench reference, 3.0 V through its output impedance
vvref vref_src 0 3.0
rvref_source vref_src vref 50

* Clock, reset and code through series resistors into kit buffers
vclk clk_src 0 pulse(0 {vddl} 0.25u 2n 2n 248n 500n {clk_pulses})
rclk_source clk_src clk_in 100
xclk_buf clk clk_in vddl 0 sg13g2_buf_4
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + 2n} {vddl})
rrst_source rst_src rst_in 1k
xrst_buf rst_n rst_in vddl 0 sg13g2_buf_1
vcode3 code3_src 0 {vddl * floor(code / 8)}
vcode2 code2_src 0 {vddl * (floor(code / 4) - 2 * floor(code / 8))}
vcode1 code1_src 0 {vddl * (floor(code / 2) - 2 * floor(code / 4))}
vcode0 code0_src 0 {vddl * (code - 2 * floor(code / 2))}
rcode3_source code3_src code3_in 1k
rcode2_source code2_src code2_in 1k
rcode1_source code1_src code1_in 1k
rcode0_source code0_src code0_in 1k
xcode3_buf code3 code3_in vddl 0 sg13g2_buf_1
xcode2_buf code2 code2_in vddl 0 sg13g2_buf_1
xcode1_buf code1 code1_in vddl 0 sg13g2_buf_1
xcode0_buf code0 code0_in vddl 0 sg13g2_buf_1

* Controller in Icarus
.model ctrl_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/armquant_ctrl.vvp"]
.model to_logic adc_bridge in_low={vddl / 2} in_high={vddl / 2}
.model from_logic dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n
ain [clk rst_n code3 code2 code1 code0 dec_l echo_l] [d_clk d_rst_n d_code3 d_code2 d_code1 d_code0 d_dec d_echo] to_logic
actrl [d_clk d_rst_n d_code3 d_code2 d_code1 d_code0 d_dec d_echo]
+ [d_tap3 d_tap2 d_tap1 d_tap0 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rng1 d_rng0
+ d_seg4 d_seg3 d_seg2 d_seg1 d_seg0 d_cal d_hlu d_hld d_seln d_selp d_regen] ctrl_logic
* No output buffers: each level shifter's input stage is already a kit inverter.
aout [d_tap3 d_tap2 d_tap1 d_tap0 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_rng1 d_rng0
+ d_seg4 d_seg3 d_seg2 d_seg1 d_seg0 d_cal d_hlu d_hld d_seln d_selp d_regen]
+ [tap3 tap2 tap1 tap0 trim5 trim4 trim3 trim2 trim1 trim0 rng1 rng0
+ seg4 seg3 seg2 seg1 seg0 cal hlu hld seln selp regen] from_logic

* Analog tops, instantiated by each deck
.include ../spice/lshift_single.spice
.include ../spice/armquant_sense.spice
.include ../spice/armquant_ana.spice
