Armquant regulate: calibration, 100 uA, step to 1 mA, recovery
.param vdd=3.3 vddl=1.2 code=7
.include harness.inc
.param tap_v={code * 3.0 / 16}

* Regulation starts about 28 us after reset release. The 100 uA window must
* hold one whole limit cycle, q / 50 uV cycles, so it follows the largest
* quantum expected at each supply (quantum bench, all codes).
.param q_est={vdd > 3.5 ? 4.0m : (vdd > 3.2 ? 2.1m : 1.5m)}
.param t_regulate=30u
.param t_step={t_regulate + 1.15 * q_est / 50u * 0.5u + 2u}
.param t_end={t_step + 10u} tail_s=6u

* External tank, preset by the droop of calibration at 100 uA, so that the
* rail comes down to the trip point just as regulation starts.
resr vout tank 20m
ctank tank 0 1u
.ic v(tank)={tap_v + 2.9m} v(vout)={tap_v + 2.9m}

* Load
iload vout 0 pwl(0 100u {t_step} 100u {t_step + 100n} 1m)

.tran 10n {t_end}
.meas tran tap_v param='tap_v'
.meas tran t_regulate param='t_regulate'
.meas tran t_step param='t_step'
.meas tran t_end param='t_end'
.meas tran tail_s param='tail_s'
.meas tran vin_v param='vdd'

.control
set wr_singlescale
set wr_vecnames
run
wrdata regulate.dat v(vout) v(xana.fire) i(vsense_core) i(vsense_vddl)
.endc
.end
