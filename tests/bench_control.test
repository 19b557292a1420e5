package require tcltest
namespace import ::tcltest::*

# The control sections of the regulate, offset and VIN step benches, run by
# ngspice on behavioural stand-ins with a known trip point (tests/cases).

source [file join [file dirname [info script]] .. scripts regulate.tcl]

set scratch [makeDirectory bench_control_scratch]
set here [file dirname [file normalize [info script]]]
set benches [file normalize [file join $here .. benches]]

# Copy of a case deck with its parameters overridden and the bench includes
# reached from the scratch folder; runs ngspice there and returns the folder.
proc run_case {deck name overrides} {
    global scratch here benches
    set folder [file join $scratch $name]
    file mkdir $folder
    set handle [open [file join $here cases $deck] r]
    set text [read $handle]
    close $handle
    set text [string map [list ../../benches/ $benches/] $text]
    if {![regsub -line {^(\.param t_rst=.*)$} $text "\\1\n.param $overrides" text]} {
        error "no .param t_rst line in $deck"
    }
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $text
    close $handle
    set previous [pwd]
    cd $folder
    try {
        exec ngspice -b deck.sp >& run.log
    } finally {
        cd $previous
    }
    return $folder
}

proc regulate_case {name overrides} {
    set folder [run_case regulate_loop.sp $name $overrides]
    regulate::figures [wave::read [file join $folder regulate.dat]] [file join $folder run.log]
}

proc log_text {folder} {
    set handle [open [file join $folder run.log] r]
    set text [read $handle]
    close $handle
    return $text
}

