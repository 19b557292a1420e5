Armquant regulate: calibration, 100 uA until the second charge event, step to 1 mA, recovery
.param vdd=3.3 vddl=1.2 code=7
.include harness.inc
.param tap_v={code * 3.0 / 16}

* Largest trim LSB at each supply (trim bench, codes 1, 7, 8 and 14)
.param lsb_est={vdd > 3.5 ? 1.1m : (vdd > 3.2 ? 1.3m : 1.5m)}

* The code-7 rows need only the 100 uA error, so those runs end there.
.param load_step={code == 7 ? 0 : 1}

* A rail that droops by the largest quantum of the specification plus the
* 5 mV error limit without a charge has failed, so each wait for a charge
* event ends there.
.param q_max=5.5m
.param wait_droop={q_max + 5m}
.param tail_after=20u tail_events=3

* Calibration takes at most 40 cycles (20 us) after reset release
.param wait_cal={t_rst + 24u}

.csparam code={code}
.csparam vin_half={vdd / 2}
.csparam t_release={t_rst}
.csparam wait_cal={wait_cal}
.csparam wait_100u={wait_droop * 1u / 100u}
.csparam wait_1m={wait_droop * 1u / 1m}
.csparam tail_after={tail_after}
.csparam tail_events={tail_events}
.csparam load_step={load_step}

* KLU solves every regulate deck. Counted on whole decks it ran them 17 %
* to 25 % faster than Sparse, and on the present netlist it finished all
* twelve, the code-7 decks at ss_cold and ff_cold among them, where it had
* stopped on earlier netlists (design notes, KLU counted on whole decks;
* Regulate decks at ff_cold on the harness's setting). It is set before the first analysis
* builds the matrix.

* Analog top
xana vref vout vin vins vddl 0 clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5
+ rng0 rng1 seg0 seg1 seg2 seg3 seg4 cal hlu hld seln selp regen dec_l echo_l armquant_ana

* External tank, preset just above the highest trip point that the
* residual (half an LSB) and the kick difference (0.3 mV) allow about the
* ladder tap, which sits below the ideal tap by its share of the drop on the
* reference's 50 ohm (16 units of 5 kOhm). A preset below the trip point
* charges at once and costs a whole limit cycle before the first counted
* event.
.param tap_node={tap_v * 80e3 / (80e3 + 50)}
.param preset={tap_node + lsb_est / 2 + 0.3m}
resr vout tank 20m
ctank tank 0 1u
.ic v(tank)={preset} v(vout)={preset}

* Load, idle through calibration so that the preset holds. The control
* section rewrites the breakpoints once regulation starts and at the step.
iload vout 0 pwl(0 0 1 0)

.save v(vout) v(xana.fire) v(xana.xsense.regen_h) i(vsense_core) i(vsense_vddl)

.control
set wr_singlescale
set wr_vecnames
option klu
echo "linear solver: KLU"
.include follow.inc
.endc
.end
