* Bisection of the trip point after calibration. The including deck sets
* t_search, the first read time (200 ns after a rising edge, CLK high), and
* t_release, the time of reset release. One decision a cycle is read, and
* VOUT is moved while CLK is high so that it settles through the closed
* sample switch before the next evaluation.
let low = -0.016
let high = 0.016
let stop_at = t_search
stop when time > $&stop_at
let t_stop = t_search + 6e-6
tran 2n $&t_stop
let tap = v(stiff)[0]
let step = 0
while step < 11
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
delete all
resume
let last = length(time) - 1
let residual_mv = abs(tap + (low + high) / 2 - v(xana.vtap)[last]) * 1000
meas tran t_regulation when v(regen)=0.5 rise=1
let cal_cycles = (t_regulation - t_release) / 0.5e-6
print residual_mv cal_cycles
