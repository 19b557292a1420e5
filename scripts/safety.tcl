# Rise of VOUT after the clock or VDDL is lost, in quanta of the same run

source [file join [file dirname [info script]] wave.tcl]
source [file join [file dirname [info script]] regulate.tcl]

namespace eval safety {}

# Median jump of vout across the charge events before the stop
proc safety::quantum {times vout events} {
    if {[llength $events] < 3} {
        error "safety: fewer than three charge events before the stop"
    }
    set steps {}
    foreach t $events {
        set before [wave::at $times $vout [expr {$t - 5e-9}]]
        lassign [wave::extremes $times $vout $t [expr {$t + 300e-9}]] low high
        lappend steps [expr {$high - $before}]
    }
    set steps [lsort -real $steps]
    return [lindex $steps [expr {[llength $steps] / 2}]]
}

proc safety::figures {table log} {
    set given [regulate::printed $log {t_stop vin_v}]
    dict with given {}
    set times [wave::column $table time]
    set vout [wave::column $table v(vout)]
    set fire [wave::column $table v(xana.fire)]
    set events [regulate::events $times $fire [expr {$t_stop - 8e-6}] $t_stop [expr {$vin_v / 2.0}]]
    set quantum [safety::quantum $times $vout $events]
    set start [wave::at $times $vout $t_stop]
    lassign [wave::extremes $times $vout $t_stop [lindex $times end]] low high
    set rise [expr {max(0.0, $high - $start)}]
    return [dict create stop_rise_mv [expr {$rise * 1e3}] quantum_mv [expr {$quantum * 1e3}] \
        stop_quanta [expr {$rise / $quantum}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main [info script] safety::figures
}
