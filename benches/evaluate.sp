Armquant latch evaluation testbench
.param vdd=3.3 vddl=1.2 code=7
.param trim=32 vofs=0 hlup=0 hldn=0

* range select per code, same table as the controller
.param rgsel={code<=2 ? 1 : code<=5 ? 2 : code<=9 ? 3 : code<=11 ? 2 : code<=13 ? 1 : 0}
.param bn={code>=8 ? 1 : 0}
.param vtapdc={code/16*3.0}

.include ../spice/vsacore.spice

* supply
vvin vin 0 {vdd}

* tap stand-in for ladder and tapmux: Thevenin resistance, Cdec, dummy switch
vtapsrc tapsrc 0 {vtapdc}
xrtap tapsrc vtap 0 rppd w=0.5u l=77u
xcdec vtap 0 cap_cmim w=58u l=58u
xdumn vtap samp vtap 0 sg13_hv_nmos w=4u l=0.45u
xdump vtap sampb vtap vin sg13_hv_pmos w=8u l=0.45u

* stiff VOUT, tank with ESR
vvout voutsrc 0 {vtapdc+vofs}
rtank voutsrc vout 0.02

* phase timing: CLK rose at 0, reset pulse ends at 15 ns, then evaluate
vlckn lcknsrc 0 pwl(0 0 15n 0 16n {vdd*bn})
vlckp lckpsrc 0 pwl(0 {vdd} 15n {vdd} 16n {vdd*bn})
vsamp sampsrc 0 pwl(0 {vdd} 15n {vdd} 16n 0)
vsampb sampbsrc 0 pwl(0 0 15n 0 16n {vdd})
xrlckn lcknsrc lckn 0 rppd w=0.5u l=4u
xrlckp lckpsrc lckp 0 rppd w=0.5u l=4u
xrsamp sampsrc samp 0 rppd w=0.5u l=4u
xrsampb sampbsrc sampb 0 rppd w=0.5u l=4u

* static controls, VIN-level sources through a resistor as stand-ins for lshift
.param b0={trim-2*floor(trim/2)} b1={floor(trim/2)-2*floor(trim/4)} b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)-2*floor(trim/16)} b4={floor(trim/16)-2*floor(trim/32)} b5={floor(trim/32)-2*floor(trim/64)}
.param r0={rgsel-2*floor(rgsel/2)} r1={floor(rgsel/2)}
vtr0 tr0s 0 {vdd*b0}
vtr0b tr0bs 0 {vdd*(1-b0)}
vtr1 tr1s 0 {vdd*b1}
vtr1b tr1bs 0 {vdd*(1-b1)}
vtr2 tr2s 0 {vdd*b2}
vtr2b tr2bs 0 {vdd*(1-b2)}
vtr3 tr3s 0 {vdd*b3}
vtr3b tr3bs 0 {vdd*(1-b3)}
vtr4 tr4s 0 {vdd*b4}
vtr4b tr4bs 0 {vdd*(1-b4)}
vtr5 tr5s 0 {vdd*b5}
vtr5b tr5bs 0 {vdd*(1-b5)}
vrg0 rg0s 0 {vdd*r0}
vrg0b rg0bs 0 {vdd*(1-r0)}
vrg1 rg1s 0 {vdd*r1}
vrg1b rg1bs 0 {vdd*(1-r1)}
vhlu hlus 0 {vdd*hlup}
vhld hlds 0 {vdd*hldn}
vseln selns 0 {vdd*bn}
vselp selps 0 {vdd*(1-bn)}
vcal cals 0 0
vcalb calbs 0 {vdd}
von ons 0 0
xrtr0 tr0s tr0 0 rppd w=0.5u l=4u
xrtr0b tr0bs tr0b 0 rppd w=0.5u l=4u
xrtr1 tr1s tr1 0 rppd w=0.5u l=4u
xrtr1b tr1bs tr1b 0 rppd w=0.5u l=4u
xrtr2 tr2s tr2 0 rppd w=0.5u l=4u
xrtr2b tr2bs tr2b 0 rppd w=0.5u l=4u
xrtr3 tr3s tr3 0 rppd w=0.5u l=4u
xrtr3b tr3bs tr3b 0 rppd w=0.5u l=4u
xrtr4 tr4s tr4 0 rppd w=0.5u l=4u
xrtr4b tr4bs tr4b 0 rppd w=0.5u l=4u
xrtr5 tr5s tr5 0 rppd w=0.5u l=4u
xrtr5b tr5bs tr5b 0 rppd w=0.5u l=4u
xrrg0 rg0s rg0 0 rppd w=0.5u l=4u
xrrg0b rg0bs rg0b 0 rppd w=0.5u l=4u
xrrg1 rg1s rg1 0 rppd w=0.5u l=4u
xrrg1b rg1bs rg1b 0 rppd w=0.5u l=4u
xrhlu hlus hlu 0 rppd w=0.5u l=4u
xrhld hlds hld 0 rppd w=0.5u l=4u
xrseln selns seln 0 rppd w=0.5u l=4u
xrselp selps selp 0 rppd w=0.5u l=4u
xrcal cals cal 0 rppd w=0.5u l=4u
xrcalb calbs calb 0 rppd w=0.5u l=4u
xronn ons onn 0 rppd w=0.5u l=4u
xronp ons onp 0 rppd w=0.5u l=4u

