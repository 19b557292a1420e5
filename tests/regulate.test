package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts regulate.tcl]

set scratch [makeDirectory regulate_scratch]

# Sawtooth of a regulated rail: a jump of q at each charge event every
# period, a linear droop in between, so its mean is floor + q/2.
proc sawtooth {floor q period from to step} {
    set times {}
    set values {}
    set fire {}
    for {set t $from} {$t <= $to + 1e-15} {set t [expr {$t + $step}]} {
        set phase [expr {fmod($t - $from, $period) / $period}]
        lappend times $t
        lappend values [expr {$floor + $q * (1.0 - $phase)}]
        lappend fire [expr {$phase < 0.2 ? 3.3 : 0.0}]
    }
    return [list $times $values $fire]
}

proc write_table {path columns names} {
    set handle [open $path w]
    puts $handle $names
    set count [llength [lindex $columns 0]]
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach column $columns {
            lappend row [lindex $column $i]
        }
        puts $handle $row
    }
    close $handle
}

test cycle-average-1 {a sawtooth averages to its floor plus half a quantum} -body {
    lassign [sawtooth 1.3125 0.004 10e-6 0 40e-6 10e-9] times vout fire
    set events [regulate::events $times $fire 0 40e-6 1.65]
    format %.2f [expr {([regulate::cycle_average $times $vout $events test] - 1.3125) * 1e3}]
} -result 2.00

test cycle-average-2 {a part cycle at either end is left out} -body {
    lassign [sawtooth 0.5 0.002 5e-6 0 23e-6 5e-9] times vout fire
    set events [regulate::events $times $fire 1e-6 23e-6 1.65]
    list [llength $events] [format %.2f [expr {([regulate::cycle_average $times $vout $events test] - 0.5) * 1e3}]]
} -result {4 1.00}

test cycle-average-3 {fewer than two events fail} -body {
    lassign [sawtooth 0.5 0.002 50e-6 0 20e-6 5e-9] times vout fire
    regulate::cycle_average $times $vout [regulate::events $times $fire 1e-6 20e-6 1.65] test
} -returnCodes error -match glob -result {*fewer than two charge events*}

test extremes-1 {the ripple takes the lowest and the highest sample in either order} -body {
    list [wave::extremes {0 1 2 3} {0.2 0.9 0.1 0.5} 0 3] [wave::extremes {0 1 2 3} {0.1 0.5 0.2 0.9} 0 3]
} -result {{0.1 0.9} {0.1 0.9}}

test limit-cycle-1 {the median spacing of the events} -body {
    regulate::limit_cycle {0 1 3 5 7 8}
} -result 2

# After the step the mean falls by depth and returns as exp(-t/tau), under a
# sawtooth whose period equals the averaging length, so the moving average
# sees only the exponential: depth tau/T (exp(-(t-T)/tau) - exp(-t/tau)).
proc stepped {depth tau period step end} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $end + 1e-15} {set t [expr {$t + 2e-9}]} {
        set ramp [expr {0.003 * (1.0 - fmod($t, $period) / $period)}]
        set dip [expr {$t < $step ? 0.0 : $depth * exp(-($t - $step) / $tau)}]
        lappend times $t
        lappend values [expr {1.0 + $ramp - $dip}]
    }
    return [list $times $values]
}

proc expected_recovery {depth tau period band} {
    set t $period
    while {$depth * $tau / $period * (exp(-($t - $period) / $tau) - exp(-$t / $tau)) > $band} {
        set t [expr {$t + 1e-9}]
    }
    return $t
}

test recovery-1 {a known exponential recovery under a sawtooth} -body {
    lassign [stepped 0.010 3e-6 1e-6 10e-6 40e-6] times vout
    set got [regulate::recovery $times $vout 10e-6 1.0015 1e-6 2e-3]
    set want [expected_recovery 0.010 3e-6 1e-6 2e-3]
    expr {abs($got - $want) < 0.05e-6 ? "ok" : "got $got want $want"}
} -result ok

