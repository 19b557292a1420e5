* Bisection of the trip point, started as soon as calibration hands over to
* regulation. The including deck sets t_release (reset release) and t_limit
* (the end of the run if calibration never finishes). One decision a cycle
* is read 200 ns after each rising edge, and VOUT is moved while CLK is high
* so that it settles through the closed sample switch before the next
* evaluation.
let low = -0.016
let high = 0.016
stop when v(regen) > 0.6
tran 10n $&t_limit
let last = length(time) - 1
let t_handover = time[last]
let stop_at = ceil((t_handover - 0.45e-6) / 0.5e-6) * 0.5e-6 + 0.45e-6
delete all
stop when time > $&stop_at
resume
let tap = v(stiff)[0]
let step = 0
while step < 9
  let trial = (low + high) / 2
  let level = tap + trial
  alter vstiff dc = $&level
  let stop_at = stop_at + 0.5e-6
  delete all
  stop when time > $&stop_at
  resume
  let last = length(time) - 1
  if v(xana.dec)[last] > v(vin)[last] / 2
    let low = trial
  else
    let high = trial
  end
  let step = step + 1
end
let last = length(time) - 1
let cal_cycles = (t_handover - t_release) / 0.5e-6
print cal_cycles
* Without a handover there is no trip point to report, so residual_mv is
* left unprinted and the row fails.
if t_handover < t_limit
  let residual_mv = abs(tap + (low + high) / 2 - v(xana.vtap)[last]) * 1000
  print residual_mv
end
