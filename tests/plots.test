package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts plots.tcl]

set scratch [makeDirectory plots_scratch]

proc quantum_runs {spec corner codes} {
    foreach code $codes {
        set folder [file join $spec quantum ${corner}_code_$code]
        file mkdir $folder
        plots::write_text [file join $folder run.log] "sbuf_delay_ns = 4.1\nstep_mv = [format %.2f [expr {1.0 + $code / 100.0}]]\n"
    }
}

# Figures
test figure-1 {a printed figure} -body {
    expr {[plots::figure "x = 1\nt_step = 6.3e-05\n" t_step] == 6.3e-05}
} -result 1

test figure-2 {a missing figure fails} -body {
    plots::figure "t_tail = 1e-5\n" t_step
} -returnCodes error -match glob -result {*no line 't_step = number'*}

test figure-3 {nan is no number} -body {
    plots::figure "step_mv = nan\n" step_mv
} -returnCodes error -match glob -result {*not a number*}

# Quantum runs
test quantum-1 {codes sorted as numbers, whatever the folder order} -body {
    set spec [file join $scratch spec1]
    quantum_runs $spec ss_hot {14 3 10 1 2 4 5 6 7 8 9 11 12 13}
    set rows [plots::quantum_rows $spec ss_hot]
    list [lindex $rows 0] [lindex $rows 9] [lindex $rows end]
} -result {{1 1.01} {10 1.1} {14 1.14}}

test quantum-2 {a missing code fails} -body {
    set spec [file join $scratch spec2]
    quantum_runs $spec ff_cold {1 2 3 4 5 6 7 8 9 10 11 12 13}
    plots::quantum_rows $spec ff_cold
} -returnCodes error -match glob -result {*13 quantum runs at ff_cold, not 14*}

test quantum-3 {a run without its figure fails} -body {
    set spec [file join $scratch spec3]
    quantum_runs $spec ss_hot {1 2 3 4 5 6 7 8 9 10 11 12 13 14}
    plots::write_text [file join $spec quantum ss_hot_code_5 run.log] "Timestep too small\n"
    plots::quantum_rows $spec ss_hot
} -returnCodes error -match glob -result {*no line 'step_mv = number'*code_5*}

# Tables
proc table_file {name text} {
    set path [file join $::scratch $name]
    plots::write_text $path $text
    return $path
}
set table [table_file t1.dat "time a b c\n0 1 2 3\n1e-6 4 5 6\n2e-6 7 8 9\n3e-6 10 11 12\n"]

test window-1 {columns by name, in the order asked} -body {
    plots::window $table {c a} 0.5e-6 2.5e-6
} -result {{1e-6 6 4} {2e-6 9 7}}

test window-2 {a missing column fails} -body {
    plots::window $table {d} 0 1
} -returnCodes error -match glob -result {*no column d*}

test window-3 {a short row fails} -body {
    plots::window [table_file t3.dat "time a\n0 1\n1e-6\n2e-6 3\n"] {a} 0 1
} -returnCodes error -match glob -result {*line 3 has 1 fields, not 2*}

test window-4 {an empty window fails} -body {
    plots::window $table {a} 5e-6 6e-6
} -returnCodes error -match glob -result {*no rows*}

test window-5 {a garbled number fails} -body {
    plots::window [table_file t5.dat "time a\n0 1\n1e-6 x\n2e-6 3\n"] {a} 0 1
} -returnCodes error -match glob -result {*'x' is not a number*}

test window-6 {a missing table fails} -body {
    plots::window [file join $scratch none.dat] {a} 0 1
} -returnCodes error -match glob -result {*no table*}

# Cycle average
test average-1 {a ramp averages to its value half a period back} -body {
    set rows {}
    foreach t {0 0.1 0.35 0.5 0.9 1.0 1.7 2.0} {
        lappend rows [list $t [expr {3.0 * $t}]]
    }
    lmap row [plots::cycle_average $rows 1.0 0.5] {format %.3f [lindex $row 1]}
} -result {1.500 3.000 4.500}

