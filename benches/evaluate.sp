Armquant latch evaluation testbench
.param vdd=3.3 vddl=1.2 code=7
.param trim=32 vofs=0 hlup=0 hldn=0

* range select per code, same table as the controller
.param rgsel={code<=1 ? 0 : code<=2 ? 1 : code<=7 ? 2 : code<=10 ? 3 : code<=11 ? 2 : code<=13 ? 1 : 0}
.param bn={code>=8 ? 1 : 0}
.param vtapdc={code/16*3.0}

.include ../spice/vsacore.spice
.include ../spice/lshift.spice
.include ../spice/superbuf.spice
.include ../spice/dshift.spice

* supply
vvin vin 0 {vdd}

* tap stand-in for ladder and tapmux: Thevenin resistance and the tree's wire
vtapsrc tapsrc 0 {vtapdc}
xrtap tapsrc vtree 0 rppd w=0.5u l=77u
cwire_vtree vtree 0 20f

* stiff VOUT, tank with ESR
vvout voutsrc 0 {vtapdc+vofs}
rtank voutsrc vout 0.02

* phase timing: CLK rose at 0, both sample switches open at 2 ns, reset pulse ends at 15 ns, then evaluate
vlckn lcknsrc 0 pwl(0 0 15n 0 16n {vdd*bn})
vlckp lckpsrc 0 pwl(0 {vdd} 15n {vdd} 16n {vdd*bn})
vsamp sampsrc 0 pwl(0 {vdd} 1n {vdd} 2n 0)
vsampb sampbsrc 0 pwl(0 0 1n 0 2n {vdd})
xrlckn lcknsrc lckn 0 rppd w=0.5u l=4u
xrlckp lckpsrc lckp 0 rppd w=0.5u l=4u
xrsamp sampsrc samp 0 rppd w=0.5u l=4u
xrsampb sampbsrc sampb 0 rppd w=0.5u l=4u

* static controls from VDDL-level sources through level shifters
vvddl vddl 0 {vddl}
.param b0={trim-2*floor(trim/2)} b1={floor(trim/2)-2*floor(trim/4)} b2={floor(trim/4)-2*floor(trim/8)}
.param b3={floor(trim/8)-2*floor(trim/16)} b4={floor(trim/16)-2*floor(trim/32)} b5={floor(trim/32)-2*floor(trim/64)}
.param r0={rgsel-2*floor(rgsel/2)} r1={floor(rgsel/2)}
vtr0 tr0s 0 {vddl*b0}
vtr1 tr1s 0 {vddl*b1}
vtr2 tr2s 0 {vddl*b2}
vtr3 tr3s 0 {vddl*b3}
vtr4 tr4s 0 {vddl*b4}
vtr5 tr5s 0 {vddl*b5}
vrg0 rg0s 0 {vddl*r0}
vrg1 rg1s 0 {vddl*r1}
vhlu hlus 0 {vddl*hlup}
vhld hlds 0 {vddl*hldn}
vsel sels 0 {vddl*bn}
vcal cals 0 {vddl*0}

xrtr0 tr0s tr0in 0 rppd w=0.5u l=4u
xlstr0 tr0in tr0 tr0b vddl vin 0 lshift
xrtr1 tr1s tr1in 0 rppd w=0.5u l=4u
xlstr1 tr1in tr1 tr1b vddl vin 0 lshift
xrtr2 tr2s tr2in 0 rppd w=0.5u l=4u
xlstr2 tr2in tr2 tr2b vddl vin 0 lshift
xrtr3 tr3s tr3in 0 rppd w=0.5u l=4u
xlstr3 tr3in tr3 tr3b vddl vin 0 lshift
xrtr4 tr4s tr4in 0 rppd w=0.5u l=4u
xlstr4 tr4in tr4 tr4b vddl vin 0 lshift
xrtr5 tr5s tr5in 0 rppd w=0.5u l=4u
xlstr5 tr5in tr5 tr5b vddl vin 0 lshift
xrrg0 rg0s rg0in 0 rppd w=0.5u l=4u
xlsrg0 rg0in rg0 rg0b vddl vin 0 lshift
xrrg1 rg1s rg1in 0 rppd w=0.5u l=4u
xlsrg1 rg1in rg1 rg1b vddl vin 0 lshift
xrhlu hlus hluin 0 rppd w=0.5u l=4u
xlshlu hluin hlu hluunused vddl vin 0 lshift
xrhld hlds hldin 0 rppd w=0.5u l=4u
xlshld hldin hld hldunused vddl vin 0 lshift
xrsel sels selin 0 rppd w=0.5u l=4u
xlssel selin seln selp vddl vin 0 lshift
xrcal cals calin 0 rppd w=0.5u l=4u
xlscal calin cal calb vddl vin 0 lshift

* ON stays low through the evaluate window
von ons 0 0
xronn ons onn 0 rppd w=0.5u l=4u
xronp ons onp 0 rppd w=0.5u l=4u

xdut vout vtree cal calb samp sampb lckn lckp onn onp seln selp
+ tr0 tr0b tr1 tr1b tr2 tr2b tr3 tr3b tr4 tr4b tr5 tr5b rg0 rg0b rg1 rg1b hlu hld fire dec vin 0 vsacore


* loads: superbuf on fire and dshift on dec
xbuf fire gate vin 0 superbuf
cstandin_gates gate 0 60f ; stand-in for the pswitch NAND2 inputs
xdecshift dec decl vddl 0 dshift
cstandin_ctrl decl 0 3f ; stand-in for the controller input

* The trim nodes float by design. A 1 TOhm shunt on every node lets the
* operating point converge without gmin stepping.
.options rshunt=1e12
.save v(dec) v(vin) v(vddl) v(tapsrc) v(lckn) v(lckp) v(xdut.nblw) v(xdut.nabv) v(xdut.pblw) v(xdut.pabv)

* Find the trip point at the centre trim code by bisection on VOUT, then
* evaluate 1 mV either side of it. The inverter that switches is the one on
* the losing output for latch N and on the winning output for latch P.
.control
set noaskquit
let vdd_v = 0
let vddl_v = 0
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
let vddl_v = v(vddl)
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

* Each evaluation stops at the first time point past its output's crossing,
* the instant that its measure reads; nothing after it is read. Up to 60 ns
* the bench reads an evaluation of up to 44 ns, beyond the row's 40 ns.

* below the trip point by 1 mV
let vo = vtap_v + trip - 0.001
alter vvout dc = $&vo
if vtap_v > 1.45
  stop when v(xdut.nblw) > $&vh
else
  stop when v(xdut.pabv) < $&vh
end
tran 0.02n 60n
delete all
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
if vtap_v > 1.45
  stop when v(xdut.nabv) > $&vh
else
  stop when v(xdut.pblw) < $&vh
end
tran 0.02n 60n
delete all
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
