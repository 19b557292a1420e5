Regulate control flow on a behavioural loop with a known trip point
* The stand-in charges the tank by q in the charge window after each CLK
* rising edge that finds VOUT below the tap node plus offset, under the probe
* names of the analog top, so that the regulate bench's control section runs
* in a second.
.param vdd=3.3 code=7 q=1m offset=0 t_handover=10u load_step=1
.param tap_v={code * 3.0 / 16}
.param node_error=0.8m tap_node={tap_v + node_error}
.param t_rst=2u

.csparam code={code}
.csparam fast_high=0
.csparam vin_half={vdd / 2}
.csparam t_release={t_rst}
.csparam wait_cal={t_rst + 40u}
.csparam wait_100u={10.5m * 1u / 100u}
.csparam wait_1m={10.5m * 1u / 1m}
.csparam tail_after=20u
.csparam tail_events=3
.csparam load_step={load_step}

vvin vin_node 0 {vdd}
vsense_core vin_node vin 0
rcore vin 0 1meg
vvddl vddl_node 0 1.2
vsense_vddl vddl_node vddl 0
rvddl vddl 0 1meg
vclk clk 0 pulse(0 1.2 0.25u 2n 2n 248n 500n)

.subckt loop_sense clk vout vin fire
vt7 t7 0 {tap_node}
vregen regen_h 0 pwl(0 1m {t_handover} 1m {t_handover + 2n} {vdd})
bneed need 0 v = v(vout) < v(t7) + {offset} ? 1 : 0
abridge [need clk regen_h] [d_need d_clk d_regen] to_logic
aflop d_need d_clk d_zero d_zero d_low d_lowb flop
azero d_zero zero
aclkb d_clk d_clkb inverter
agate [d_low d_clkb d_regen] d_fire gate
aout [d_fire] [fire] to_analog
.model to_logic adc_bridge in_low=0.5 in_high=0.5
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model flop d_dff
.model zero d_pulldown
.model inverter d_inverter
.model gate d_and
.ends

.subckt loop_ana clk vout vin
xsense clk vout vin fire loop_sense
bcharge 0 vout i = v(fire) > {vdd / 2} ? {q * 1u / 250n} : 0
.ends

xana clk vout vin loop_ana
resr vout tank 20m
ctank tank 0 1u
.ic v(tank)={tap_v + q / 2} v(vout)={tap_v + q / 2}
iload vout 0 pwl(0 0 1 0)

.save v(vout) v(xana.fire) v(xana.xsense.regen_h) i(vsense_core) i(vsense_vddl)

.control
set wr_singlescale
set wr_vecnames
.include ../../benches/follow.inc
.endc
.end
