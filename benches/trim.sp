Armquant trim testbench
.param vdd=3.3 vddl=1.2 code=7
.param trim=32 vofs=0 hlup=0 hldn=0

* range select per code, fine and coarse, same tables as the controller
.param rgsel={code<=1 ? 0 : code<=2 ? 1 : code<=5 ? 2 : code<=10 ? 3 : code<=11 ? 2 : code<=13 ? 1 : 0}
.param rgcoarse={code<=1 ? 1 : code<=2 ? 2 : code<=12 ? 3 : 2}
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
vrgcoarse rgcoarse 0 {rgcoarse}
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

* mismatch probe
* Two identical hv NMOS at one bias carry the same current unless the
* mismatch libraries drew each its own values, which tells a sample run from
* a nominal one. They come last so that every other device draws as before.
vprobe_gate probe_gate 0 0.5
vprobe_a probe_a 0 1.0
vprobe_b probe_b 0 1.0
xprobe_a probe_a probe_gate 0 0 sg13_hv_nmos w=1u l=0.45u
xprobe_b probe_b probe_gate 0 0 sg13_hv_nmos w=1u l=0.45u

* The trim nodes float by design. A 1 TOhm shunt on every node gives them
* a DC path.
.options rshunt=1e12
.save v(dec) v(vin) v(vddl) v(tapsrc) v(rgcoarse) v(rg0s) v(rg1s) i(vprobe_a) i(vprobe_b)

* Trip-point search: bisection on VOUT, one evaluation per run. Codes visited
* are 0 and 63 for the range, 31 to 36, and 7, 8, 15, 16, 47 and 48, which
* cover a carry of every bit and the step of bit 0. The fine range is
* searched first, then the coarse range that the calibration takes when the
* offset lies beyond the fine range's reach. A mismatch sample only needs
* the centre code of the fine range.
.control
set noaskquit
let vdd_v = 0
let vddl_v = 0
let vtap_v = 0
let coarse = 0
let fine = 0
let vrc0 = 0
let vrc1 = 0
let probe_sum = 0
let spread = 0
let sampled = 0
let tripv = vector(64) * 0
let known = vector(64) * 0
let runs = 0
let iv = 0
let c = 0
let rest = 0
let b = 0
let hv = 0
let lo = 0
let hi = 0
let lo0 = 0
let hi0 = 0
let nhalf = 0
let below = 0
let above = 0
let guess = 0
let slope = 0.0011
let pass = 0
let k = 0
let mid = 0
let vo = 0
let np = 0
let d = 0
let res = 0
let tp = 0
let lsb = 0
let lsbmin = 0
let is = 0
let st = 0
let up = 0
let down = 0
let lsb_mv = 0
let lsb_min_mv = 0
let range_mv = 0
let untrimmed_mv = 0
let lsb_coarse_mv = 0
let range_fine_mv = 0
let rp = 0
let nranges = 2

* Every operating point here runs out the 100 iterations of the direct
* Newton attempt before gmin stepping solves it, so we start with gmin
* stepping. That saves about a tenth of each run.
option noopiter

op
let vdd_v = v(vin)
let vddl_v = v(vddl)
let vtap_v = v(tapsrc)
* Round the coarse range as the fine one is rounded. v(rgcoarse) reads one
* ulp above 3 at codes 6 to 10, where the exact compare with fine then
* failed and range 3 was searched twice.
let coarse = floor(v(rgcoarse) + 0.5)
let fine = floor(v(rg0s) / vddl_v + 0.5) + 2 * floor(v(rg1s) / vddl_v + 0.5)
let vrc0 = (coarse - 2 * floor(coarse / 2)) * vddl_v
let vrc1 = floor(coarse / 2) * vddl_v
let probe_sum = abs(i(vprobe_a)) + abs(i(vprobe_b))
let spread = abs(i(vprobe_a) - i(vprobe_b)) / (probe_sum + 1e-30)
destroy all

* sample or nominal
* Equal probe currents mean a nominal run. A spread between the two
* thresholds, or probes carrying little more than the shunt current, cannot
* be judged, and such a run falls back to the full search.
if probe_sum < 1e-10
  echo "mismatch probe carries no current, full search"
else
  if spread > 1e-3
    let sampled = 1
  else
    if spread > 1e-9
      echo "mismatch probe undecided (spread $&spread), full search"
    end
  end
end
echo "mismatch probe spread $&spread, sampled $&sampled"

* The order only sets the guesses: each code between the ends is bracketed
* on the line through its nearest searched neighbours.
compose visit values 32 0 63 31 33 34 35 36 7 8 15 16 47 48
compose steps values 31 32 33 35 15 47 7
let nvisit = length(visit)
* ngspice cannot index a vector of length one, so a sample keeps the list
* and stops after its first code.
if sampled = 1
  let nvisit = 1
  let nranges = 1
end

