VIN step bisections on a behavioural sense path whose trip point follows VIN
* The stand-in latches VOUT against the tap node plus an offset that moves
* by slope per volt of VIN above 3.0 V, under the probe names of the sense top.
.param vdd=3.3 code=7 offset=1.3m slope=10m t_handover=20u
.param vin_start=3.0 vin_end=3.6 t_vin_ramp=3u t_settle=1u
.param t_rst=1u
.param tap_v={code * 3.0 / 16}
.param wait_cal={t_rst + 24u}
.param t_vin={wait_cal + 6u}

.csparam code={code}
.csparam fast_high=0
.csparam vin_start={vin_start}
.csparam vin_end={vin_end}
.csparam t_vin={t_vin}
.csparam t_vin_ramp={t_vin_ramp}
.csparam t_settle={t_settle}
.csparam t_release={t_rst}
.csparam wait_cal={wait_cal}

vvin vin_src 0 pwl(0 {vin_start} {t_vin} {vin_start} {t_vin + t_vin_ramp} {vdd})
rvin_source vin_src vin 0.2
cvin vin 0 1n
vclk clk 0 pulse(0 1.2 0.25u 2n 2n 248n 500n)

.subckt stand_in clk vout vin
vt7 t7 0 {tap_v + 0.8m}
vregen regen_h 0 pwl(0 1m {t_handover} 1m {t_handover + 2n} {vdd})
blow low 0 v = v(vout) < v(t7) + {offset} + {slope} * (v(vin) - 3.0) ? 1 : 0
abridge [low clk] [d_low d_clk] to_logic
aflop d_low d_clk d_zero d_zero d_dec d_decb flop
azero d_zero zero
aout [d_dec] [dec] to_analog
.model to_logic adc_bridge in_low=0.5 in_high=0.5
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model flop d_dff
.model zero d_pulldown
.ends

xsense clk vout vin stand_in
vstiff stiff 0 dc {tap_v}
resr stiff vout 20m

.save v(vout) v(vin) v(xsense.dec) v(xsense.regen_h)

.control
.include ../../benches/vin_step.inc
.endc
.end
