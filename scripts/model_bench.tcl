# Model bench: block sweeps at the corner, the real-number model on them, and
# the whole circuit at code 7 for the comparison

set here [file dirname [file normalize [info script]]]
source [file join $here regulate.tcl]
source [file join $here model_deck.tcl]
source [file join $here model_sweep.tcl]

namespace eval model_bench {
    variable model_runs {
        sweep     {error_max_mv}
        startup   {startup_us}
        agreement {vout_100u_v trim_code}
    }
}

# Cycle-averaged output of the model against the transistors, in mV
proc model_bench::agreement {model transistor} {
    return [expr {abs($model - $transistor) * 1e3}]
}

# The model's three runs on one parameter file, each with its own log
proc model_bench::run_model {root folder params} {
    variable model_runs
    set vvp [file join $root build model model_tb.vvp]
    if {![file exists $vvp]} {
        error "model_bench: the model is not built ($vvp)"
    }
    set found {}
    dict for {run names} $model_runs {
        set log [file join $folder model_$run.log]
        if {[catch {exec vvp -n $vvp +params=$params +run=$run > $log 2>@1} message]} {
            error "model_bench: the model's $run run failed ($message); see $log"
        }
        set found [dict merge $found [regulate::printed $log $names]]
    }
    return $found
}

# The whole circuit at code 7, from the corner's header and cell netlist
proc model_bench::run_whole {root folder header netlist} {
    set whole [file join $folder whole]
    file mkdir $whole
    set vvp [file join $root build rtl armquant_ctrl.vvp]
    if {![file exists $vvp]} {
        error "model_bench: the controller is not built ($vvp)"
    }
    noise::write_text [file join $whole run.sp] \
        [model_deck::deck $header $netlist [file join $root benches regulate.sp] $vvp]
    set status [catch {exec -ignorestderr sh -c "cd '$whole' && stdbuf -oL ngspice -b run.sp > run.log 2>&1"} message]
    set log [noise::read_text [file join $whole run.log]]
    if {[llength [set failed [noise::failures $log]]]} {
        error "model_bench: the whole-circuit run failed: [lindex $failed 0]"
    }
    if {$status} {
        error "model_bench: ngspice failed ($message); see [file join $whole run.log]"
    }
    set figures [regulate::figures [wave::read [file join $whole regulate.dat]] [file join $whole run.log]]
    return [dict merge $figures [regulate::printed [file join $whole run.log] {trim_code}]]
}

proc model_bench::run {root} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "model_bench: $name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)

    model_sweep::run
    cd $root
    set params [file join $folder $model_sweep::parameter_file]
    set model [model_bench::run_model $root $folder $params]
    set whole [model_bench::run_whole $root $folder $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]

    puts [format "error_max_mv = %.6g" [dict get $model error_max_mv]]
    puts [format "startup_us = %.6g" [dict get $model startup_us]]
    puts [format "model_vout_v = %.7g" [dict get $model vout_100u_v]]
    puts [format "transistor_vout_v = %.7g" [dict get $whole vout_100u_v]]
    puts [format "model_trim_code = %d" [expr {round([dict get $model trim_code])}]]
    puts [format "transistor_trim_code = %d" [expr {round([dict get $whole trim_code])}]]
    puts [format "agreement_mv = %.6g" \
        [model_bench::agreement [dict get $model vout_100u_v] [dict get $whole vout_100u_v]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::run [pwd]} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
