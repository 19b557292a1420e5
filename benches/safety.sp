Armquant safety: the clock stops low (case 1) or VDDL falls before VIN (case 2) while regulating at 1 mA
.param vdd=3.3 vddl=1.2 code=7 case=1
.include harness.inc
.param tap_v={code * 3.0 / 16}

* Calibration hands over at about 21.5 us. The clock's last rising edge is
* at 29.25 us, so it stays low from 29.5 us.
.param t_stop=29.5u
.param clk_pulses={case == 1 ? 59 : 0}
.param t_vddl_fall={case == 2 ? t_stop : 1}

* Analog top
xana vref vout vin vins vddl 0 clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5
+ rng0 rng1 seg0 seg1 seg2 seg3 seg4 cal hlu hld seln selp regen dec_l echo_l armquant_ana

* External tank, preset by the droop of calibration; 1 mA from the start of
* regulation makes a charging decision likely at the stop.
resr vout tank 20m
ctank tank 0 1u
.ic v(tank)={tap_v + 2.2m} v(vout)={tap_v + 2.2m}
iload vout 0 pwl(0 100u 22u 100u 22.1u 1m)

.save v(vout) v(xana.fire)

.tran 10n 35u
.meas tran t_stop param='t_stop'
.meas tran vin_v param='vdd'

.control
set wr_singlescale
set wr_vecnames
option klu
echo "linear solver: KLU"
.include step.inc
run
wrdata safety.dat v(vout) v(xana.fire)
.endc
.end
