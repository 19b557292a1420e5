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

* tap-tree level 0 on both outputs, the heaviest lshift load
* One device stands for each group of eight 8u or 16u gates. Their channels sit on a tap
* behind the ladder's Thevenin resistance.
vtap tap_src 0 1.5
rtap tap_src tap 20k
xloadn1 tap out tap 0 sg13_hv_nmos w=64u l=0.45u
xloadp1 tap out tap vin sg13_hv_pmos w=128u l=0.45u
cwire_out out 0 10f
xloadn2 tap outb tap 0 sg13_hv_nmos w=64u l=0.45u
xloadp2 tap outb tap vin sg13_hv_pmos w=128u l=0.45u
cwire_outb outb 0 10f
cwire_tap tap 0 2f

* power-up with in held low, VDDL present
vramp vramp 0 pwl(0 0 20u {vdd})
vlow low 0 0
rlow low low_r 1k
xbuf_up drive_up low_r vddl 0 sg13g2_buf_1
xls_up drive_up up upb vddl vramp 0 lshift

* power-up with VDDL absent
vnone none 0 0
xbuf_dead drive_dead low_r none 0 sg13g2_buf_1
xls_dead drive_dead dead deadb none vramp 0 lshift

* power-up loads, the tap tree with the ladder unpowered
rtap_up tap_up 0 20k
cwire_tap_up tap_up 0 2f
xloadn_up tap_up up tap_up 0 sg13_hv_nmos w=64u l=0.45u
xloadp_up tap_up up tap_up vramp sg13_hv_pmos w=128u l=0.45u
cwire_up up 0 10f
xloadn_upb tap_up upb tap_up 0 sg13_hv_nmos w=64u l=0.45u
xloadp_upb tap_up upb tap_up vramp sg13_hv_pmos w=128u l=0.45u
cwire_upb upb 0 10f
xloadn_dead tap_up dead tap_up 0 sg13_hv_nmos w=64u l=0.45u
xloadp_dead tap_up dead tap_up vramp sg13_hv_pmos w=128u l=0.45u
cwire_dead dead 0 10f
xloadn_deadb tap_up deadb tap_up 0 sg13_hv_nmos w=64u l=0.45u
xloadp_deadb tap_up deadb tap_up vramp sg13_hv_pmos w=128u l=0.45u
cwire_deadb deadb 0 10f

* power-up with light loads, as on the trim lines
xbuf_lup drive_lup low_r vddl 0 sg13g2_buf_1
xls_lup drive_lup lup lupb vddl vramp 0 lshift
cwire_lup lup 0 5f
cwire_lupb lupb 0 5f
xbuf_ldead drive_ldead low_r none 0 sg13g2_buf_1
xls_ldead drive_ldead ldead ldeadb none vramp 0 lshift
cwire_ldead ldead 0 5f
cwire_ldeadb ldeadb 0 5f

* single-output shifter on its own VIN, loaded as seln_h, the heaviest single-output load
vin_single vin_single 0 {vdd}
rstim_single stim stim_single_r 1k
xbuf_single drive_single stim_single_r vddl 0 sg13g2_buf_1
xsingle drive_single single vddl vin_single 0 lshift_single
xloadn_single 0 single 0 0 sg13_hv_nmos w=3u l=0.45u
xloadp_single vin_single single vin_single vin_single sg13_hv_pmos w=3u l=0.45u
cwire_single single 0 5f

* return path through dshift into a kit inverter, fed as the clock echo is, by a small hv inverter
xnecho echo single 0 0 sg13_hv_nmos w=0.5u l=0.45u
xpecho echo single vin_single vin_single sg13_hv_pmos w=1u l=0.45u
cwire_echo echo 0 10f
xds echo back vddl 0 dshift
xback back_b back vddl 0 sg13g2_inv_1
cwire_back back 0 5f

* single-output power-up, VDDL present and absent
rlow_single low low_single_r 1k
xbuf_single_up drive_single_up low_single_r vddl 0 sg13g2_buf_1
xsingle_up drive_single_up single_up vddl vramp 0 lshift_single
cwire_single_up single_up 0 5f
xbuf_single_dead drive_single_dead low_single_r none 0 sg13g2_buf_1
xsingle_dead drive_single_dead single_dead none vramp 0 lshift_single
cwire_single_dead single_dead 0 5f

