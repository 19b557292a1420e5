package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts model_fault.tcl]

set here [file dirname [file normalize [info script]]]
set parameters [model_sweep::parse_parameters [model_sweep::read_text [file join $here cases model_parameters_tt.txt]]]

test base-1 {offsets and the trim transfer go back to volts} -body {
    set points [model_fault::base_points $parameters]
    list [format %.6g [model_sweep::point $points offset 7]] [format %.6g [model_sweep::point $points trim7 32]]
} -result {0.00059375 -3.90625e-05}

test base-2 {the idle energy goes back to a charge at VIN} -body {
    set points [model_fault::base_points $parameters]
    format %.4g [expr {[model_sweep::point $points idle_charge 3] * 3.3}]
} -result 1.12e-11

test base-3 {records rebuilt from the base points give the base's trip points and idle energy} -body {
    set points [model_fault::base_points $parameters]
    foreach kind {charge charge_vout charge_vin} {
        dict for {key value} [dict get $parameters $kind] {
            set at [expr {$kind eq "charge_vout" ? round($key * 16 / 3.0) : $key}]
            dict set points $kind $at $value
        }
    }
    foreach code {1 2 3 4 5 6 7 8 9 10 11 12 13 14} {
        dict set points gate $code 1e-13
        dict set points switch $code 1e-9
    }
    set rebuilt [model_sweep::parse_parameters [model_sweep::format_parameters \
        [model_sweep::records tt 3.3 1.2 $points 650.09] {}]]
    list [dict get $rebuilt offset 7] [dict get $rebuilt trim7 63] [dict get $rebuilt half7] \
        [format %.4g [dict get $rebuilt energy_idle]]
} -result {0.59375 42.2092 0.632812 1.12e-11}

test judge-1 {an error beyond 5 mV fails the check} -body {
    model_fault::judge "worst at code 14, 1000 uA\nerror_max_mv = 23.5\n"
} -result {the model's error is beyond its limit: 23.5 mV against 5.0 mV}

test judge-2 {an error inside the limit passes} -body {
    model_fault::judge "error_max_mv = 3.0389\n"
} -result {}

test judge-3 {a log without the figure fails to judge} -body {
    model_fault::judge "model_tb: run failed\n"
} -returnCodes error -match glob -result {*gave no error_max_mv*}

test judge-4 {a garbled figure fails to judge} -body {
    model_fault::judge "error_max_mv = nan\n"
} -returnCodes error -match glob -result {*gave no error_max_mv*}

cleanupTests
