package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts regulate.tcl]

set scratch [makeDirectory regulate_scratch]

# Sawtooth of a regulated rail from its trip point (bottom): a jump of q at
# each charge event, half a period after from and then every period, and a
# linear droop in between, so its mean over whole periods is bottom + q/2.
# fire is high for the first tenth of each period.
proc sawtooth {bottom q period from to step} {
    set times {}
    set values {}
    set fire {}
    for {set t $from} {$t <= $to + 1e-15} {set t [expr {$t + $step}]} {
        set phase [expr {fmod($t - $from + $period / 2, $period) / $period}]
        lappend times $t
        lappend values [expr {$bottom + $q * (1.0 - $phase)}]
        lappend fire [expr {$phase < 0.1 ? 3.3 : 0.0}]
    }
    return [list $times $values $fire]
}

proc constant {times value} {
    lmap t $times {set value}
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

proc write_log {path values} {
    set handle [open $path w]
    dict for {name value} $values {
        puts $handle "$name = $value"
    }
    close $handle
}

test errors-1 {a sawtooth averages to its trip point plus half a quantum} -body {
    lassign [sawtooth 1.3125 0.004 10e-6 0 40e-6 10e-9] times vout fire
    set events [regulate::events $times $fire 0 40e-6 1.65]
    set tap [constant $times 1.3125]
    lassign [regulate::errors $times $vout $tap 7 [lindex $events 0] [lindex $events end]] node ideal
    list [llength $events] [format %.2f $node] [format %.2f $ideal]
} -result {4 2.00 2.00}

test errors-2 {the error is read against the tap node, the ideal tap beside it} -body {
    lassign [sawtooth 2.6270 0.002 5e-6 0 23e-6 5e-9] times vout fire
    set events [regulate::events $times $fire 0 23e-6 1.65]
    set tap [constant $times 2.6258]
    lassign [regulate::errors $times $vout $tap 14 [lindex $events 0] [lindex $events end]] node ideal
    list [format %.2f $node] [format %.2f $ideal]
} -result {2.20 3.00}

test errors-3 {a rail below its tap node reads the same magnitude} -body {
    lassign [sawtooth 1.3100 0.002 5e-6 0 23e-6 5e-9] times vout fire
    set events [regulate::events $times $fire 0 23e-6 1.65]
    set tap [constant $times 1.3125]
    lassign [regulate::errors $times $vout $tap 7 [lindex $events 0] [lindex $events end]] node ideal
    list [format %.2f $node] [format %.2f $ideal]
} -result {1.50 1.50}

test errors-4 {the tap node is averaged over the window, not read once} -body {
    lassign [sawtooth 1.3125 0.002 5e-6 0 23e-6 5e-9] times vout fire
    set events [regulate::events $times $fire 0 23e-6 1.65]
    set tap [lmap t $times {expr {1.3125 + 0.002 * (fmod($t, 1e-6) < 0.5e-6 ? 1 : -1)}}]
    lassign [regulate::errors $times $vout $tap 7 [lindex $events 0] [lindex $events end]] node ideal
    format %.2f $node
} -result 1.00

test events-1 {only rising edges inside the window count} -body {
    lmap t [regulate::events {0 1 2 3 4 5 6 7 8} {0 3 3 0 3 0 0 3 0} 0.5 6 1.65] {format %.2f $t}
} -result {0.55 3.55}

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

# A settled sawtooth with rectangular excursions of the mean, each
# {start end shift}. The moving average over one period leaves a 2 mV band
# for a 4 mV shift exactly while more than half its window lies inside the
# excursion, so the last exit comes half a period after the excursion ends.
proc excursions {period step end shifts} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $end + 1e-15} {set t [expr {$t + 5e-9}]} {
        set v [expr {1.0 + 0.002 * (1.0 - fmod($t, $period) / $period)}]
        foreach shift $shifts {
            lassign $shift from to size
            if {$t >= $step + $from && $t < $step + $to} {
                set v [expr {$v + $size}]
            }
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

test recovery-5 {a rail back in the band 25 us after the step reads 25 us} -body {
    lassign [excursions 2e-6 10e-6 50e-6 {{0 24e-6 -0.004}}] times vout
    format %.2f [expr {[regulate::recovery $times $vout 10e-6 1.001 2e-6 2e-3] * 1e6}]
} -result 25.00

test recovery-6 {the last of two exits counts, a large early one before a small late one} -body {
    lassign [excursions 2e-6 10e-6 50e-6 {{0 4e-6 -0.008} {11e-6 15e-6 0.004}}] times vout
    format %.2f [expr {[regulate::recovery $times $vout 10e-6 1.001 2e-6 2e-3] * 1e6}]
} -result 16.00

# An 8 mV shift keeps the average out while a quarter of the window is in it
test recovery-7 {the last of two exits counts, a small early one before a large late one} -body {
    lassign [excursions 2e-6 10e-6 50e-6 {{0 4e-6 0.004} {11e-6 15e-6 -0.008}}] times vout
    format %.2f [expr {[regulate::recovery $times $vout 10e-6 1.001 2e-6 2e-3] * 1e6}]
} -result 16.50

test recovery-8 {a record that ends outside the band reads its whole length} -body {
    lassign [excursions 2e-6 10e-6 40e-6 {{0 40e-6 -0.004}}] times vout
    format %.2f [expr {[regulate::recovery $times $vout 10e-6 1.001 2e-6 2e-3] * 1e6}]
} -result 30.00

test recovery-9 {a record shorter than one limit cycle after the step fails} -body {
    lassign [excursions 2e-6 10e-6 11e-6 {}] times vout
    regulate::recovery $times $vout 10e-6 1.001 2e-6 2e-3
} -returnCodes error -match glob -result {*within one limit cycle*}

# A whole run at code 14 with the tap node 0.8 mV above the ideal tap:
# 100 uA limit cycles of 20 us (a catch-up charge first), the step, 1 mA
# limit cycles of 2 us whose mean sits 4 mV low for the first recovery_end
# minus 1 us, and the tail from tail_after.
proc whole_run {path log recovery_end tail_after end_after} {
    set node 2.6258
    set step 61.0e-6
    lassign [sawtooth [expr {$node + 0.0002}] 0.002 20e-6 11e-6 $step 5e-9] t1 v1 f1
    lassign [excursions 2e-6 0 [expr {$end_after - 5e-9}] [list [list 0 [expr {$recovery_end - 1e-6}] -0.004]]] t2 v2
    set t2 [lmap t $t2 {expr {$t + $step + 5e-9}}]
    set v2 [lmap v $v2 {expr {$v - 1.0 + $node - 0.0005}}]
    set f2 [lmap t $t2 {expr {fmod($t - $step, 2e-6) < 0.2e-6 ? 3.3 : 0.0}}]

    # a catch-up charge in the first cycle of regulation
    set f1 [lmap t $t1 fire $f1 {expr {$t > 10.5e-6 && $t < 10.7e-6 ? 3.3 : $fire}}]
    set times [concat {0 5e-9 10e-6 10.5e-6 10.7e-6} [lrange $t1 1 end] $t2]
    set lead [list $node $node $node $node $node]
    set vout [concat $lead [lrange $v1 1 end] $v2]
    set fire [concat {0 0 0 3.3 0} [lrange $f1 1 end] $f2]
    write_table $path [list $times $vout $fire [constant $times $node] \
        [constant $times -5.0e-6] [constant $times -2.0e-6]] \
        {time v(vout) v(xana.fire) v(xana.xsense.t14) i(vsense_core) i(vsense_vddl)}
    write_log $log [dict create code 14 vin_v 3.3 load_step 1 t_regulate 10e-6 t_step $step \
        t_tail [expr {$step + $tail_after}] t_end [lindex $times end]]
}

proc run_figures {args} {
    global scratch
    whole_run [file join $scratch run.dat] [file join $scratch run.log] {*}$args
    regulate::figures [wave::read [file join $scratch run.dat]] [file join $scratch run.log]
}

test figures-1 {the figures of a synthetic run} -body {
    set got [run_figures 8e-6 20e-6 26e-6]
    set out {}
    foreach name {error_100u_mv error_100u_ideal_mv error_1m_mv error_1m_ideal_mv ripple_1m_mv
            iin_100u_ua iddl_100u_ua limit_cycle_100u_us limit_cycle_1m_us} {
        lappend out [format %.2f [dict get $got $name]]
    }
    set out
} -result {1.20 2.00 0.50 1.30 2.00 5.00 2.00 20.00 2.00}

test figures-2 {a synthetic run that recovers 8 us after the step reads 8 us} -body {
    format %.1f [dict get [run_figures 8e-6 20e-6 26e-6] recovery_us]
} -result 8.0

test figures-3 {a synthetic run that recovers 25 us after the step reads 25 us} -body {
    format %.1f [dict get [run_figures 25e-6 30e-6 36e-6] recovery_us]
} -result 25.0

test figures-4 {a tail with fewer than three charge events fails} -body {
    run_figures 8e-6 20e-6 23e-6
} -returnCodes error -match glob -result {*fewer than three charge events*}

test figures-5 {a table without the selected tap node fails} -body {
    whole_run [file join $scratch run.dat] [file join $scratch run.log] 8e-6 20e-6 26e-6
    set log [file join $scratch other.log]
    write_log $log [dict create code 7 vin_v 3.3 load_step 1 t_regulate 10e-6 t_step 61e-6 t_tail 81e-6 t_end 87e-6]
    regulate::figures [wave::read [file join $scratch run.dat]] $log
} -returnCodes error -match glob -result {wave: no column v(xana.xsense.t7) *}

test figures-6 {a code with no ladder tap fails} -body {
    regulate::tap_column [dict create names {time} data {{0 1}}] 7.5
} -returnCodes error -match glob -result {*no ladder tap*}

test figures-7 {times out of order fail} -body {
    set log [file join $scratch order.log]
    write_log $log [dict create code 14 vin_v 3.3 load_step 1 t_regulate 10e-6 t_step 61e-6 t_tail 50e-6 t_end 90e-6]
    regulate::figures [dict create names {time} data {{0 1}}] $log
} -returnCodes error -match glob -result {*out of order*}

test figures-8 {a single charge event at 100 uA fails} -body {
    set dat [file join $scratch one.dat]
    set log [file join $scratch one.log]
    lassign [sawtooth 1.3125 0.002 20e-6 0 60e-6 10e-9] times vout fire
    write_table $dat [list $times $vout $fire [constant $times 1.3125] [constant $times 0] [constant $times 0]] \
        {time v(vout) v(xana.fire) v(xana.xsense.t7) i(vsense_core) i(vsense_vddl)}
    write_log $log [dict create code 7 vin_v 3.3 load_step 1 t_regulate 1e-6 t_step 15e-6 t_tail 35e-6 t_end 60e-6]
    regulate::figures [wave::read $dat] $log
} -returnCodes error -match glob -result {*fewer than two charge events*}

# The 100 uA part of the synthetic run alone, as a code-7 run ends
proc short_run {path log end} {
    set node 1.3133
    lassign [sawtooth [expr {$node + 0.0004}] 0.002 20e-6 11e-6 $end 5e-9] times vout fire
    write_table $path [list $times $vout $fire [constant $times $node] \
        [constant $times -5.0e-6] [constant $times -2.0e-6]] \
        {time v(vout) v(xana.fire) v(xana.xsense.t7) i(vsense_core) i(vsense_vddl)}
    write_log $log [dict create code 7 vin_v 3.3 load_step 0 t_regulate 10e-6 t_end [lindex $times end]]
}

test short-1 {a run that ends after the 100 uA window gives only its figures} -body {
    short_run [file join $scratch short.dat] [file join $scratch short.log] 52e-6
    set got [regulate::figures [wave::read [file join $scratch short.dat]] [file join $scratch short.log]]
    list [format %.2f [dict get $got error_100u_mv]] [format %.2f [dict get $got limit_cycle_100u_us]] \
        [format %.2f [dict get $got iin_100u_ua]] [dict exists $got error_1m_mv] [dict exists $got recovery_us]
} -result {1.40 20.00 5.00 0 0}

test short-5 {the rail's own average over the 100 uA window, above its tap node} -body {
    short_run [file join $scratch short.dat] [file join $scratch short.log] 52e-6
    set got [regulate::figures [wave::read [file join $scratch short.dat]] [file join $scratch short.log]]
    format %.5f [dict get $got vout_100u_v]
} -result 1.31470

test short-2 {a run that ends after one charge event at 100 uA fails} -body {
    short_run [file join $scratch short.dat] [file join $scratch short.log] 40e-6
    regulate::figures [wave::read [file join $scratch short.dat]] [file join $scratch short.log]
} -returnCodes error -match glob -result {*fewer than two charge events*}

test short-3 {a stepped run without its step time fails} -body {
    set log [file join $scratch nostep.log]
    write_log $log [dict create code 7 vin_v 3.3 load_step 1 t_regulate 10e-6 t_end 52e-6]
    regulate::figures [dict create names {time} data {{0 1}}] $log
} -returnCodes error -match glob -result {*does not give t_step*}

test short-4 {a log without load_step fails} -body {
    set log [file join $scratch noflag.log]
    write_log $log [dict create code 7 vin_v 3.3 t_regulate 10e-6 t_end 52e-6]
    regulate::figures [dict create names {time} data {{0 1}}] $log
} -returnCodes error -match glob -result {*does not give load_step*}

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
    whole_run [file join $scratch run.dat] [file join $scratch run.log] 8e-6 20e-6 26e-6
    wave::column [wave::read [file join $scratch run.dat]] v(nothing)
} -returnCodes error -match glob -result {*no column*}

test printed-1 {a log without a value fails} -body {
    set path [file join $scratch part.log]
    set handle [open $path w]
    puts $handle "tap_v = 1.3125\nt_step = oops"
    close $handle
    regulate::printed $path {tap_v t_step}
} -returnCodes error -match glob -result {*does not give t_step*}

test printed-2 {a run that printed its reason and no times fails} -body {
    set path [file join $scratch failed.log]
    set handle [open $path w]
    puts $handle "regulate: no charge event at 100 uA within 0.000105 s\ncode = 7.000000e+00\nvin_v = 3.300000e+00"
    close $handle
    regulate::printed $path {code vin_v t_regulate t_step t_tail t_end}
} -returnCodes error -match glob -result {*does not give t_regulate*}

cleanupTests
