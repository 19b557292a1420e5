* Armquant latch noise testbench, run by scripts/noise.tcl
* The run deck ahead of this file gives vdd, vddl, code and the cells.
.param trim=32

* range select per code, same table as the controller
.param rgsel={code<=1 ? 0 : code<=2 ? 1 : code<=7 ? 2 : code<=10 ? 3 : code<=11 ? 2 : code<=13 ? 1 : 0}
.param bn={code>=8 ? 1 : 0}
.param vtapdc={code/16*3.0}

* KLU breaks .noise
.options sparse

* supply
vvin vin 0 {vdd}

* tap stand-in for ladder and tapmux: Thevenin resistance and the tree's wire
vtapsrc tapsrc 0 {vtapdc}
xrtap tapsrc vtree 0 rppd w=0.5u l=77u
cwire_vtree vtree 0 20f

* stiff VOUT at the tap, tank with ESR
vvout voutsrc 0 dc {vtapdc} ac 1
rtank voutsrc vout 0.02

* latch clocks and sample switches, evaluate bench timing
* The DC values keep both latches in reset with the sample switches closed.
* The control section moves the active latch's clock for op, ac and noise.
vlckn lcknsrc 0 dc 0 pwl(0 0 15n 0 16n {vdd*bn})
vlckp lckpsrc 0 dc {vdd} pwl(0 {vdd} 15n {vdd} 16n {vdd*bn})
vsamp sampsrc 0 dc {vdd} pwl(0 {vdd} 1n {vdd} 2n 0)
vsampb sampbsrc 0 dc 0 pwl(0 0 1n 0 2n {vdd})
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

* ON stays low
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

* rppd noise check
* The OSDI r3_cmc model can come up silent, so an rppd pair is compared with
* a plain resistor pair set to the same value after the op. The plain pair
* is a reference only and touches nothing else.
vcheck checksrc 0 dc 0.1 ac 1
xrcheck_top checksrc checkmid 0 rppd w=0.5u l=77u
xrcheck_bottom checkmid 0 0 rppd w=0.5u l=77u
vreference referencesrc 0 dc 0.1 ac 1
rreference_top referencesrc referencemid 1k
rreference_bottom referencemid 0 1k

.options rshunt=1e12
.csparam bn={bn}

.control
set noaskquit

* devices of the active latch, by role
.include noise_devices.inc
if bn > 0.5
  set pair = ( $n_pair )
  set cross = ( $n_cross )
  set precharge = ( $n_precharge )
else
  set pair = ( $p_pair )
  set cross = ( $p_cross )
  set precharge = ( $p_precharge )
end

* results shared across plots live in the const plot
let vin_v = 0
let gm_peak = 0
let level = 0
let step = 0.05
let chosen = -1
let gm_op = 0
let gm_chosen = 0
let vth_cross = 0
let headroom = 0
let vds_pair = 0
let vdss_pair = 0
let valid = 0
let done = 0
let hv = 0
let t_on_s = 0
let t_regen = 0
let tint = 0
let bw = 0
let flow = 0
let acc = 0
let k = 0
let n = 0
let ratio = 0
let rtotal = 0
let rhalf = 0
let h = 0
let fr = 0
let ptotal = 0
let pout = 0
let psd = 0
let share = 0
let pcheck = 0

* evaluation from reset with both inputs at the tap
* A drawn device may be split into fingers, so the pair's gm is their sum.
save v(vin) v(lckn) v(lckp) i(vcheck) v(xdut.vfb) v(xdut.vtap)
save v(xdut.nfb) v(xdut.ntap) v(xdut.ndf) v(xdut.ndt) v(xdut.nt)
save v(xdut.pfb) v(xdut.ptap) v(xdut.pdf) v(xdut.pdt) v(xdut.pt)
foreach device $pair
  save @{$device}[gm]
end
tran 0.01n 25n
let vin_v = v(vin)[0]
let gm_pair = 0 * time
foreach device $pair
  let gm_pair = gm_pair + @{$device}[gm]
end
let gm_peak = vecmax(gm_pair)
let gm_half = gm_peak / 2
meas tran t_on when gm_pair=$&gm_half rise=1
let t_on_s = t_on

* operating point with the regeneration held off
* The active clock is stepped from reset towards evaluation, so the tail runs
* the input pair while the half-on precharge devices hold the outputs. A step
* counts if the outputs stay within half a threshold of their reset level, the
* pair is saturated and its gm is still under the transient's peak. We keep
* the last such step, since a lower gm can only overstate the noise. Every
* finger of the pair must be saturated, and the cross-coupled threshold is
* the mean over its fingers.
let level = 0.8
while done < 0.5
  if bn > 0.5
    alter vlckn dc = $&level
  else
    let hv = vin_v - level
    alter vlckp dc = $&hv
  end
  op
  let gm_op = 0
  let vdss_pair = 0
  foreach device $pair
    let gm_op = gm_op + @{$device}[gm]
    let vdss_finger = @{$device}[vdss]
    if vdss_finger > vdss_pair
      let vdss_pair = vdss_finger
    end
  end
  let vth_cross = 0
  foreach device $cross
    let vth_cross = vth_cross + @{$device}[vth] / $#cross
  end
  if bn > 0.5
    let headroom = vin_v - v(xdut.nfb)
    let vds_pair = v(xdut.ndf) - v(xdut.nt)
  else
    let headroom = v(xdut.pfb)
    let vds_pair = v(xdut.pt) - v(xdut.pdf)
  end
  let valid = 0
  if headroom < vth_cross / 2
    if vds_pair > vdss_pair
      if gm_op < gm_peak
        let valid = 1
      end
    end
  end
  if valid > 0.5
    let chosen = level
    let gm_chosen = gm_op
    let level = level + step
  else
    let done = 1
  end
  if level > vin_v
    let done = 1
  end