proc offset_case {name overrides} {
    set text [log_text [run_case offset_loop.sp $name $overrides]]
    set found {}
    foreach name {residual_mv residual_ideal_mv cal_cycles} {
        if {[regexp "(?m)^$name = (\\S+)" $text -> value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc vin_step_case {name overrides} {
    set folder [run_case vin_step_loop.sp $name $overrides]
    set text [log_text $folder]
    set found [dict create log $text]
    foreach name {residual_3v0_mv residual_3v6_mv shift_mv shift_abs_mv cal_cycles vin_cal_v vin_search_v} {
        if {[regexp "(?m)^$name = (\\S+)" $text -> value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc vin_step_figures {got} {
    set figures {}
    foreach name {residual_3v0_mv residual_3v6_mv shift_mv shift_abs_mv} {
        lappend figures [format %.1f [dict get $got $name]]
    }
    return $figures
}

# A trip point 1 mV above the tap node and a quantum of 1 mV (0.98 mV in the
# 246 ns that fire is high): the rail averages about 1.5 mV above the node,
# less the droop of about 0.05 mV between the decision and the charge.
test regulate-flow-1 {a trip point above the tap node} -body {
    set got [regulate_case above {offset=1m}]
    list [expr {abs([dict get $got error_100u_mv] - 1.44) < 0.1}] \
        [format %.2f [expr {[dict get $got error_100u_ideal_mv] - [dict get $got error_100u_mv]}]] \
        [format %.0f [dict get $got limit_cycle_100u_us]]
} -result {1 0.80 10}

test regulate-flow-2 {a trip point below the tap node} -body {
    set got [regulate_case below {offset=-1m}]
    list [expr {abs([dict get $got error_100u_mv] - 0.54) < 0.1}] \
        [expr {abs([dict get $got error_100u_ideal_mv] - 0.26) < 0.1}]
} -result {1 1}

test regulate-flow-3 {the step comes at the second charge event and the tail holds three} -body {
    set folder [run_case regulate_loop.sp events {offset=0}]
    set given [regulate::printed [file join $folder run.log] {t_regulate t_step t_tail t_end vin_v}]
    dict with given {}
    set table [wave::read [file join $folder regulate.dat]]
    set times [wave::column $table time]
    set fire [wave::column $table v(xana.fire)]
    list [llength [regulate::events $times $fire $t_regulate $t_step 1.65]] \
        [llength [regulate::events $times $fire $t_tail $t_end 1.65]] \
        [format %.1f [expr {($t_tail - $t_step) * 1e6}]]
} -result {3 3 20.0}

test regulate-flow-4 {a rail whose trip point is far below never charges, and the run fails} -body {
    set folder [run_case regulate_loop.sp never {offset=-20m}]
    list [regexp {regulate: no charge event after an idle cycle at 100 uA} [log_text $folder]] \
        [catch {regulate::figures [wave::read [file join $folder regulate.dat]] [file join $folder run.log]} message] \
        $message
} -match glob -result {1 1 {regulate: the log does not give *}}

test regulate-flow-5 {a calibration that never hands over fails} -body {
    set folder [run_case regulate_loop.sp late {t_handover=100u}]
    list [regexp {regulate: no handover} [log_text $folder]] \
        [catch {regulate::figures [wave::read [file join $folder regulate.dat]] [file join $folder run.log]}]
} -result {1 1}

test regulate-flow-6 {a rail that charges in every cycle and never rises fails} -body {
    set folder [run_case regulate_loop.sp every {q=0 offset=1m}]
    list [regexp {regulate: no charge event after an idle cycle at 100 uA} [log_text $folder]] \
        [catch {regulate::figures [wave::read [file join $folder regulate.dat]] [file join $folder run.log]}]
} -result {1 1}

test regulate-flow-7 {a run without the load step ends at the second charge event at 100 uA} -body {
    set folder [run_case regulate_loop.sp short {offset=1m load_step=0}]
    set text [log_text $folder]
    set given [regulate::printed [file join $folder run.log] {t_regulate t_end vin_v}]
    dict with given {}
    set table [wave::read [file join $folder regulate.dat]]
    set times [wave::column $table time]
    set fire [wave::column $table v(xana.fire)]
    set got [regulate::figures $table [file join $folder run.log]]
    set events [regulate::events $times $fire $t_regulate $t_end 1.65]
    list [regexp {(?m)^t_step} $text] [expr {$t_end - [lindex $events end] < 0.1e-6}] \
        [expr {abs([dict get $got error_100u_mv] - 1.44) < 0.1}] [dict exists $got ripple_1m_mv]
} -result {0 1 1 0}

# Trip point 1.3 mV from a tap node 0.8 mV above the ideal tap; the
# bisection resolves 62.5 uV.
test offset-flow-1 {a trip point above the tap node} -body {
    set got [offset_case above {offset=1.3m}]
    list [format %.1f [dict get $got residual_mv]] [format %.1f [dict get $got residual_ideal_mv]]
} -result {1.3 2.1}

test offset-flow-2 {a trip point below the tap node} -body {
    set got [offset_case below {offset=-1.3m}]
    list [format %.1f [dict get $got residual_mv]] [format %.1f [dict get $got residual_ideal_mv]]
} -result {1.3 0.5}

test offset-flow-3 {the tap node is averaged over the search} -body {
    set got [offset_case rippled {offset=0.5m node_kick=0.4m}]
    format %.1f [dict get $got residual_mv]
} -result 0.5

test offset-flow-4 {calibration cycles from reset release to the handover} -body {
    format %.1f [dict get [offset_case cycles {t_handover=20.25u}] cal_cycles]
} -result 38.5

test offset-flow-5 {a calibration that never hands over prints no residual} -body {
    set got [offset_case late {t_handover=100u}]
    dict exists $got residual_mv
} -result 0

# Trip points beyond the search's first window of 2 mV, above and below: the
# search widens the end that did not move and still resolves 62.5 uV.
test offset-flow-6 {a trip point above the first window is still measured} -body {
    set got [offset_case wide_above {offset=5m}]
    list [format %.1f [dict get $got residual_mv]] [format %.1f [dict get $got residual_ideal_mv]]
} -result {5.0 5.8}

test offset-flow-7 {a trip point below the first window is still measured} -body {
    set got [offset_case wide_below {offset=-9m}]
    list [format %.1f [dict get $got residual_mv]] [format %.1f [dict get $got residual_ideal_mv]]
} -result {9.0 8.2}

# Trip point 1.3 mV above the tap node at 3.0 V, moving 10 mV per volt of
# VIN, so 6 mV between 3.0 V and 3.6 V.
test vin-step-flow-1 {a trip point that rises with VIN} -body {
    set got [vin_step_case rising {slope=10m t_handover=20.25u}]
    concat [vin_step_figures $got] [format %.1f [dict get $got cal_cycles]] \
        [format %.2f [dict get $got vin_cal_v]] [format %.2f [dict get $got vin_search_v]]
} -result {1.3 7.3 6.0 6.0 38.5 3.00 3.60}

test vin-step-flow-2 {a trip point that falls with VIN} -body {
    vin_step_figures [vin_step_case falling {slope=-10m}]
} -result {1.3 4.7 -6.0 6.0}

test vin-step-flow-3 {a trip point that ignores VIN} -body {
    vin_step_figures [vin_step_case still {slope=0}]
} -result {1.3 1.3 0.0 0.0}

test vin-step-flow-4 {a shift beyond the search range prints no figure} -body {
    set got [vin_step_case beyond {slope=40m}]
    list [regexp {vin_step: trip point above the range of search 1} [dict get $got log]] \
        [dict exists $got shift_mv] [dict exists $got residual_3v0_mv]
} -result {1 0 0}

test vin-step-flow-5 {a calibration that never hands over prints no figure} -body {
    set got [vin_step_case late {t_handover=100u}]
    list [regexp {vin_step: no handover} [dict get $got log]] [dict exists $got shift_mv]
} -result {1 0}

test vin-step-flow-6 {a second search inside the VIN ramp prints no figure} -body {
    set got [vin_step_case ramping {t_settle=-3u}]
    list [regexp {vin_step: VIN averaged \S+ V in the second search} [dict get $got log]] \
        [dict exists $got shift_mv]
} -result {1 0}

cleanupTests
