package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts model_bench.tcl]

set scratch [makeDirectory model_bench_scratch]

test agreement-1 {the model above the transistors, in mV} -body {
    format %.3f [model_bench::agreement 1.313900 1.313260]
} -result 0.640

test agreement-2 {the model below the transistors reads the same magnitude} -body {
    format %.3f [model_bench::agreement 1.313260 1.313900]
} -result 0.640

test agreement-3 {a volt apart is a thousand millivolts, not a volt} -body {
    format %.1f [model_bench::agreement 2.0 1.0]
} -result 1000.0

test model-1 {a model that is not built fails} -body {
    model_bench::run_model $scratch $scratch [file join $scratch params.txt]
} -returnCodes error -match glob -result {*the model is not built*}

test model-2 {a model run that prints no figure fails} -body {
    file mkdir [file join $scratch build model]
    set source [file join $scratch quiet.v]
    set handle [open $source w]
    puts $handle "module quiet; initial begin \$display(\"error_max = 1\"); \$finish; end endmodule"
    close $handle
    exec iverilog -g2012 -o [file join $scratch build model model_tb.vvp] $source
    model_bench::run_model $scratch $scratch [file join $scratch params.txt]
} -returnCodes error -match glob -result {*does not give error_max_mv*}

test whole-1 {a controller that is not built fails} -body {
    model_bench::run_whole $scratch $scratch header.spice cells.spice
} -returnCodes error -match glob -result {*the controller is not built*}

test run-1 {a run outside signoff fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {model_bench::run $scratch} message]
    array set ::env $saved
    list $status $message
} -match glob -result {1 {model_bench: SIGNOFF_* is not set}}

cleanupTests
