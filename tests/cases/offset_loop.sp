Offset bisection on a behavioural sense path with a known trip point
* The stand-in latches VOUT against the tap node plus a known offset at each
* CLK rising edge, under the probe names of the sense top.
.param vdd=3.3 code=14 offset=1.3m node_error=0.8m node_kick=0 t_handover=20u
.param t_rst=1u
.param tap_v={code * 3.0 / 16}

.csparam code={code}
.csparam fast_high=0
.csparam vin_half={vdd / 2}
.csparam t_release={t_rst}
.csparam wait_cal={t_rst + 40u}

vclk clk 0 pulse(0 1.2 0.25u 2n 2n 248n 500n)

.subckt stand_in clk vout
* node_kick lifts the tap node only around the handover
vt14 t14 0 pwl(0 {tap_v + node_error} {t_handover - 100n} {tap_v + node_error}
+ {t_handover - 99n} {tap_v + node_error + node_kick} {t_handover + 100n} {tap_v + node_error + node_kick}
+ {t_handover + 101n} {tap_v + node_error})
vregen regen_h 0 pwl(0 1m {t_handover} 1m {t_handover + 2n} {vdd})
blow low 0 v = v(vout) < v(t14) + {offset} ? 1 : 0
abridge [low clk] [d_low d_clk] to_logic
aflop d_low d_clk d_zero d_zero d_dec d_decb flop
azero d_zero zero
aout [d_dec] [dec] to_analog
.model to_logic adc_bridge in_low=0.5 in_high=0.5
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model flop d_dff
.model zero d_pulldown
.ends

xsense clk vout stand_in
vstiff stiff 0 dc {tap_v}
resr stiff vout 20m

.save v(vout) v(xsense.dec) v(xsense.regen_h)

.control
.include ../../benches/bisect.inc
.endc
.end
