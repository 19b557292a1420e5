* Armquant model sweep: VIN charge of idle clock cycles on the sense path, run by scripts/model_sweep.tcl
* The run deck ahead of this file gives vdd, vddl, the cells and the sense
* path's subcircuit. Code 7 regulates with VOUT held 10 mV above its tap,
* so the P latch decides every cycle and fire stays low.
.param code=7 trim=32 vout_above=10m

* VIN split so that the sense path is measured apart from the bench
vvin vin_src 0 {vdd}
rvin_source vin_src vin_node 0.2
vsense_core vin_node vin 0

* logic supply and the bench reference
vvddl vddl_src 0 {vddl}
rvddl_source vddl_src vddl 0.2
vvref vref_src 0 3.0
rvref_source vref_src vref 50

* clock through a kit buffer, as from the host
vclk clk_src 0 pulse(0 {vddl} 0.25u 2n 2n 248n 500n)
rclk_source clk_src clk_in 100
xclk_buf clk clk_in vddl 0 sg13g2_buf_4

* VOUT held through the tank's ESR
vvout voutsrc 0 {code/16*3.0 + vout_above}
rtank voutsrc vout 0.02

* static controller outputs: tap 7, trim 32, range 3, P latch, regulating
.param b0={trim-2*floor(trim/2)} b1={floor(trim/2)-2*floor(trim/4)} b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)-2*floor(trim/16)} b4={floor(trim/16)-2*floor(trim/32)} b5={floor(trim/32)-2*floor(trim/64)}
.param c0={code-2*floor(code/2)} c1={floor(code/2)-2*floor(code/4)} c2={floor(code/4)-2*floor(code/8)} c3={floor(code/8)}
vtap0 tap0s 0 {vddl*c0}
vtap1 tap1s 0 {vddl*c1}
vtap2 tap2s 0 {vddl*c2}
vtap3 tap3s 0 {vddl*c3}
vtr0 tr0s 0 {vddl*b0}
vtr1 tr1s 0 {vddl*b1}
vtr2 tr2s 0 {vddl*b2}
vtr3 tr3s 0 {vddl*b3}
vtr4 tr4s 0 {vddl*b4}
vtr5 tr5s 0 {vddl*b5}
vrg0 rg0s 0 {vddl}
vrg1 rg1s 0 {vddl}
vcal cals 0 0
vhlu hlus 0 0
vhld hlds 0 0
vseln selns 0 0
vselp selps 0 {vddl}
vregen regens 0 {vddl}
xrtap0 tap0s tap0 0 rppd w=0.5u l=4u
xrtap1 tap1s tap1 0 rppd w=0.5u l=4u
xrtap2 tap2s tap2 0 rppd w=0.5u l=4u
xrtap3 tap3s tap3 0 rppd w=0.5u l=4u
xrtr0 tr0s trim0 0 rppd w=0.5u l=4u
xrtr1 tr1s trim1 0 rppd w=0.5u l=4u
xrtr2 tr2s trim2 0 rppd w=0.5u l=4u
xrtr3 tr3s trim3 0 rppd w=0.5u l=4u
xrtr4 tr4s trim4 0 rppd w=0.5u l=4u
xrtr5 tr5s trim5 0 rppd w=0.5u l=4u
xrrg0 rg0s rng0 0 rppd w=0.5u l=4u
xrrg1 rg1s rng1 0 rppd w=0.5u l=4u
xrcal cals cal 0 rppd w=0.5u l=4u
xrhlu hlus hlu 0 rppd w=0.5u l=4u
xrhld hlds hld 0 rppd w=0.5u l=4u
xrseln selns seln 0 rppd w=0.5u l=4u
xrselp selps selp 0 rppd w=0.5u l=4u
xrregen regens regen 0 rppd w=0.5u l=4u

xsense vref vout vin vddl 0 clk tap0 tap1 tap2 tap3 trim0 trim1 trim2 trim3 trim4 trim5 rng0 rng1
+ cal hlu hld seln selp regen dec_l echo_l fire armquant_sense

* loads: superbuf on fire, controller inputs on dec_l and echo_l
xbuf fire gate vin 0 superbuf
cstandin_gates gate 0 60f ; stand-in for the pswitch NAND2 inputs
cstandin_dec dec_l 0 3f ; stand-in for the controller input
cstandin_echo echo_l 0 3f ; stand-in for the controller input

* The trim nodes float by design. A 1 TOhm shunt on every node gives them
* a DC path.
.options rshunt=1e12
.save i(vsense_core) v(fire)

.control
set noaskquit

* CLK rises at 0.25 us and every 0.5 us after. Cycle 3, the one that is
* kept, must agree with cycle 2, which shows that the armed flag and the
* held capacitors have settled. Cycle 3 was 0.4 % above cycles 4 to 6 in
* a longer run at tt.
tran 1n 1.75u
meas tran cycle_2 integ i(vsense_core) from=0.7u to=1.2u
meas tran cycle_3 integ i(vsense_core) from=1.2u to=1.7u
meas tran fire_peak max v(fire) from=0.2u to=1.7u
echo "point idle_charge 2 $&cycle_2"
echo "point idle_charge 3 $&cycle_3"
echo "point idle_fire 3 $&fire_peak"
.endc
.end
