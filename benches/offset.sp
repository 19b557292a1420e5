Armquant offset: calibration with a stiff VOUT, then a bisection of the trip point
.param vdd=3.3 vddl=1.2 code=14
.include harness.inc
.param t_rst=1u

* VOUT held by a stiff source at the tap, as the tank holds it in regulation
.param tap_v={code * 3.0 / 16}
vstiff stiff 0 dc {tap_v}
rstiff_source stiff vout 1

.control
let t_release = 1e-6
let t_limit = 40e-6
.include bisect.inc
.endc
.end
