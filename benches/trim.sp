Armquant trim testbench
.param vdd=3.3 vddl=1.2 code=7
.param trim=32 vofs=0 hlup=0 hldn=0

* range select per code, fine and coarse, same tables as the controller
.param rgsel={code<=1 ? 0 : code<=2 ? 1 : code<=7 ? 2 : code<=10 ? 3 : code<=11 ? 2 : code<=13 ? 1 : 0}
.param rgcoarse={code<=1 ? 1 : code<=2 ? 2 : code<=12 ? 3 : 2}
.param bn={code>=8 ? 1 : 0}
.param vtapdc={code/16*3.0}

.include ../spice/vsacore.spice
.include ../spice/lshift.spice
.include ../spice/superbuf.spice
.include ../spice/dshift.spice
.include ../spice/lshift_single.spice
.include ../spice/phase.spice

* supply
vvin vin 0 {vdd}

* tap stand-in for ladder and tapmux: Thevenin resistance and the tree's wire
vtapsrc tapsrc 0 {vtapdc}
xrtap tapsrc vtree 0 rppd w=0.5u l=77u
cwire_vtree vtree 0 20f

* stiff VOUT, tank with ESR
vvout voutsrc 0 {vtapdc+vofs}
rtank voutsrc vout 0.02

* 2 MHz clock at VDDL through its source impedance, rising at 2 ns
vclk clksrc 0 pulse(0 {vddl} 2n 1n 1n 249n 500n)
rclk clksrc clk 50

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

xdut vout vtree cal calb samp sampb lckn lckp onn onp seln selp
+ tr0 tr0b tr1 tr1b tr2 tr2b tr3 tr3b tr4 tr4b tr5 tr5b rg0 rg0b rg1 rg1b hlu hld fire dec vin 0 vsacore


* loads: superbuf on fire and dshift on dec
xbuf fire gate vin 0 superbuf
cstandin_gates gate 0 60f ; stand-in for the pswitch NAND2 inputs
xdecshift dec decl vddl 0 dshift
cstandin_ctrl decl 0 3f ; stand-in for the controller input

* latch clocks, sample switches and charge enables from the phase block, wired as in
* the sense path. It comes after the core so that the core draws its mismatch as before.
xphase clk cal regen seln selp lckn lckp samp sampb onn onp echo vddl vin 0 phase
cwire_lckn lckn 0 10f
cwire_lckp lckp 0 10f
cwire_samp samp 0 5f
cwire_sampb sampb 0 5f
cwire_onn onn 0 5f
cwire_onp onp 0 5f
xechoshift echo echol vddl 0 dshift
cstandin_echo echol 0 3f ; stand-in for the controller input

* regen low, so the charge enables stay off
vregen regens 0 0
xrregen regens regenin 0 rppd w=0.5u l=4u
xlsregen regenin regen vddl vin 0 lshift_single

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
.save v(dec) v(vin) v(vddl) v(tapsrc) v(rgcoarse) v(rg0s) v(rg1s) v(seln) i(vprobe_a) i(vprobe_b)
+ v(lckn) v(lckp) v(xdut.nfb) v(xdut.ntap) v(xdut.pfb) v(xdut.ptap)

* The latch holds a decision at the operating point, and without a nodeset
* each run picks one by the solver's path, which moves the trip point by a few
* tens of microvolts from run to run.
.nodeset v(xdut.nfb)=3 v(xdut.ntap)=0 v(xdut.pfb)=3 v(xdut.ptap)=0

* Trip-point search on VOUT, one evaluation a run. Each run starts from the
* operating point with CLK low, where the active latch holds a decision as
* between cycles (the nodesets pick the same one for every run), and the
* decision is read after the first CLK rise. A code is bisected until its
* bracket is narrow, and the trip point is then interpolated between the two
* ends on the latch's output difference early in the regeneration, read at
* the same delay after the latch clock in both runs. That saves about half of
* the runs of a bisection to the same resolution.
* The fine range is searched at the centre code, at codes 31 to 36, at 7, 8,
* 15 and 16 and at the ends: its steps are the carries of every bit and the
* step of bit 0. The coarse range, which the calibration takes when the
* offset lies beyond the fine range's reach, is searched at the centre and the
* ends for its reach. A mismatch sample only needs the centre code of the
* fine range.
.control
set noaskquit
let vdd_v = 0
let vddl_v = 0
let vhalf = 0
let vtap_v = 0
let coarse = 0
let fine = 0
let vrc0 = 0
let vrc1 = 0
let nlatch = 0
let probe_sum = 0
let spread = 0
let sampled = 0
let tripv = vector(64) * 0
let known = vector(64) * 0
let tripf = vector(64) * 0
let nres = 40
let rcur = vector(40) * 0
let rlo = vector(40) * 0
let rhi = vector(40) * 0
let runs = 0
let iv = 0
let nvisit = 0
let c = 0
let rest = 0
let b = 0
let hv = 0
let guess = 0
let half = 0
let narrow = 0
let below = 0
let above = 0
let slope = 0
let slope_up = 0
let pass = 0
let settled = 0
let lo = 0
let hi = 0
let have_lo = 0
let have_hi = 0
let at_end = 0
let mid = 0
let vo = 0
let np = 0
let d = 0
let j = 0
let t_at = 0
let jbest = 0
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
let step_coarse_mv = 0
let range_fine_mv = 0
let interpolated = 0
let rp = 0
let nranges = 2
let lost = 0

