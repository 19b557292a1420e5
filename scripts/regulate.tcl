# Regulation figures from a regulate bench run: cycle-averaged error at
# 100 uA and 1 mA, ripple and recovery at 1 mA, and the supply currents.

source [file join [file dirname [info script]] wave.tcl]

namespace eval regulate {}

# Values that the deck printed as "name = number"
proc regulate::printed {path names} {
    if {![file readable $path]} {
        error "regulate: no log at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found {}
    foreach name $names {
        set pattern "(?m)^\\s*$name\\s*=\\s*(\\S+)"
        if {![regexp $pattern $text -> value] || ![string is double -strict $value]} {
            error "regulate: the log does not give $name"
        }
        dict set found $name $value
    }
    return $found
}

# Charge events between from and to: rising edges of the switch drive
proc regulate::events {times fire from to level} {
    set found {}
    foreach t [wave::crossings $times $fire $level] {
        if {$t >= $from && $t <= $to} {
            lappend found $t
        }
    }
    return $found
}

# Average of vout over the whole limit cycles between the first and the last
# charge event of a window; at least one whole limit cycle is needed.
proc regulate::cycle_average {times vout events what} {
    if {[llength $events] < 2} {
        error "regulate: fewer than two charge events $what, so no whole limit cycle"
    }
    return [wave::average $times $vout [lindex $events 0] [lindex $events end]]
}

# Median spacing of the events, the limit cycle's length
proc regulate::limit_cycle {events} {
    set gaps {}
    foreach a [lrange $events 0 end-1] b [lrange $events 1 end] {
        lappend gaps [expr {$b - $a}]
    }
    set gaps [lsort -real $gaps]
    return [lindex $gaps [expr {[llength $gaps] / 2}]]
}

# Time after the step at which the moving average, one limit cycle long,
# last leaves the band of +-band about the settled average (0 if it never does)
proc regulate::recovery {times vout step settled length band} {
    set running [wave::integral $times $vout]
    set last_out ""
    foreach t $times {
        if {$t < $step + $length} {
            continue
        }
        set mean [expr {([wave::at $times $running $t] - [wave::at $times $running [expr {$t - $length}]]) / $length}]
        if {abs($mean - $settled) > $band} {
            set last_out $t
        }
    }
    if {$last_out eq ""} {
        return 0.0
    }
    return [expr {$last_out - $step}]
}

# All figures. settle is the time allowed after regulation starts before the
# 100 uA window opens; tail is the settled 1 mA window at the end.
proc regulate::figures {table log} {
    set given [regulate::printed $log {tap_v t_regulate t_step t_end tail_s vin_v}]
    dict with given {}
    set times [wave::column $table time]
    set vout [wave::column $table v(vout)]
    set fire [wave::column $table v(xana.fire)]
    set level [expr {$vin_v / 2.0}]

    set low_events [regulate::events $times $fire $t_regulate $t_step $level]
    set low_average [regulate::cycle_average $times $vout $low_events "at 100 uA"]
    set from [lindex $low_events 0]
    set to [lindex $low_events end]
    set iin [wave::average $times [wave::column $table i(vsense_core)] $from $to]
    set iddl [wave::average $times [wave::column $table i(vsense_vddl)] $from $to]

    set tail_events [regulate::events $times $fire [expr {$t_end - $tail_s}] $t_end $level]
    set high_average [regulate::cycle_average $times $vout $tail_events "at 1 mA"]
    lassign [wave::extremes $times $vout [lindex $tail_events 0] $t_end] low high
    set length [regulate::limit_cycle $tail_events]
    set recovered [regulate::recovery $times $vout $t_step $high_average $length 2e-3]

    return [dict create \
        error_100u_mv [expr {abs($low_average - $tap_v) * 1e3}] \
        error_1m_mv [expr {abs($high_average - $tap_v) * 1e3}] \
        ripple_1m_mv [expr {($high - $low) * 1e3}] \
        recovery_us [expr {$recovered * 1e6}] \
        iin_100u_ua [expr {abs($iin) * 1e6}] \
        iddl_100u_ua [expr {abs($iddl) * 1e6}] \
        limit_cycles_100u [expr {[llength $low_events] - 1}] \
        limit_cycle_1m_us [expr {$length * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main [info script] regulate::figures
}
