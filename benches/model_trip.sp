* Armquant model sweep: trip points of the active latch, run by scripts/model_sweep.tcl
* The run deck ahead of this file gives vdd, vddl and the cells.
* The circuit is the trim bench's. The control section sets code, range,
* latch select, trim and the half-LSB element by alter, so that one ngspice
* run covers every trip point.
.param code=7 trim=32

.param rgsel={code<=1 ? 0 : code<=2 ? 1 : code<=7 ? 2 : code<=10 ? 3 : code<=11 ? 2 : code<=13 ? 1 : 0}
.param bn={code>=8 ? 1 : 0}
.param vtapdc={code/16*3.0}

* supply
vvin vin 0 {vdd}

* tap stand-in for ladder and tapmux: Thevenin resistance and the tree's wire
vtapsrc tapsrc 0 {vtapdc}
xrtap tapsrc vtree 0 rppd w=0.5u l=77u
cwire_vtree vtree 0 20f

* stiff VOUT, tank with ESR
vvout voutsrc 0 {vtapdc}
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
vhlu hlus 0 0
vhld hlds 0 0
vsel sels 0 {vddl*bn}
vcal cals 0 0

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

* The trim nodes float by design. A 1 TOhm shunt on every node gives them
* a DC path.
.options rshunt=1e12
.save v(dec) v(vin) v(vddl)

.control
set noaskquit

* Every operating point here runs out the direct Newton attempt before gmin
* stepping solves it, as on the trim bench, so we start with gmin stepping.
option noopiter

* fine range per code, index is the code, same table as the controller
compose ranges values 0 0 1 2 2 2 3 3 3 3 3 2 1 1 0 0

* search settings
* The bracket spans the guess's expected miss each way and is halved down
* to the resolution. An offset after the first of each latch takes 3 runs
* (125 uV), or 4 at code 7 (62.5 uV), whose offset sets the half-LSB step,
* and a trim code guessed from its neighbours 2 runs (75 uV). The trip
* point itself is only good to about 50 uV at reltol 1e-4: at tt, trim
* code 56 decided low at 32.675 mV and high at 32.725 mV. Trim code 0 is
* bracketed on the code-7 reach of 30 mV to 56 mV each way that the trim
* bench measured over the corners.
let offset_step = 0.5e-3
let offset_first_step = 2e-3
let offset_resolution = 130e-6
let offset_code7_resolution = 70e-6
let trim_step = 0.15e-3
let trim_centre_step = 1.5e-3
let trim_bottom_reach = 43e-3
let trim_bottom_step = 14e-3
let trim_resolution = 80e-6

let offset = vector(15) * 0
let trip = vector(64) * 0
let known = vector(64) * 0
let runs = 0
let jobs = 14 + 64
let job = 0
let code_now = 0
let trim_now = -1
let half_now = -1
let code = 0
let trim = 0
let half = 0
let guess = 0
let step = 0
let resolution = 0
let level = 0
let below = 0
let bit = 0
let rest = 0
let hv = 0
let k = 0
let lowest = 0
let weight = 0
let last = 0
let q = 0
let context = 0
let found = 0
let low = 0
let high = 0
let decided = 0
let low_seen = 0
let high_seen = 0
let searching = 0
let probe = 0
let outward = 0
let mid = 0
let np = 0
let value = 0
let lsb_guess = 0
let vdd_v = 0
let vddl_v = 0

* Every vector above lives in the const plot, which destroy all keeps.
op
let vdd_v = v(vin)
let vddl_v = v(vddl)
destroy all

* trim order: centre, bottom, then upwards
compose order values 32 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
+ 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63

