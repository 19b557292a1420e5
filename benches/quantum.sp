Armquant quantum: one charge window into the tank at the tap voltage
.param vdd=3.3 vddl=1.2 code=7

* segment table, one 5-bit word per code (en4..en0), codes 0 and 15 off
* The controller carries the same table, so change both together.
.param segments = {code==1 ? 12 : code==2 ? 12 : code==3 ? 12 : code==4 ? 13 : code==5 ? 13 :
+ code==6 ? 13 : code==7 ? 13 : code==8 ? 14 : code==9 ? 14 : code==10 ? 15 :
+ code==11 ? 16 : code==12 ? 18 : code==13 ? 21 : code==14 ? 26 : 0}
.param en0 = {segments - 2*floor(segments/2)}
.param en1 = {floor(segments/2) - 2*floor(segments/4)}
.param en2 = {floor(segments/4) - 2*floor(segments/8)}
.param en3 = {floor(segments/8) - 2*floor(segments/16)}
.param en4 = {floor(segments/16) - 2*floor(segments/32)}
.param vtap = {code*3.0/16}
.csparam en0={en0} en1={en1} en2={en2} en3={en3} en4={en4} vdd={vdd}

.include ../spice/superbuf.spice
.include ../spice/pswitch.spice

* VIN through the supply impedance, split to count the gate drive apart
vsupply vsource 0 {vdd}
rsupply_impedance vsource vpin 2
vsense_vin vpin vin 0
vsense_vins vpin vins 0

* fire from a stand-in for vsacore's AND2 output stage
vpulse fire_src 0 pulse(0 {vdd} 100n 2n 2n 245n 1)
rsource_fire fire_src fire_gate 1k
xstandin_p fire_b fire_gate vpin vpin sg13_hv_pmos w=2u l=0.45u
xstandin_n fire_b fire_gate 0 0 sg13_hv_nmos w=1u l=0.45u
xstandin_pi fire fire_b vpin vpin sg13_hv_pmos w=2u l=0.45u
xstandin_ni fire fire_b 0 0 sg13_hv_nmos w=1u l=0.45u

* static segment enables, as from the level shifters
ven0 en0_src 0 {en0*vdd}
ven1 en1_src 0 {en1*vdd}
ven2 en2_src 0 {en2*vdd}
ven3 en3_src 0 {en3*vdd}
ven4 en4_src 0 {en4*vdd}
rsource_en0 en0_src en0 1k
rsource_en1 en1_src en1 1k
rsource_en2 en2_src en2 1k
rsource_en3 en3_src en3 1k
rsource_en4 en4_src en4 1k

* blocks under test
xbuf fire sfire vin 0 superbuf
xswitch sfire en0 en1 en2 en3 en4 vout vins vin 0 pswitch

* external tank, 1 uF with 20 mOhm ESR, no load
rtank_esr vout tank 20m
ctank_external tank 0 1u
.ic v(tank)={vtap} v(vout)={vtap}

.tran 0.5n 800n
.save v(tank) v(vout) v(fire) v(xswitch.g0) v(xswitch.g1) v(xswitch.g2) v(xswitch.g3) v(xswitch.g4) i(vsense_vin) i(vsense_vins)

.control
run

* tank step, on the capacitor itself so the ESR drop is left out
meas tran tank_start_v find v(tank) at=90n
meas tran tank_end_v find v(tank) at=750n
let step = (tank_end_v - tank_start_v)*1000
echo "step_mv = $&step"

* buffer delay to the slowest enabled gate
* Disabled gates are scaled to 0 V so they never win the running maximum.
let g0 = v(xswitch.g0)*en0
let g1 = v(xswitch.g1)*en1
let g2 = v(xswitch.g2)*en2
let g3 = v(xswitch.g3)*en3
let g4 = v(xswitch.g4)*en4
let m01 = (g0 + g1 + abs(g0 - g1))/2
let m23 = (g2 + g3 + abs(g2 - g3))/2
let m03 = (m01 + m23 + abs(m01 - m23))/2
let gslow = (m03 + g4 + abs(m03 - g4))/2
let half = vdd/2
meas tran fire_rise_s when v(fire)=half rise=1
meas tran gate_fall_s when gslow=half fall=1
let delay = (gate_fall_s - fire_rise_s)*1e9
echo "sbuf_delay_ns = $&delay"

* VIN charge per fire, gate drive and switch apart
meas tran gate_charge_c integ i(vsense_vin) from=50n to=750n
meas tran switch_charge_c integ i(vsense_vins) from=50n to=750n
let gate_pc = gate_charge_c*1e12
let switch_nc = switch_charge_c*1e9
echo "gate_charge_pc = $&gate_pc"
echo "switch_charge_nc = $&switch_nc"

* idle current with fire low
meas tran idle_vin_a find i(vsense_vin) at=90n
meas tran idle_vins_a find i(vsense_vins) at=90n
let idle_na = abs(idle_vin_a + idle_vins_a)*1e9
echo "idle_na = $&idle_na"
.endc
.end
