* Bisection of the trip point, started as soon as calibration hands over to
* regulation. The deck sets code, vin_half, t_release and wait_cal (the
* latest handover). One decision a cycle is read 200 ns after each rising
* edge, and VOUT is moved while CLK is high so that it settles through the
* closed sample switch before the next evaluation.

set tap_node = "xsense.t$&code"
save v($tap_node)
* The search starts within 2 mV of the tap node, in six steps to 62.5 uV. A
* trip point outside that window leaves one end of the bracket where it
* started; the search then widens that end to 16 mV and takes eight steps
* more, to the same resolution, so a sample beyond the window is still
* measured, as far as 16 mV.
let steps = 6
let window = 0.002
let reach = 0.016
let widened = 0
let low = -window
let high = window
let t_ceiling = wait_cal + (steps + 8 + 2) * 0.5e-6

* Calibration
.include step.inc
stop when v(xsense.regen_h) > $&vin_half
stop when time > $&wait_cal
tran 10n $&t_ceiling
let last = length(time) - 1
let t_handover = time[last]
let handed_over = 0
if v(xsense.regen_h)[last] > vin_half
  let handed_over = 1
else
  echo "bisect: no handover to regulation by $&t_handover s"
end

* Search about the tap node as it stood at the handover
if handed_over > 0
  let centre = v($tap_node)[last]
  let stop_at = ceil((t_handover - 0.45e-6) / 0.5e-6) * 0.5e-6 + 0.45e-6
  delete all
  stop when time > $&stop_at
  resume
  let t_first = time[length(time) - 1]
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
    if (step = steps) & (widened = 0)
      if low < 1e-9 - window
        let low = -reach
        let steps = steps + 8
        let widened = 1
      end
      if high > window - 1e-9
        let high = reach
        let steps = steps + 8
        let widened = 1
      end
    end
  end

  * Trip point against the tap node averaged over the search
  let t_last = time[length(time) - 1]
  meas tran tap_mean avg v($tap_node) from=$&t_first to=$&t_last
  let trip = centre + (low + high) / 2
  let residual_mv = abs(trip - tap_mean) * 1000
  let residual_ideal_mv = abs(trip - code * 3 / 16) * 1000
  let cal_cycles = (t_handover - t_release) / 0.5e-6
  print residual_mv
  print residual_ideal_mv
  print cal_cycles
end