test average-2 {a square wave, unevenly sampled, averages to its duty} -body {
    set rows {{0 0} {0.2 0} {0.25 0} {0.25 4} {0.5 4} {0.5 0} {0.9 0} {1.0 0} {1.25 0} {1.25 4} {1.5 4} {1.5 0} {2.0 0}}
    lmap row [plots::cycle_average $rows 1.0 0.25] {format %.3f [lindex $row 1]}
} -result {1.000 1.000 1.000 1.000 1.000}

test average-3 {a falling ramp keeps its sign} -body {
    set rows {{0 0} {1 -2} {2 -4}}
    format %.3f [lindex [plots::cycle_average $rows 1.0 1.0] end 1]
} -result -3.000

test average-4 {times going backwards fail} -body {
    plots::cycle_average {{0 0} {1 1} {0.5 2} {2 3}} 1.0 0.5
} -returnCodes error -match glob -result {*backwards*}

test average-5 {a series shorter than a period fails} -body {
    plots::cycle_average {{0 0} {0.5 1}} 1.0 0.5
} -returnCodes error -match glob -result {*shorter than one period*}

# Model sweep lines
proc sweep_text {{skip {}} {extra {}}} {
    set lines {"model: params.txt: corner tt"}
    foreach code {14 1 2 3 4 5 6 7 8 9 10 11 12 13} {
        foreach load {1000 10 100} {
            if {"$code $load" eq $skip} {
                continue
            }
            lappend lines "sweep code $code, $load uA: error [format %.3f [expr {$code * 0.1 + $load / 1000.0}]] mV, residual 0.3 mV"
        }
    }
    lappend lines {*}$extra "error_max_mv = 2.4"
    return [join $lines \n]
}

test model-errors-1 {errors by load and code, whatever the line order} -body {
    set rows [plots::model_errors [sweep_text]]
    list [dict get $rows 10 1] [dict get $rows 1000 14] [dict get $rows 100 7]
} -result {0.110 2.400 0.800}

test model-errors-2 {a missing case fails} -body {
    plots::model_errors [sweep_text {9 100}]
} -returnCodes error -match glob -result {*does not give the 14 codes at 100 uA*}

test model-errors-3 {a garbled line fails} -body {
    plots::model_errors [sweep_text {} {"sweep code 3, 10 uA: error nan mV"}]
} -returnCodes error -match glob -result {*cannot read the sweep line*}

test model-errors-4 {a case given twice fails} -body {
    plots::model_errors [sweep_text {} {"sweep code 3, 10 uA: error 0.5 mV"}]
} -returnCodes error -match glob -result {*given twice*}

# Residuals
test residual-rows-1 {residuals by code} -body {
    set rows [plots::residual_rows "model: x\nresidual code 14 draw 1: -0.25 mV, trim 33\nresidual code 1 draw 1: 0.5 mV, trim 30\nresidual code 1 draw 2: 1.2 mV, trim 31\n"]
    list [dict get $rows 1] [dict get $rows 14]
} -result {{0.5 1.2} -0.25}

test residual-rows-2 {a code without residuals fails} -body {
    plots::residual_rows "residual code 1 draw 1: 0.5 mV, trim 30\n"
} -returnCodes error -match glob -result {*no residuals at code 14*}

test residual-rows-3 {a garbled residual fails} -body {
    plots::residual_rows "residual code 1 draw 1: x mV\n"
} -returnCodes error -match glob -result {*cannot read the residual line*}

test histogram-1 {values counted in bins centred on multiples of the width} -body {
    plots::histogram {0.04 -0.06 0.14 0.16 -0.04 0.31} 0.1
} -result {{-0.1 1} {0 2} {0.1 1} {0.2 1} {0.3 1}}

test summary-1 {the largest magnitude and the shares beyond each bound, signs either way} -body {
    lassign [plots::residual_summary {0.2 -1.6 1.1 -0.4} {1.0 1.5}] draws largest shares
    list $draws $largest $shares
} -result {4 1.6 {50.0 25.0}}

test summary-2 {the same values in the other order} -body {
    lassign [plots::residual_summary {-0.4 1.1 -1.6 0.2} {1.0 1.5}] draws largest shares
    list $draws $largest $shares
} -result {4 1.6 {50.0 25.0}}

cleanupTests
