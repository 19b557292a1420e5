package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts safety.tcl]

set scratch [makeDirectory safety_scratch]

# A rail at 1 mA: a jump of q every period until the stop, then one long
# charge of extra quanta, then droop.
proc stopped_rail {path log q period stop extra} {
    set handle [open $path w]
    puts $handle "time v(vout) v(xana.fire)"
    set v 1.0
    set dt 5e-9
    for {set t 0.0} {$t < $stop + 5e-6} {set t [expr {$t + $dt}]} {
        set phase [expr {fmod($t, $period)}]
        set firing [expr {$t < $stop ? $phase < 250e-9 : $t < $stop + $extra * 250e-9}]
        if {$firing} {
            set v [expr {$v + $q * $dt / 250e-9}]
        }
        set v [expr {$v - 1e-3 * $dt / 1e-6}]
        puts $handle [list $t $v [expr {$firing ? 3.3 : 0.0}]]
    }
    close $handle
    set handle [open $log w]
    puts $handle "t_stop = $stop\nvin_v = 3.3"
    close $handle
}

test quantum-1 {the quantum of a regular rail} -body {
    stopped_rail [file join $scratch a.dat] [file join $scratch a.log] 1.5e-3 1e-6 20.1e-6 1
    set got [safety::figures [wave::read [file join $scratch a.dat]] [file join $scratch a.log]]
    format %.2f [dict get $got quantum_mv]
} -result 1.25

test rise-1 {three quanta of charge after the stop} -body {
    stopped_rail [file join $scratch b.dat] [file join $scratch b.log] 1.5e-3 1e-6 20.1e-6 3
    set got [safety::figures [wave::read [file join $scratch b.dat]] [file join $scratch b.log]]
    expr {[dict get $got stop_quanta] > 2.4 && [dict get $got stop_quanta] < 3.2}
} -result 1

test rise-2 {a rail that only droops after the stop has not risen} -body {
    stopped_rail [file join $scratch c.dat] [file join $scratch c.log] 1.5e-3 1e-6 20.1e-6 0
    set got [safety::figures [wave::read [file join $scratch c.dat]] [file join $scratch c.log]]
    dict get $got stop_rise_mv
} -result 0.0

test quantum-2 {too few events fail} -body {
    safety::quantum {0 1 2} {1 1 1} {0.5}
} -returnCodes error -match glob -result {*fewer than three*}

test log-1 {a missing stop time fails} -body {
    set path [file join $scratch d.log]
    set handle [open $path w]
    puts $handle "vin_v = 3.3"
    close $handle
    stopped_rail [file join $scratch d.dat] [file join $scratch e.log] 1.5e-3 1e-6 20.1e-6 1
    safety::figures [wave::read [file join $scratch d.dat]] $path
} -returnCodes error -match glob -result {*does not give t_stop*}

cleanupTests