* A 1 ns step limit: the edges are stepped by the truncation error, and
* every figure read within 0.01 ns and 0.1 % of the 0.2 ns limit's at tt in
* a third of the CPU (design notes, Level shifter bench step).
.tran 1n 25u
.save v(drive) v(back) v(out) v(outb) v(up) v(upb) v(dead) v(deadb) v(lup) v(ldead) v(vramp) i(vin)
.save v(drive_single) v(single) v(echo) v(single_up) v(single_dead) i(vin_single)

* delays to mid-rail and settling to 90 %, both outputs
.meas tran rise_s trig v(drive) val='vddl/2' rise=1 targ v(out) val='vdd/2' rise=1
.meas tran fall_s trig v(drive) val='vddl/2' fall=1 targ v(out) val='vdd/2' fall=1
.meas tran riseb_s trig v(drive) val='vddl/2' fall=1 targ v(outb) val='vdd/2' rise=1
.meas tran fallb_s trig v(drive) val='vddl/2' rise=1 targ v(outb) val='vdd/2' fall=1
.meas tran ls_rise_ns param='1e9*rise_s'
.meas tran ls_fall_ns param='1e9*fall_s'
.meas tran ls_riseb_ns param='1e9*riseb_s'
.meas tran ls_fallb_ns param='1e9*fallb_s'
.meas tran ls_delay_ns param='max(max(ls_rise_ns, ls_fall_ns), max(ls_riseb_ns, ls_fallb_ns))'
.meas tran settle_rise_s trig v(drive) val='vddl/2' rise=1 targ v(out) val='0.9*vdd' rise=1
.meas tran settle_fall_s trig v(drive) val='vddl/2' fall=1 targ v(out) val='0.1*vdd' fall=1
.meas tran settle_riseb_s trig v(drive) val='vddl/2' fall=1 targ v(outb) val='0.9*vdd' rise=1
.meas tran settle_fallb_s trig v(drive) val='vddl/2' rise=1 targ v(outb) val='0.1*vdd' fall=1
.meas tran ls_settle_ns param='1e9*max(max(settle_rise_s, settle_fall_s), max(settle_riseb_s, settle_fallb_s))'
.meas tran ds_rise_s trig v(echo) val='vdd/2' rise=1 targ v(back) val='vddl/2' rise=1
.meas tran ds_fall_s trig v(echo) val='vdd/2' fall=1 targ v(back) val='vddl/2' fall=1
.meas tran ds_delay_ns param='1e9*max(ds_rise_s, ds_fall_s)'
.meas tran iq avg i(vin) from=1.7u to=1.95u
.meas tran ls_static_na param='abs(iq)*1e9'
.meas tran up_v find v(up) at=24u
.meas tran dead_v find v(dead) at=24u
.meas tran deadb_v find v(deadb) at=24u
.meas tran lup_v find v(lup) at=24u
.meas tran ldead_v find v(ldead) at=24u
.meas tran dead_peak_v max v(dead) from=0 to=25u
.meas tran ldead_peak_v max v(ldead) from=0 to=25u
.meas tran ls_default param='max(up_v, lup_v) > vdd/2 ? 1 : 0'
.meas tran ls_default_novddl param='max(dead_v, ldead_v) > vdd/2 ? 1 : 0'

.meas tran single_rise_s trig v(drive_single) val='vddl/2' rise=1 targ v(single) val='vdd/2' rise=1
.meas tran single_fall_s trig v(drive_single) val='vddl/2' fall=1 targ v(single) val='vdd/2' fall=1
.meas tran single_rise_ns param='1e9*single_rise_s'
.meas tran single_fall_ns param='1e9*single_fall_s'
.meas tran single_delay_ns param='max(single_rise_ns, single_fall_ns)'
.meas tran iq_single avg i(vin_single) from=1.7u to=1.95u
.meas tran single_static_na param='abs(iq_single)*1e9'
.meas tran single_up_v find v(single_up) at=24u
.meas tran single_dead_v find v(single_dead) at=24u
.meas tran single_dead_peak_v max v(single_dead) from=0 to=25u
.meas tran single_default param='single_up_v > vdd/2 ? 1 : 0'
.meas tran single_default_novddl param='single_dead_v > vdd/2 ? 1 : 0'
.end