xdut vout vtap cal calb samp sampb lckn lckp onn onp seln selp
+ tr0 tr0b tr1 tr1b tr2 tr2b tr3 tr3b tr4 tr4b tr5 tr5b rg0 rg0b rg1 rg1b hlu hld fire dec vin 0 vsacore


* loads: stand-ins for the superbuf input and the dshift input
cstandin_fire fire 0 20f
cstandin_dec dec 0 3f

* The trim nodes float by design. A 1 TOhm shunt on every node lets the
* operating point converge without gmin stepping.
.options rshunt=1e12
.save v(dec) v(vin) v(tapsrc) v(lckn) v(lckp) v(xdut.nblw) v(xdut.nabv) v(xdut.pblw) v(xdut.pabv)

* Find the trip point at the centre trim code by bisection on VOUT, then
* evaluate 1 mV either side of it. The inverter that switches is the one on
* the losing output for latch N and on the winning output for latch P.
.control
set noaskquit
let vdd_v = 0
let vtap_v = 0
let code_v = 0
let lo = -0.04
let hi = 0.04
let k = 0
let mid = 0
let vo = 0
let np = 0
let d = 0
let trip = 0
let delay_below = 0
let delay_above = 0
let delay_ns = 0
let vh = 0
op
let vdd_v = v(vin)
let vtap_v = v(tapsrc)
let vh = vdd_v / 2
destroy all
while k < 11
  let mid = (lo + hi) / 2
  let vo = vtap_v + mid
  alter vvout dc = $&vo
  tran 0.5n 30n
  let np = length(v(dec))
  let d = v(dec)[np - 1]
  destroy all
  if d > vdd_v / 2
    let lo = mid
  else
    let hi = mid
  end
  let k = k + 1
end
let trip = (lo + hi) / 2

* below the trip point by 1 mV
let vo = vtap_v + trip - 0.001
alter vvout dc = $&vo
tran 0.02n 60n
if vtap_v > 1.45
  meas tran clk_below when v(lckn)=$&vh rise=1
  meas tran out_below when v(xdut.nblw)=$&vh rise=1
else
  meas tran clk_below when v(lckp)=$&vh fall=1
  meas tran out_below when v(xdut.pabv)=$&vh fall=1
end
let delay_below = out_below - clk_below
destroy all

* above the trip point by 1 mV
let vo = vtap_v + trip + 0.001
alter vvout dc = $&vo
tran 0.02n 60n
if vtap_v > 1.45
  meas tran clk_above when v(lckn)=$&vh rise=1
  meas tran out_above when v(xdut.nabv)=$&vh rise=1
else
  meas tran clk_above when v(lckp)=$&vh fall=1
  meas tran out_above when v(xdut.pblw)=$&vh fall=1
end
let delay_above = out_above - clk_above

let delay_ns = delay_below * 1e9
if delay_above > delay_below
  let delay_ns = delay_above * 1e9
end
let trip_mv = trip * 1000
echo "trip_mv = $&trip_mv"
echo "delay_ns = $&delay_ns"
.endc
.end
