* Armquant model sweep: charge and drive of one window, run by scripts/model_sweep.tcl
* The run deck ahead of this file gives vdd, vddl and the cells.
* The circuit is the quantum bench's. The control section sets the
* segments, the tank's start and VIN by alter, so that one ngspice run
* covers every charge record.
.param vtap=1.3125

* VIN through the supply impedance, split to count the gate drive apart
vsupply vsource 0 {vdd}
rsupply_impedance vsource vpin 2
vsense_vin vpin vin 0
vsense_vins vpin vins 0

* fire from a stand-in for vsacore's AND2 output stage
vpulse fire_src 0 pulse(0 {vdd} 100n 2n 2n 245n 1)
rsource_fire fire_src fire_gate 1k
xstandin_p fire_b fire_gate vpin vpin sg13_hv_pmos w=2u l=0.45u
xstandin_n fire_b fire_gate 0 0 sg13_hv_nmos w=1u l=0.45u
xstandin_pi fire fire_b vpin vpin sg13_hv_pmos w=2u l=0.45u
xstandin_ni fire fire_b 0 0 sg13_hv_nmos w=1u l=0.45u

* segment enables, as from the level shifters
ven0 en0_src 0 0
ven1 en1_src 0 0
ven2 en2_src 0 0
ven3 en3_src 0 0
ven4 en4_src 0 0
rsource_en0 en0_src en0 1k
rsource_en1 en1_src en1 1k
rsource_en2 en2_src en2 1k
rsource_en3 en3_src en3 1k
rsource_en4 en4_src en4 1k

* blocks under test
xbuf fire sfire vin 0 superbuf
xswitch sfire en0 en1 en2 en3 en4 vout vins vin 0 pswitch

* external tank, 1 uF with 20 mOhm ESR, no load
* The tank starts where the operating point puts it, at the preset source.
* Its 100 kOhm holds the tank within 0.1 mV of the tap against the
* switch's leakage (0.56 nA at ss_hot), and takes under 0.01 % of a
* window's charge.
vsense_tank vout vout_tank 0
rtank_esr vout_tank tank 20m
ctank_external tank 0 1u
vpreset preset 0 {vtap}
rpreset preset tank 100k

.save v(tank) v(vpin) i(vsense_vin) i(vsense_vins) i(vsense_tank)

.control
set noaskquit

* segment table, one 5-bit word per code (en4..en0), same as the controller
compose segments values 0 12 12 12 13 13 13 13 14 14 15 16 18 21 26 0

let vdd_v = 0
let jobs = 14 + 14 + 3
let job = 0
let code = 0
let tap_code = 0
let supply = 0
let word = 0
let k = 0
let hv = 0
let level = 0
let charge = 0
let gate = 0
let switch = 0
let runs = 0
compose supplies values 3.0 3.3 3.6

op
let vdd_v = v(vpin)
destroy all

while job < jobs
  * job setting: each code at its own tap, code 7 at every tap, code 7 at three VIN
  if job < 14
    let code = job + 1
    let tap_code = code
    let supply = vdd_v
  else
    if job < 28
      let code = 7
      let tap_code = job - 13
      let supply = vdd_v
    else
      let code = 7
      let tap_code = 7
      let supply = supplies[job - 28]
    end
  end

  * supply, enables and fire at the supply's level
  alter vsupply dc = $&supply
  alter @vpulse[pulse] = [ 0 $&supply 100n 2n 2n 245n 1 ]
  let word = segments[code]
  let k = 0
  while k < 5
    let hv = (word - 2 * floor(word / 2)) * supply
    let word = floor(word / 2)
    if k = 0
      alter ven0 dc = $&hv
    end
    if k = 1
      alter ven1 dc = $&hv
    end
    if k = 2
      alter ven2 dc = $&hv
    end
    if k = 3
      alter ven3 dc = $&hv
    end
    if k = 4
      alter ven4 dc = $&hv
    end
    let k = k + 1
  end
  let level = tap_code * 3.0 / 16
  alter vpreset dc = $&level

  tran 0.5n 800n
  let runs = runs + 1

  * tank charge from its current, since the step of about 2 mV on the
  * tank is resolved to only a microvolt
  meas tran tank_charge integ i(vsense_tank) from=50n to=750n
  let charge = tank_charge

  * VIN charge of the gate drive and of the switch
  meas tran gate_charge integ i(vsense_vin) from=50n to=750n
  meas tran switch_charge integ i(vsense_vins) from=50n to=750n
  let gate = gate_charge
  let switch = switch_charge

  if job < 14
    echo "point charge $&code $&charge"
    echo "point gate $&code $&gate"
    echo "point switch $&code $&switch"
  else
    if job < 28
      echo "point charge_vout $&tap_code $&charge"
    else
      echo "point charge_vin $&supply $&charge"
    end
  end
  destroy all
  let job = job + 1
end
echo "charge_runs = $&runs"
.endc
.end
