Armquant regulate: calibration, 100 uA until the second charge event, step to 1 mA, recovery
.param vdd=3.3 vddl=1.2 code=7
.include harness.inc
.param tap_v={code * 3.0 / 16}

* Largest quantum expected at each supply (quantum bench, all codes)
.param q_est={vdd > 3.5 ? 4.0m : (vdd > 3.2 ? 2.1m : 1.5m)}

* A rail that droops by the largest quantum of the specification plus the
* 5 mV error limit without a charge has failed, so each wait for a charge
* event ends there.
.param q_max=5.5m
.param wait_droop={q_max + 5m}
.param tail_after=20u tail_events=3

* Calibration takes up to 64 cycles (32 us) after reset release
.param wait_cal={t_rst + 40u}

.csparam code={code}
.csparam vin_half={vdd / 2}
.csparam t_release={t_rst}
.csparam wait_cal={wait_cal}
.csparam wait_100u={wait_droop * 1u / 100u}
.csparam wait_1m={wait_droop * 1u / 1m}
.csparam tail_after={tail_after}
.csparam tail_events={tail_events}

* Analog top
xana vref vout vin vins vddl 0 clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5
+ rng0 rng1 seg0 seg1 seg2 seg3 seg4 cal hlu hld seln selp regen dec_l echo_l armquant_ana

* External tank, preset half a quantum above the tap
resr vout tank 20m
ctank tank 0 1u
.ic v(tank)={tap_v + q_est / 2} v(vout)={tap_v + q_est / 2}

* Load, idle through calibration so that the preset holds. The control
* section rewrites the breakpoints once regulation starts and at the step.
iload vout 0 pwl(0 0 1 0)

.save v(vout) v(xana.fire) v(xana.xsense.regen_h) i(vsense_core) i(vsense_vddl)

.control
set wr_singlescale
set wr_vecnames
.include follow.inc
.endc
.end
