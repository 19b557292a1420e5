Armquant VIN step: calibration at 3.0 V, a bisection of the trip point, VIN stepped to 3.6 V, and a second bisection with the trim unchanged
.param vdd=3.3 vddl=1.2 code=7
.include harness.inc
.param t_rst=1u
.param tap_v={code * 3.0 / 16}

* Calibration takes at most 40 cycles (20 us) after reset release
.param wait_cal={t_rst + 24u}

* VIN in range from the start; the step follows the latest end of the first search
.param vin_start=3.0 vin_end=3.6
.param t_vin={wait_cal + 6u} t_vin_ramp=3u t_settle=1u

.csparam code={code}
.csparam vin_start={vin_start}
.csparam vin_end={vin_end}
.csparam t_vin={t_vin}
.csparam t_vin_ramp={t_vin_ramp}
.csparam t_settle={t_settle}
.csparam t_release={t_rst}
.csparam wait_cal={wait_cal}

* Sense path only, loaded as in the offset bench
xsense vref vout vin vddl 0 clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5
+ rng0 rng1 cal hlu hld seln selp regen dec_l echo_l fire armquant_sense
xbuf fire gate vin 0 superbuf
cgate_load gate 0 40f

* VOUT held at the tap through the tank's ESR
vstiff stiff 0 dc {tap_v}
resr stiff vout 20m

.save v(vout) v(vin) v(xsense.dec) v(xsense.regen_h)

.control
.include vin_step.inc
.endc
.end
