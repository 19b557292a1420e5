lshift: delay through a kit buffer and power-up level, both shifters
.param vdd=3.3 vddl=1.2 code=7
.include ../spice/lshift_single.spice

vin vin 0 {vdd}
vddl vddl 0 {vddl}

* stimulus through a kit buffer
vstim stim 0 pulse(0 {vddl} 1u 2n 2n 0.5u 1u)
rstim stim stim_r 1k
xbuf drive stim_r vddl 0 sg13g2_buf_1
xls drive out outb vddl vin 0 lshift

* output loads, stand-ins for about 20 fF of hv gates each
xloadn1 0 out 0 0 sg13_hv_nmos w=2u l=0.45u
xloadp1 vin out vin vin sg13_hv_pmos w=4u l=0.45u
cwire_out out 0 5f
xloadn2 0 outb 0 0 sg13_hv_nmos w=2u l=0.45u
xloadp2 vin outb vin vin sg13_hv_pmos w=4u l=0.45u
cwire_outb outb 0 5f

* return path through dshift into a kit inverter
xds out back vddl 0 dshift
xback back_b back vddl 0 sg13g2_inv_1
cwire_back back 0 5f

* power-up with in held low, VDDL present
vramp vramp 0 pwl(0 0 20u {vdd})
vlow low 0 0
rlow low low_r 1k
xbuf_up drive_up low_r vddl 0 sg13g2_buf_1
xls_up drive_up up upb vddl vramp 0 lshift
cwire_up up 0 20f
cwire_upb upb 0 20f

* power-up with VDDL absent
vnone none 0 0
xbuf_dead drive_dead low_r none 0 sg13g2_buf_1
xls_dead drive_dead dead deadb none vramp 0 lshift
cwire_dead dead 0 20f
cwire_deadb deadb 0 20f

* single-output shifter on its own VIN, loaded as seln_h, the heaviest single-output load
vin_single vin_single 0 {vdd}
rstim_single stim stim_single_r 1k
xbuf_single drive_single stim_single_r vddl 0 sg13g2_buf_1
xsingle drive_single single vddl vin_single 0 lshift_single
xloadn_single 0 single 0 0 sg13_hv_nmos w=2u l=0.45u
xloadp_single vin_single single vin_single vin_single sg13_hv_pmos w=4u l=0.45u
cwire_single single 0 5f

* single-output power-up, VDDL present and absent
rlow_single low low_single_r 1k
xbuf_single_up drive_single_up low_single_r vddl 0 sg13g2_buf_1
xsingle_up drive_single_up single_up vddl vramp 0 lshift_single
cwire_single_up single_up 0 20f
xbuf_single_dead drive_single_dead low_single_r none 0 sg13g2_buf_1
xsingle_dead drive_single_dead single_dead none vramp 0 lshift_single
cwire_single_dead single_dead 0 20f

.tran 0.2n 25u
.save v(drive) v(back) v(out) v(outb) v(up) v(upb) v(dead) v(deadb) v(vramp) i(vin)
.save v(drive_single) v(single) v(single_up) v(single_dead) i(vin_single)

.meas tran rise_s trig v(drive) val='vddl/2' rise=1 targ v(out) val='vdd/2' rise=1
.meas tran fall_s trig v(drive) val='vddl/2' fall=1 targ v(out) val='vdd/2' fall=1
.meas tran ls_rise_ns param='1e9*rise_s'
.meas tran ls_fall_ns param='1e9*fall_s'
.meas tran ls_delay_ns param='max(ls_rise_ns, ls_fall_ns)'
.meas tran ds_rise_s trig v(out) val='vdd/2' rise=1 targ v(back) val='vddl/2' rise=1
.meas tran ds_fall_s trig v(out) val='vdd/2' fall=1 targ v(back) val='vddl/2' fall=1
.meas tran ds_delay_ns param='1e9*max(ds_rise_s, ds_fall_s)'
.meas tran iq avg i(vin) from=1.7u to=1.95u
.meas tran ls_static_na param='abs(iq)*1e9'
.meas tran up_v find v(up) at=24u
.meas tran dead_v find v(dead) at=24u
.meas tran deadb_v find v(deadb) at=24u
.meas tran ls_default param='up_v > vdd/2 ? 1 : 0'
.meas tran ls_default_novddl param='dead_v > vdd/2 ? 1 : 0'

.meas tran single_rise_s trig v(drive_single) val='vddl/2' rise=1 targ v(single) val='vdd/2' rise=1
.meas tran single_fall_s trig v(drive_single) val='vddl/2' fall=1 targ v(single) val='vdd/2' fall=1
.meas tran single_rise_ns param='1e9*single_rise_s'
.meas tran single_fall_ns param='1e9*single_fall_s'
.meas tran single_delay_ns param='max(single_rise_ns, single_fall_ns)'
.meas tran iq_single avg i(vin_single) from=1.7u to=1.95u
.meas tran single_static_na param='abs(iq_single)*1e9'
.meas tran single_up_v find v(single_up) at=24u
.meas tran single_dead_v find v(single_dead) at=24u
.meas tran single_default param='single_up_v > vdd/2 ? 1 : 0'
.meas tran single_default_novddl param='single_dead_v > vdd/2 ? 1 : 0'
.end
