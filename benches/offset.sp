Armquant offset: calibration of the sense path with VOUT held at the tap, then a bisection of the trip point
.param vdd=3.3 vddl=1.2 code=14
.include harness.inc

* KLU solves this deck's matrix, as it does every whole-circuit deck of the
* sign-off. Counted on whole decks, it ran the offset decks about 15 % and
* the late_vin deck about 26 % faster than Sparse (design notes, KLU counted
* on whole decks).
.options klu
.param t_rst=1u
.param tap_v={code * 3.0 / 16}

* Calibration takes at most 40 cycles (20 us) after reset release
.param wait_cal={t_rst + 24u}

.csparam code={code}
.csparam vin_half={vdd / 2}
.csparam t_release={t_rst}
.csparam wait_cal={wait_cal}

* Sense path only. fire drives the buffer, and the buffer's output carries
* the switch's five NAND2 inputs and its wires, so the charge switch and its
* 8 mA never reach VOUT.
xsense vref vout vin vddl 0 clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5
+ rng0 rng1 cal hlu hld seln selp regen dec_l echo_l fire armquant_sense
xbuf fire gate vin 0 superbuf
cgate_load gate 0 40f

* VOUT held at the tap through the tank's ESR
vstiff stiff 0 dc {tap_v}
resr stiff vout 20m

.save v(vout) v(xsense.dec) v(xsense.regen_h)

.control
echo "linear solver: KLU"
.include bisect.inc
.endc
.end