while job < jobs
  * job setting: codes 1 to 14 at trim 32 with both half-LSB elements out,
  * then code 7 at every trim with the lower element in
  if job < 14
    let code = job + 1
    let trim = 32
    let half = 0
    let step = offset_first_step
    let resolution = offset_resolution
    if code = 7
      let resolution = offset_code7_resolution
    end
    let guess = 0
    if code > 1
      if code <> 8
        let guess = offset[code - 1]
        let step = offset_step
      end
    end
  else
    let code = 7
    let trim = order[job - 14]
    let half = 1
    let step = trim_step
    let resolution = trim_resolution
    if trim = 32
      let guess = offset[7]
      let step = trim_centre_step
    else
      let lowest = 1
      let rest = trim
      if trim > 0
        while rest - 2 * floor(rest / 2) = 0
          let rest = rest / 2
          let lowest = lowest * 2
        end
      end
      * The step of that bit is taken from the nearest code below that has
      * it set, since the bit weights drift with the code.
      let found = 0
      if trim > 0
        let q = trim - 1
        while q > 0
          if found = 0
            if floor(q / lowest) - 2 * floor(q / (2 * lowest)) = 1
              if known[q] = 1
                if known[q - lowest] = 1
                  let found = 1
                  let context = q
                end
              end
            end
          end
          let q = q - 1
        end
      end
      if trim = 0
        let guess = trip[32] - trim_bottom_reach
        let step = trim_bottom_step
      else
        if found = 1
          let guess = trip[trim - lowest] + trip[context] - trip[context - lowest]
        else
          let lsb_guess = (trip[32] - trip[0]) / 32
          let guess = trip[trim - lowest] + lowest * lsb_guess
          let step = trim_step + 0.05 * lowest * abs(lsb_guess)
        end
      end
    end
  end

  * code, range, latch and tap
  if code <> code_now
    let bit = ranges[code]
    let hv = (bit - 2 * floor(bit / 2)) * vddl_v
    alter vrg0 dc = $&hv
    let hv = floor(bit / 2) * vddl_v
    alter vrg1 dc = $&hv
    let hv = 0
    if code >= 8
      let hv = vddl_v
    end
    alter vsel dc = $&hv
    let level = code / 16 * 3.0
    alter vtapsrc dc = $&level
    if code >= 8
      alter @vlckn[pwl] = [ 0 0 15n 0 16n $&vdd_v ]
      alter @vlckp[pwl] = [ 0 $&vdd_v 15n $&vdd_v 16n $&vdd_v ]
    else
      alter @vlckn[pwl] = [ 0 0 15n 0 16n 0 ]
      alter @vlckp[pwl] = [ 0 $&vdd_v 15n $&vdd_v 16n 0 ]
    end
    let code_now = code
  end

  * trim bits
  if trim <> trim_now
    let rest = trim
    let k = 0
    while k < 6
      let hv = (rest - 2 * floor(rest / 2)) * vddl_v
      let rest = floor(rest / 2)
      if k = 0
        alter vtr0 dc = $&hv
      end
      if k = 1
        alter vtr1 dc = $&hv
      end
      if k = 2
        alter vtr2 dc = $&hv
      end
      if k = 3
        alter vtr3 dc = $&hv
      end
      if k = 4
        alter vtr4 dc = $&hv
      end
      if k = 5
        alter vtr5 dc = $&hv
      end
      let k = k + 1
    end
    let trim_now = trim
  end
  if half <> half_now
    let hv = half * vddl_v
    alter vhld dc = $&hv
    let half_now = half
  end

  * bisection about the guess
  * An end that no decision has confirmed is tried once the bracket is
  * down to the resolution, and the bracket moves past it if the decision
  * there agrees, so a poor guess costs runs, never a wrong point.
  * dec high means VOUT below the trip point.
  let level = code / 16 * 3.0
  let low = guess - step
  let high = guess + step
  let low_seen = 0
  let high_seen = 0
  let outward = 4 * step
  let searching = 1
  while searching = 1
    let probe = 0
    if high - low > resolution
      let mid = (low + high) / 2
    else
      if high_seen = 0
        let mid = high
        let probe = 1
      else
        if low_seen = 0
          let mid = low
          let probe = -1
        else
          let searching = 0
        end
      end
    end
    if searching = 1
      let value = level + mid
      alter vvout dc = $&value
      tran 0.5n 26n 0 3n
      let np = length(v(dec))
      let decided = v(dec)[np - 1] gt vdd_v / 2
      destroy all
      let runs = runs + 1
      if probe = 0
        if decided = 1
          let low = mid
          let low_seen = 1
        else
          let high = mid
          let high_seen = 1
        end
      end
      if probe = 1
        if decided = 1
          let low = high
          let low_seen = 1
          let high = high + outward
          let outward = outward * 2
        else
          let high_seen = 1
        end
      end
      if probe = -1
        if decided = 0
          let high = low
          let high_seen = 1
          let low = low - outward
          let outward = outward * 2
        else
          let low_seen = 1
        end
      end
      if outward > 0.2
        echo "error: no trip point within 200 mV of the guess at code $&code trim $&trim"
        quit 1
      end
    end
  end
  let value = (low + high) / 2
  if job < 14
    let offset[code] = value
    echo "point offset $&code $&value"
  else
    let trip[trim] = value
    let known[trim] = 1
    echo "point trim7 $&trim $&value"
    echo "guess trim7 $&trim $&guess"
  end
  echo "runs after point $&runs"
  let job = job + 1
end
echo "trip_runs = $&runs"
.endc
.end