end
if chosen < 0
  echo "error: no valid operating point with the regeneration off"
  quit 1
end
if bn > 0.5
  alter vlckn dc = $&chosen
else
  let hv = vin_v - chosen
  alter vlckp dc = $&hv
end
op
let rtotal = 0.1 / abs(i(vcheck))
let vth_cross = 0
foreach device $cross
  let vth_cross = vth_cross + @{$device}[vth] / $#cross
end
if bn > 0.5
  print v(xdut.nfb) v(xdut.ntap) v(xdut.ndf) v(xdut.ndt) v(xdut.nt)
else
  print v(xdut.pfb) v(xdut.ptap) v(xdut.pdf) v(xdut.pdt) v(xdut.pt)
end
let gm_op_ms = gm_chosen * 1000
let gm_peak_ms = gm_peak * 1000
echo "tail_drive_v = $&chosen"
echo "gm_op_ms = $&gm_op_ms"
echo "gm_peak_ms = $&gm_peak_ms"

* integration time
* The outputs integrate the pair's current difference from the moment the
* pair's gm reaches half its peak until their common mode has moved by one
* threshold of the cross-coupled pair, which then turns on and regenerates.
tran 0.01n 25n
if bn > 0.5
  let vcm = (v(xdut.nfb) + v(xdut.ntap)) / 2
  let vstart = vin_v - vth_cross
  meas tran t_regen_n when vcm=$&vstart fall=1
  let t_regen = t_regen_n
else
  let vcm = (v(xdut.pfb) + v(xdut.ptap)) / 2
  let vstart = vth_cross
  meas tran t_regen_p when vcm=$&vstart rise=1
  let t_regen = t_regen_p
end
let tint = t_regen - t_on_s
let tint_ps = tint * 1e12
echo "tint_ps = $&tint_ps"

* noise band
* The decision sees the input averaged over tint, and a boxcar average
* over T has a noise bandwidth of 1/(2T). Noise slower than a calibration
* (64 cycles at 2 MHz) is offset to the search and is left out.
let bw = 1 / (2 * tint)
let flow = 2e6 / 64
let bw_mhz = bw / 1e6
echo "bw_mhz = $&bw_mhz"

* output noise less the precharge devices, gain from vfb
* The precharge devices only hold this op and are off in evaluation. The
* closed sample switches roll the gain from VOUT off above their Ron Cfb
* corner, so the noise is referred to vfb instead. Their own noise reaches
* vfb and vtap through that corner, which is the kT/C they leave as they open.
* Each finger of a precharge device is a noise source of its own.
save all
if bn > 0.5
  ac dec 40 $&flow $&bw
  let h = mag((v(xdut.nfb) - v(xdut.ntap)) / v(xdut.vfb))
  let fr = real(frequency)
  noise v(xdut.nfb, xdut.ntap) vvout dec 40 $&flow $&bw 1
else
  ac dec 40 $&flow $&bw
  let h = mag((v(xdut.pfb) - v(xdut.ptap)) / v(xdut.vfb))
  let fr = real(frequency)
  noise v(xdut.pfb, xdut.ptap) vvout dec 40 $&flow $&bw 1
end
setplot previous
set pl = $curplot
let ptotal = onoise_spectrum ^ 2
let pout = ptotal
foreach device $precharge
  let pout = pout - {$pl}.onoise_{$device} ^ 2
end
let n = length(fr)
if n <> length(pout)
  echo "error: noise and ac grids differ"
  quit 1
end
let psd = pout / h ^ 2
let share = 1 - mean(pout / ptotal)
echo "precharge_share = $&share"

* input-referred noise, trapezoids over the band
let k = 1
while k < n
  let acc = acc + (psd[k] + psd[k - 1]) / 2 * (fr[k] - fr[k - 1])
  let k = k + 1
end
let noise_uv = sqrt(acc) * 1e6
echo "noise_uv = $&noise_uv"

* residual after a majority of seven votes, as the controller takes them
* With each vote wrong at probability p, the majority of 2m+1 is wrong at
* the sum over k > m of C(2m+1,k) p^k (1-p)^(2m+1-k), whose slope is
* (2m+1) C(2m,m) p^m (1-p)^m; at p = 1/2 and m = 3 that is 7*20/64 = 35/16,
* so the majority trips like one decision with 16/35 of the noise.
let vote_residual_uv = noise_uv * 16 / 35
echo "vote_residual_uv = $&vote_residual_uv"

* rppd check at 1 MHz, where its flicker noise is gone
let rhalf = rtotal / 2
alter rreference_top = $&rhalf
alter rreference_bottom = $&rhalf
noise v(checkmid) vcheck lin 3 0.9e6 1.1e6
setplot previous
let pcheck = onoise_spectrum[1] ^ 2
noise v(referencemid) vreference lin 3 0.9e6 1.1e6
setplot previous
let ratio = pcheck / onoise_spectrum[1] ^ 2
let rppd_nv = sqrt(pcheck) * 1e9
echo "rppd_nv = $&rppd_nv"
echo "rppd_noise_ratio = $&ratio"
.endc
.end