* Every operating point here runs out the 100 iterations of the direct
* Newton attempt before gmin stepping solves it, so we start with gmin
* stepping. That saves about a tenth of each run.
option noopiter

op
let vdd_v = v(vin)
let vddl_v = v(vddl)
let vhalf = vdd_v / 2
let vtap_v = v(tapsrc)
if v(seln) > vhalf
  let nlatch = 1
end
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

* active latch: its outputs, and its clock's edge that starts the evaluation
if nlatch = 1
  set out_fb = xdut.nfb
  set out_tap = xdut.ntap
  set lck = lckn
  set lck_edge = rise
else
  set out_fb = xdut.pfb
  set out_tap = xdut.ptap
  set lck = lckp
  set lck_edge = fall
end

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
if coarse = fine
  let nranges = 1
end
if sampled = 1
  let nranges = 1
end

compose fine_visit values 32 33 34 35 36 31 0 63 7 8 15 16
compose coarse_visit values 32 0 63
compose steps values 31 32 33 35 7 15

while rp < nranges
  let known = vector(64) * 0
  let nvisit = length(fine_visit)
  if rp = 1
    let nvisit = length(coarse_visit)
  end
  * ngspice cannot index a vector of length one, so a sample keeps the list
  * and stops after its first code.
  if sampled = 1
    let nvisit = 1
  end
  let iv = 0
  while iv < nvisit
    let c = fine_visit[iv]
    if rp = 1
      let c = coarse_visit[iv]
    end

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
    * Each code is bracketed on a guess from the codes already searched. The
    * steps are interpolated from brackets of 0.4 mV, which leaves errors of
    * about 25 uV against a bisection to 10 uV, half the smallest step that the
    * monotonic row allows. The ends set only the reach and the guesses, and
    * the sample offsets are only reported, for which brackets of 2 mV do.
    let narrow = 4e-4
    if rp = 0
      if c = 32
        let guess = 0
        let half = 0.005
        if sampled = 1
          let half = 0.064
          let narrow = 0.002
        end
      end
      if c = 33
        let guess = tripv[32] + 0.0011
        let half = 0.0025
      end
      if c > 33
        let guess = tripv[c - 1] + slope
        let half = 0.6 * slope
      end
      if c = 31
        * The MSB carry is the least certain step.
        let guess = tripv[32] - slope
        let half = 1.5 * slope
      end
      if c = 0
        let guess = tripv[31] - 31 * slope_up
        let half = 8 * slope_up
        let narrow = 0.002
      end
      if c = 63
        let guess = tripv[32] + 31 * slope_up
        let half = 8 * slope_up
        let narrow = 0.002
      end
      if c < 31
        if c > 0
          let below = c - 1
          while known[below] = 0
            let below = below - 1
          end
          let above = c + 1
          while known[above] = 0
            let above = above + 1
          end
          let guess = tripv[below] + (tripv[above] - tripv[below]) * (c - below) / (above - below)
          let half = 0.6 * slope
        end
      end
    else
      * The coarse range is 1.1 to 2.2 times coarser than the fine one.
      let narrow = 0.002
      if c = 32
        let guess = tripf[32]
        let half = 0.005
      end
      if c = 0
        let guess = tripv[32] - 1.65 * (tripf[32] - tripf[0])
        let half = 0.6 * (tripf[32] - tripf[0])
      end
      if c = 63
        let guess = tripv[32] + 1.65 * (tripf[63] - tripf[32])
        let half = 0.6 * (tripf[63] - tripf[32])
      end
    end
    let lo = guess - half
    let hi = guess + half
    let have_lo = 0
    let have_hi = 0

    * Bisect to the narrow bracket, then run the ends that no decision has
    * set yet. An end that decides the wrong way means the trip point lies
    * outside the bracket, which is searched again eight times as wide about
    * the guess. A trip point outside that too ends the run without figures.
    * The trip point is interpolated at the latest read where both ends are
    * still small, opposite and not both lost in the solver's noise; without
    * one, the bisection goes on to 70 uV. The first three reads, within
    * 0.3 ns of the latch clock's crossing, carry the clock's own coupling
    * more than the input and do not count. One at 0.1 ns once put a trip
    * point 0.19 mV off.
    let pass = 0
    let settled = 0
    while settled = 0
      let at_end = 0
      while at_end < 3
        let mid = (lo + hi) / 2
        if (hi - lo) <= narrow
          let at_end = 1
          let mid = lo
          if have_lo = 1
            let at_end = 2
            let mid = hi
            if have_hi = 1
              let at_end = 3
            end
          end
        end
        if at_end < 3
          let vo = vtap_v + mid
          alter vvout dc = $&vo
          * A 0.5 ns step limit once stopped with 'timestep too small' as the
          * reset pulse ended at ff_cold, and 0.2 ns ran the same evaluation.
          tran 0.2n 37n
          let np = length(v(dec))
          let d = v(dec)[np - 1]
          meas tran t_lck when v($lck)=$&vhalf $lck_edge=1 from=2.5n
          let j = 0
          while j < nres
            let t_at = t_lck + (j + 1) * 1e-10
            meas tran va find v($out_fb) at=$&t_at
            meas tran vb find v($out_tap) at=$&t_at
            let rcur[j] = va - vb
            let j = j + 1
          end
          destroy all
          let runs = runs + 1
          if d > vhalf
            if at_end = 2
              * hi was an edge of the bracket and decides high
              let at_end = 4
            else
              let lo = mid
              let have_lo = 1
              let rlo = rcur
            end
          else
            if at_end = 1
              * lo was an edge of the bracket and decides low
              let at_end = 4
            else
              let hi = mid
              let have_hi = 1
              let rhi = rcur
            end
          end
        end
      end
      if at_end = 3
        let jbest = -1
        let j = 3
        while j < nres
          if (abs(rlo[j]) < 0.15) & (abs(rhi[j]) < 0.15) & (rlo[j] * rhi[j] < 0)
            if (abs(rlo[j]) > 5e-4) | (abs(rhi[j]) > 5e-4)
              let jbest = j
            end
          end
          let j = j + 1
        end
        if jbest >= 0
          let tripv[c] = lo + (hi - lo) * rlo[jbest] / (rlo[jbest] - rhi[jbest])
          let interpolated = interpolated + 1
          let settled = 1
        else
          if (hi - lo) <= 7e-5
            let tripv[c] = (lo + hi) / 2
            let settled = 1
          else
            let narrow = 7e-5
          end
        end
      else
        if pass = 1
          let lost = 1
          let tp = guess * 1000
          echo "trim: range $&rp code $&c not bracketed about $&tp mV"
          let settled = 1
        else
          let lo = guess - 8 * half
          let hi = guess + 8 * half
          let have_lo = 0
          let have_hi = 0
          let pass = 1
        end
      end
    end
    let known[c] = 1
    let tp = tripv[c] * 1000
    echo "range $&rp code $&c trip $&tp mV after $&runs decisions, read $&jbest"

    * local slope from the bit 0 step, and the mean above the centre
    if rp = 0
      if c = 33
        let slope = tripv[33] - tripv[32]
        if slope < 2e-4
          let slope = 2e-4
        end
      end
      if c = 36
        let slope_up = (tripv[36] - tripv[32]) / 4
        if slope_up < 2e-4
          let slope_up = 2e-4
        end
      end
      if c = 63
        let slope = (tripv[63] - tripv[0]) / 63
      end
    end
    let iv = iv + 1
  end

  if sampled = 1
    let untrimmed_mv = abs(tripv[32]) * 1000
  else
    let up = tripv[63] - tripv[32]
    let down = tripv[32] - tripv[0]
    if down < up
      let up = down
    end
    if rp = 0
      * largest and smallest step between searched neighbours, and the reach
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
      let lsb_mv = lsb * 1000
      let lsb_min_mv = lsbmin * 1000
      let range_fine_mv = up * 1000
      let untrimmed_mv = abs(tripv[32]) * 1000
      let range_mv = range_fine_mv
      let step_coarse_mv = (tripv[63] - tripv[0]) / 63 * 1000
      let tripf = tripv
      alter vrg0 dc = $&vrc0
      alter vrg1 dc = $&vrc1
    else
      let range_mv = up * 1000
      let step_coarse_mv = (tripv[63] - tripv[0]) / 63 * 1000
    end
  end
  let rp = rp + 1
end

echo "decisions = $&runs"
echo "interpolated = $&interpolated"
if lost = 1
  echo "trim: a trip point left its bracket, so the run gives no figures"
  quit 1
end
if sampled = 0
  echo "lsb_mv = $&lsb_mv"
  echo "lsb_min_mv = $&lsb_min_mv"
  echo "range_mv = $&range_mv"
  echo "range_fine_mv = $&range_fine_mv"
  echo "step_coarse_mv = $&step_coarse_mv"
end
echo "untrimmed_mv = $&untrimmed_mv"
.endc
.end
