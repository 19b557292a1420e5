* Trip point at vin_start after calibration and again at vin_end with the
* trim unchanged. The deck sets code, vin_start, vin_end, t_vin, t_vin_ramp,
* t_settle, t_release and wait_cal. Each search reads and moves VOUT as
* bisect.inc does.

* VIN ramp to vin_end
* signoff appends the corner's vdd after the deck, and the harness ramps VIN
* to vdd, so VIN's PWL is written again here to end at vin_end.
let t_vin_top = t_vin + t_vin_ramp
alter @vvin[pwl] = [ 0 $&vin_start $&t_vin $&vin_start $&t_vin_top $&vin_end ]

set tap_node = "xsense.t$&code"
save v($tap_node)
let steps = 9
let span = 0.016
let vin_tolerance = 0.01
let vin_swing = 0.02
let t_search = t_vin_top + t_settle
let t_ceiling = t_search + (steps + 2) * 0.5e-6

* Calibration at vin_start
* Calibration runs to 200 ns after the first CLK rising edge past wait_cal
* and pauses there, not at the handover, so that every pause falls between
* edges. A pause at the handover lands close to an edge, and the resume from
* it logs 'Too many iterations without convergence'.
.include step.inc
let vin_half = vin_start / 2
let t_cal_end = ceil((wait_cal - 0.45e-6) / 0.5e-6) * 0.5e-6 + 0.45e-6
stop when time > $&t_cal_end
tran 10n $&t_ceiling
let last = length(time) - 1
let t_paused = time[last]
let failed = 0
if t_paused < t_cal_end
  echo "vin_step: the transient stopped at $&t_paused s"
  let failed = 1
else
  if v(xsense.regen_h)[last] > vin_half
    meas tran t_handover when v(xsense.regen_h)=$&vin_half rise=1
    let cal_cycles = (t_handover - t_release) / 0.5e-6
  else
    echo "vin_step: no handover to regulation by $&t_paused s"
    let failed = 1
  end
end

* Searches at vin_start after calibration and at vin_end after the step
let pass = 0
while pass < 2
  if failed = 0
    if pass = 0
      let centre = v($tap_node)[last]
      let start = t_paused
    else
      let centre = trip_start
      let start = t_search
      let vin_half = vin_end / 2
    end
    let stop_at = ceil((start - 0.45e-6) / 0.5e-6) * 0.5e-6 + 0.45e-6
    delete all
    stop when time > $&stop_at
    resume
    let t_first = time[length(time) - 1]
    let low = -span
    let high = span
    let step = 0
    while step < steps
      let trial = (low + high) / 2
      let level = centre + trial
      alter vstiff dc = $&level
      let stop_at = stop_at + 0.5e-6
      delete all
      stop when time > $&stop_at
      resume
      let last = length(time) - 1
      if v(xsense.dec)[last] > vin_half
        let low = trial
      else
        let high = trial
      end
      let step = step + 1
    end
    let t_last = time[length(time) - 1]
    if t_last < stop_at
      echo "vin_step: the transient stopped at $&t_last s"
      let failed = 1
    end

    * A search that never turned has no trip point in its range
    if high >= span
      echo "vin_step: trip point above the range of search $&pass"
      let failed = 1
    end
    if low <= -span
      echo "vin_step: trip point below the range of search $&pass"
      let failed = 1
    end

    * Tap node averaged over the search, VIN over its window
    if pass = 0
      let trip_start = centre + (low + high) / 2
      meas tran tap_start avg v($tap_node) from=$&t_first to=$&t_last
      meas tran vin_cal_mean avg v(vin) from=$&t_release to=$&t_last
      meas tran vin_cal_low min v(vin) from=$&t_release to=$&t_last
      meas tran vin_cal_high max v(vin) from=$&t_release to=$&t_last
      if t_last > t_vin
        echo "vin_step: the first search ended after VIN started to move"
        let failed = 1
      end

      * VOUT waits at the first trip point while VIN moves
      alter vstiff dc = $&trip_start
    else
      let trip_end = centre + (low + high) / 2
      meas tran tap_end avg v($tap_node) from=$&t_first to=$&t_last
      meas tran vin_step_mean avg v(vin) from=$&t_first to=$&t_last
      meas tran vin_step_low min v(vin) from=$&t_first to=$&t_last
      meas tran vin_step_high max v(vin) from=$&t_first to=$&t_last
    end
  end
  let pass = pass + 1
end

* VIN where each search needs it
if failed = 0
  if abs(vin_cal_mean - vin_start) > vin_tolerance
    echo "vin_step: VIN averaged $&vin_cal_mean V in calibration"
    let failed = 1
  end
  if abs(vin_step_mean - vin_end) > vin_tolerance
    echo "vin_step: VIN averaged $&vin_step_mean V in the second search"
    let failed = 1
  end
  if vin_cal_high - vin_cal_low > vin_swing
    echo "vin_step: VIN moved $&vin_cal_low V to $&vin_cal_high V in calibration"
    let failed = 1
  end
  if vin_step_high - vin_step_low > vin_swing
    echo "vin_step: VIN moved $&vin_step_low V to $&vin_step_high V in the second search"
    let failed = 1
  end
end

* Trip points against the tap node, and the shift
if failed = 0
  let residual_3v0_mv = abs(trip_start - tap_start) * 1000
  let residual_3v6_mv = abs(trip_end - tap_end) * 1000
  let shift_mv = ((trip_end - tap_end) - (trip_start - tap_start)) * 1000
  let shift_abs_mv = abs(shift_mv)
  let vin_cal_v = vin_cal_mean
  let vin_search_v = vin_step_mean
  print residual_3v0_mv
  print residual_3v6_mv
  print shift_mv
  print shift_abs_mv
  print cal_cycles
  print vin_cal_v
  print vin_search_v
end