while rp < nranges
  let known = vector(64) * 0
  let iv = 0
  while iv < nvisit
    let c = visit[iv]

    * trim bits
    let rest = c
    let b = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let hv = b * vddl_v
    alter vtr0 dc = $&hv
    let b = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let hv = b * vddl_v
    alter vtr1 dc = $&hv
    let b = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let hv = b * vddl_v
    alter vtr2 dc = $&hv
    let b = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let hv = b * vddl_v
    alter vtr3 dc = $&hv
    let b = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    let hv = b * vddl_v
    alter vtr4 dc = $&hv
    let b = rest - 2 * floor(rest / 2)
    let hv = b * vddl_v
    alter vtr5 dc = $&hv

    * bracket
    * A nominal run brackets the centre code at 5 mV each way, on the grid
    * and at the resolution of the 40 mV bracket. That holds the systematic
    * offset (limit 2 mV) with room to spare, while sample offsets reach
    * about 30 mV and keep the wide bracket.
    if iv = 0
      if sampled = 1
        let lo = -0.04
        let hi = 0.04
        let nhalf = 11
      else
        let lo = -0.005
        let hi = 0.005
        let nhalf = 8
      end
    else
      if iv < 3
        let lo = tripv[32] + (c - 32) * slope - 0.01
        let hi = tripv[32] + (c - 32) * slope + 0.01
        let nhalf = 9
      else
        * Interpolated between the nearest searched codes, the guess misses
        * by under 0.4 mV at tt, so half the former bracket with one halving
        * less keeps the resolution. The line through the end codes missed
        * the coarse range's centre by 2 mV and sent every code there to the
        * wide retry.
        let below = c - 1
        while known[below] = 0
          let below = below - 1
        end
        let above = c + 1
        while known[above] = 0
          let above = above + 1
        end
        let guess = tripv[below] + (tripv[above] - tripv[below]) * (c - below) / (above - below)
        let lo = guess - 0.0006 * slope / 0.0011
        let hi = guess + 0.0006 * slope / 0.0011
        let nhalf = 5
      end
    end
    let lo0 = lo
    let hi0 = hi
    let pass = 0
    while pass < 2
      let k = 0
      while k < nhalf
        let mid = (lo + hi) / 2
        let vo = vtap_v + mid
        alter vvout dc = $&vo
        tran 0.5n 30n
        let np = length(v(dec))
        let d = v(dec)[np - 1]
        destroy all
        let runs = runs + 1
        if d > vdd_v / 2
          let lo = mid
        else
          let hi = mid
        end
        let k = k + 1
      end
      let res = (hi0 - lo0) / 2 ^ nhalf
      if (lo - lo0 < 2 * res) | (hi0 - hi < 2 * res)
        let lo = lo0 - 0.01
        let hi = hi0 + 0.01
        let lo0 = lo
        let hi0 = hi
        let nhalf = 10
        let pass = pass + 1
      else
        let pass = 2
      end
    end
    let tripv[c] = (lo + hi) / 2
    let known[c] = 1
    let tp = tripv[c] * 1000
    echo "range $&rp code $&c trip $&tp mV after $&runs runs"
    let iv = iv + 1
  end

  if sampled = 1
    let untrimmed_mv = abs(tripv[32]) * 1000
  else
    * largest and smallest step between visited neighbours, and the reach
    let lsb = -1
    let lsbmin = 1
    let is = 0
    while is < length(steps)
      let c = steps[is]
      let st = tripv[c + 1] - tripv[c]
      if st > lsb
        let lsb = st
      end
      if st < lsbmin
        let lsbmin = st
      end
      let is = is + 1
    end
    let up = tripv[63] - tripv[32]
    let down = tripv[32] - tripv[0]
    if down < up
      let up = down
    end

    if rp = 0
      let lsb_mv = lsb * 1000
      let lsb_min_mv = lsbmin * 1000
      let range_fine_mv = up * 1000
      let untrimmed_mv = abs(tripv[32]) * 1000
      let lsb_coarse_mv = lsb_mv
      let range_mv = range_fine_mv
      let slope = (tripv[63] - tripv[0]) / 63
      if coarse = fine
        let nranges = 1
      else
        let slope = slope * 1.4
        alter vrg0 dc = $&vrc0
        alter vrg1 dc = $&vrc1
      end
    else
      let lsb_coarse_mv = lsb * 1000
      let range_mv = up * 1000
    end
  end
  let rp = rp + 1
end

echo "runs = $&runs"
if sampled = 0
  echo "lsb_mv = $&lsb_mv"
  echo "lsb_min_mv = $&lsb_min_mv"
  echo "range_mv = $&range_mv"
  echo "range_fine_mv = $&range_fine_mv"
  echo "lsb_coarse_mv = $&lsb_coarse_mv"
end
echo "untrimmed_mv = $&untrimmed_mv"
.endc
.end
