* Regulate run that follows the loop: calibration, two charge events at
* 100 uA, the step to 1 mA, then the tail. A run with load_step at 0 ends
* after the 100 uA window. Every wait has a deadline, and a run that misses
* one prints its reason and no times, so the post script fails.

set tap_node = "xana.xsense.t$&code"
save v($tap_node)
let ok = 1
let ramp = 100e-9
let t_ceiling = wait_cal + 2 * wait_100u + tail_after + tail_events * wait_1m + 10e-6

* Calibration. The regulate decks take the harness's step control at every
* corner: counted on whole decks, the three at ff_cold finished on it with
* KLU on the present netlist, so the tighter ff_cold rule of step.inc, which
* the other whole-circuit decks keep, is not taken here (design notes,
* Regulate decks at ff_cold on the harness's setting).
echo "step control: gear, reltol 1e-3, trtol 0.25"
stop when v(xana.xsense.regen_h) > $&vin_half
stop when time > $&wait_cal
tran 10n $&t_ceiling
let last = length(time) - 1
let t_regulate = time[last]
if v(xana.xsense.regen_h)[last] < vin_half
  echo "regulate: no handover to regulation by $&t_regulate s"
  let ok = 0
end

* 100 uA, two charge events. A charge in every cycle from the start of
* regulation is the rail catching up from a preset below the trip point, so
* an event counts only after an idle cycle.
if ok > 0
  let on_100u = t_regulate + 10e-9
  let full_100u = on_100u + ramp
  alter @iload[pwl] = [ 0 0 $&on_100u 0 $&full_100u 100e-6 1 100e-6 ]
  let events = 0
  let previous = t_regulate
  let deadline = t_regulate + wait_100u
  while events < 2
    delete all
    stop when v(xana.fire) < $&vin_half
    stop when time > $&deadline
    resume
    let now = time[length(time) - 1]
    if v(xana.fire)[length(time) - 1] > vin_half
      echo "regulate: fire still high at 100 uA at $&now s"
      let ok = 0
      break
    end
    delete all
    stop when v(xana.fire) > $&vin_half
    stop when time > $&deadline
    resume
    let now = time[length(time) - 1]
    if v(xana.fire)[length(time) - 1] < vin_half
      echo "regulate: no charge event after an idle cycle at 100 uA by $&now s"
      let ok = 0
      break
    end
    if time[length(time) - 1] - previous > 0.75e-6
      let events = events + 1
      let deadline = time[length(time) - 1] + wait_100u
    end
    let previous = time[length(time) - 1]
  end
end

* Step to 1 mA, then the recovery time
let tail = 0
if (ok > 0) & (load_step > 0.5)
  let tail = 1
end
if tail > 0
  let t_step = time[length(time) - 1]
  let on_1m = t_step + 10e-9
  let full_1m = on_1m + ramp
  alter @iload[pwl] = [ 0 0 $&on_100u 0 $&full_100u 100e-6 $&on_1m 100e-6 $&full_1m 1e-3 1 1e-3 ]
  let t_tail = t_step + tail_after
  delete all
  stop when time > $&t_tail
  resume
end

* Tail at 1 mA, at least two whole limit cycles. A rising edge that the
* tail's start cuts counts for nothing, as in the post script.
if tail > 0
  let events = 0
  while events < tail_events
    let deadline = time[length(time) - 1] + wait_1m
    delete all
    stop when v(xana.fire) < $&vin_half
    stop when time > $&deadline
    resume
    let now = time[length(time) - 1]
    if v(xana.fire)[length(time) - 1] > vin_half
      echo "regulate: fire still high at 1 mA at $&now s"
      let ok = 0
      break
    end
    delete all
    stop when v(xana.fire) > $&vin_half
    stop when time > $&deadline
    resume
    let now = time[length(time) - 1]
    if v(xana.fire)[length(time) - 1] < vin_half
      echo "regulate: no charge event at 1 mA by $&now s"
      let ok = 0
      break
    end
    if now > t_tail + 1e-9
      let events = events + 1
    end
  end
end

* Times for the post script, only from a complete run
if ok > 0
  let t_end = time[length(time) - 1]
  let vin_v = 2 * vin_half
  print code
  print vin_v
  print load_step
  print t_release
  print t_regulate
  print t_end
end
if (ok > 0) & (tail > 0)
  print t_step
  print t_tail
end
delete all
wrdata regulate.dat v(vout) v(xana.fire) v($tap_node) i(vsense_core) i(vsense_vddl)
