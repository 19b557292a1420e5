phase_stop: phase clocked by a kit buffer, reproducer of the 'timestep too small' stop

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../spice/phase.spice
.temp 27
.option seed=1 method=gear reltol=1e-3

* supplies
vsup sup 0 3.3
rsup sup vin 0.2
vddl vddl 0 1.2

* 2 MHz clock with 2 ns edges, 40 rising edges from 0.1 us
vclk clk_src 0 pulse(0 1.2 0.1u 2n 2n 248n 500n)
rclk clk_src clk_in 100
xbufclk clk clk_in vddl 0 sg13g2_buf_4

* static controls at VIN level, as for codes 8 to 14
rcal cal 0 1k
rregen vin regen 1k
rseln vin seln 1k
rselp selp 0 1k

xphase clk cal regen seln selp lckn lckp samp sampb onn onp echo vddl vin 0 phase

* stand-ins for the comparator core
cstandin_lckn lckn 0 75f
cstandin_lckp lckp 0 75f
cstandin_onn onn 0 10f
cstandin_onp onp 0 10f
cstandin_echo echo 0 10f

* sample switches, real size, channels at mid-scale
rmid1 vin mid 10k
rmid2 mid 0 10k
xsw1n mid samp mid 0 sg13_hv_nmos w=4u l=0.45u
xsw1p mid sampb mid vin sg13_hv_pmos w=8u l=0.45u
xsw2n mid samp mid 0 sg13_hv_nmos w=4u l=0.45u
xsw2p mid sampb mid vin sg13_hv_pmos w=8u l=0.45u

.save v(clk) v(vin) v(xphase.pb) v(lckn) v(samp)

* Run with ngspice -n -b -D tmax=47n phase_stop.sp, and add -D reltol=..., -D trtol=... or -D chgtol=...
* to compare settings. Count stops over tmax 47n, 50n, 53n and 56n, since a stop moves with
* every change of step. There is no XSPICE device here, so trtol stays at 7 unless given.
.control
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
set num_threads=1
set norefvalue
if $?tmax
else
  set tmax=50n
end
if $?reltol
  option reltol=$reltol
end
if $?trtol
  option trtol=$trtol
end
if $?chgtol
  option chgtol=$chgtol
end
tran 1n 20u 0 $tmax
let last = time[length(time)-1]
let edges = floor((last - 0.1u)/0.5u) + 1
echo "end_us = $&last"
echo "edges = $&edges"
let points = length(time)
echo "points = $&points"
.endc
.end
