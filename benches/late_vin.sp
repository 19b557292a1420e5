Armquant late VIN: VIN ramps from 0 V, reset is released on arrival, then calibration and a bisection of the trip point
.param vdd=3.3 vddl=1.2 code=14
.include harness.inc
.param vin_start=0 t_vin=1u t_vin_ramp=50u t_rst=52u

* VOUT held by a stiff source at the tap
.param tap_v={code * 3.0 / 16}
vstiff stiff 0 dc {tap_v}
rstiff_source stiff vout 1

.control
let t_release = 52e-6
let t_limit = 91e-6
.include bisect.inc
.endc
.end