test recovery-2 {a dip upwards recovers in the same time} -body {
    lassign [stepped -0.010 3e-6 1e-6 10e-6 40e-6] times vout
    set got [regulate::recovery $times $vout 10e-6 1.0015 1e-6 2e-3]
    set want [expected_recovery 0.010 3e-6 1e-6 2e-3]
    expr {abs($got - $want) < 0.05e-6 ? "ok" : "got $got want $want"}
} -result ok

test recovery-3 {a twice slower recovery takes about twice as long} -body {
    lassign [stepped 0.010 6e-6 1e-6 10e-6 60e-6] times vout
    set got [regulate::recovery $times $vout 10e-6 1.0015 1e-6 2e-3]
    set want [expected_recovery 0.010 6e-6 1e-6 2e-3]
    expr {abs($got - $want) < 0.05e-6 && $got > 1.6 * [expected_recovery 0.010 3e-6 1e-6 2e-3] ? "ok" : "got $got want $want"}
} -result ok

test recovery-4 {a rail that never leaves the band recovers at once} -body {
    lassign [stepped 0.0 3e-6 1e-6 10e-6 30e-6] times vout
    regulate::recovery $times $vout 10e-6 1.0015 1e-6 2e-3
} -result 0.0

# A whole run: 100 uA sawtooth, then a step to a faster 1 mA sawtooth
proc whole_run {path log} {
    lassign [sawtooth 1.3130 0.003 20e-6 0 100e-6 5e-9] t1 v1 f1
    lassign [sawtooth 1.3110 0.003 3e-6 100.005e-6 160e-6 5e-9] t2 v2 f2
    set times [concat $t1 $t2]
    set core {}
    set logic {}
    foreach t $times {
        lappend core -5.0e-6
        lappend logic -2.0e-6
    }
    write_table $path [list $times [concat $v1 $v2] [concat $f1 $f2] $core $logic] \
        {time v(vout) v(xana.fire) i(vsense_core) i(vsense_vddl)}
    set handle [open $log w]
    puts $handle "tap_v = 1.3125\nt_regulate = 1e-6\nt_step = 100e-6\nt_end = 160e-6\ntail_s = 30e-6\nvin_v = 3.3"
    close $handle
}

test figures-1 {the figures of a synthetic run} -body {
    whole_run [file join $scratch run.dat] [file join $scratch run.log]
    set got [regulate::figures [wave::read [file join $scratch run.dat]] [file join $scratch run.log]]
    set out {}
    foreach name {error_100u_mv error_1m_mv ripple_1m_mv iin_100u_ua iddl_100u_ua} {
        lappend out [format %.2f [dict get $got $name]]
    }
    set out
} -result {2.00 0.00 3.00 5.00 2.00}

test read-1 {a missing table fails} -body {
    wave::read [file join $scratch none.dat]
} -returnCodes error -match glob -result {*no table*}

test read-2 {a garbled row fails} -body {
    set path [file join $scratch bad.dat]
    set handle [open $path w]
    puts $handle "time v(vout)\n0 1.0\n1e-9 abc\n2e-9 1.0"
    close $handle
    wave::read $path
} -returnCodes error -match glob -result {*not a number*}

test read-3 {a short row fails} -body {
    set path [file join $scratch short.dat]
    set handle [open $path w]
    puts $handle "time v(vout)\n0 1.0\n1e-9\n2e-9 1.0"
    close $handle
    wave::read $path
} -returnCodes error -match glob -result {*fields*}

test read-4 {a missing column fails} -body {
    whole_run [file join $scratch run.dat] [file join $scratch run.log]
    wave::column [wave::read [file join $scratch run.dat]] v(nothing)
} -returnCodes error -match glob -result {*no column*}

test printed-1 {a log without a value fails} -body {
    set path [file join $scratch part.log]
    set handle [open $path w]
    puts $handle "tap_v = 1.3125\nt_step = oops"
    close $handle
    regulate::printed $path {tap_v t_step}
} -returnCodes error -match glob -result {*does not give t_step*}

cleanupTests
