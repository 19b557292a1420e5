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
# last leaves the band of +-band about the settled average (0 if it never
# does). A record that ends outside the band reads its whole length.
proc regulate::recovery {times vout step settled length band} {
    if {$length <= 0} {
        error "regulate: limit cycle of $length s"
    }
    if {$step + $length > [lindex $times end]} {
        error "regulate: the record ends within one limit cycle of the step"
    }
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

# Column of the selected ladder tap, named by the code the deck printed
proc regulate::tap_column {table code} {
    if {$code != round($code) || $code < 1 || $code > 14} {
        error "regulate: code $code has no ladder tap"
    }
    return [wave::column $table [format "v(xana.xsense.t%d)" [expr {round($code)}]]]
}

# Average error of vout over [from, to], in mV, against the tap node averaged
# over the same window and against the ideal tap code x 3/16
proc regulate::errors {times vout tap code from to} {
    set rail [wave::average $times $vout $from $to]
    set node [wave::average $times $tap $from $to]
    set ideal [expr {$code * 3.0 / 16}]
    return [list [expr {abs($rail - $node) * 1e3}] [expr {abs($rail - $ideal) * 1e3}]]
}

# All figures. The 100 uA window is the limit cycle between the last two
# charge events before the step, since earlier ones may be the rail catching
# up from its preset. The settled 1 mA window holds the whole limit cycles
# from t_tail to the end. A run with load_step 0 ends after the 100 uA
# window and gives only its figures.
proc regulate::figures {table log} {
    set given [regulate::printed $log {code vin_v load_step t_regulate t_end}]
    dict with given {}
    if {$load_step != 0 && $load_step != 1} {
        error "regulate: load_step $load_step is neither 0 nor 1"
    }
    if {$load_step} {
        set given [regulate::printed $log {t_step t_tail}]
        dict with given {}
    } else {
        set t_step $t_end
        set t_tail $t_end
    }

    if {!($t_regulate < $t_step && $t_step <= $t_tail && $t_tail <= $t_end)
            || ($load_step && !($t_step < $t_tail && $t_tail < $t_end))} {
        error "regulate: times out of order: regulation $t_regulate, step $t_step, tail $t_tail, end $t_end"
    }
    set times [wave::column $table time]
    if {$t_end > [lindex $times end] * (1 + 1e-6)} {
        error "regulate: the table ends before $t_end"
    }
    set vout [wave::column $table v(vout)]
    set fire [wave::column $table v(xana.fire)]
    set tap [regulate::tap_column $table $code]
    set level [expr {$vin_v / 2.0}]

    set low_events [regulate::events $times $fire $t_regulate $t_step $level]
    if {[llength $low_events] < 2} {
        error "regulate: fewer than two charge events at 100 uA, so no whole limit cycle"
    }
    set from [lindex $low_events end-1]
    set to [lindex $low_events end]
    set low_cycle [expr {$to - $from}]
    lassign [regulate::errors $times $vout $tap $code $from $to] error_low error_low_ideal
    set iin [wave::average $times [wave::column $table i(vsense_core)] $from $to]
    set iddl [wave::average $times [wave::column $table i(vsense_vddl)] $from $to]
    set found [dict create \
        vout_100u_v [wave::average $times $vout $from $to] \
        error_100u_mv $error_low \
        error_100u_ideal_mv $error_low_ideal \
        iin_100u_ua [expr {abs($iin) * 1e6}] \
        iddl_100u_ua [expr {abs($iddl) * 1e6}] \
        limit_cycle_100u_us [expr {$low_cycle * 1e6}]]
    if {!$load_step} {
        return $found
    }

    set tail_events [regulate::events $times $fire $t_tail $t_end $level]
    if {[llength $tail_events] < 3} {
        error "regulate: fewer than three charge events at 1 mA after $t_tail, so no two whole limit cycles"
    }
    set from [lindex $tail_events 0]
    set to [lindex $tail_events end]
    set settled [wave::average $times $vout $from $to]
    lassign [regulate::errors $times $vout $tap $code $from $to] error_high error_high_ideal
    lassign [wave::extremes $times $vout $from $to] low high
    set length [regulate::limit_cycle $tail_events]
    set recovered [regulate::recovery $times $vout $t_step $settled $length 2e-3]

    return [dict merge $found [dict create \
        error_1m_mv $error_high \
        error_1m_ideal_mv $error_high_ideal \
        ripple_1m_mv [expr {($high - $low) * 1e3}] \
        recovery_us [expr {$recovered * 1e6}] \
        limit_cycle_1m_us [expr {$length * 1e6}]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    wave::main [info script] regulate::figures
}
