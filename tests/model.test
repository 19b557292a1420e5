package require tcltest
namespace import ::tcltest::*

# The real-number model and its parameter reader, through the model bench.

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [makeDirectory model_scratch]
set example [file join $root tests cases model_params_tt.txt]
set bench [file join $scratch model_tb.vvp]

# A bench that does not compile leaves every test below failing.
if {[catch {exec iverilog -g2012 -o $bench [file join $root rtl armquant_ctrl.sv] \
        [file join $root model armquant_model.sv] [file join $root model model_tb.sv]} message]} {
    puts "model.test: the model bench did not compile: $message"
}

proc read_lines {path} {
    set handle [open $path r]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return $lines
}

# A copy of the example with each record named in changes replaced (an
# empty value drops it) and the lines in extra added
proc params {name changes {extra {}}} {
    set lines {}
    foreach line [read_lines $::example] {
        set key [join [lrange [split $line] 0 1]]
        if {![dict exists $changes $key]} {
            set key [lindex [split $line] 0]
        }
        if {[dict exists $changes $key]} {
            set value [dict get $changes $key]
            if {$value ne ""} {
                lappend lines "$key $value"
            }
        } else {
            lappend lines $line
        }
    }
    set path [file join $::scratch $name.txt]
    set handle [open $path w]
    puts $handle [join [concat $lines $extra] \n]
    close $handle
    return $path
}

# A linear code-7 transfer, 1 mV a code, crossing the tap between codes
# 32 + shift and 33 + shift with the half-LSB element in
proc linear {shift} {
    set changes [dict create half7 0.5]
    for {set t 0} {$t < 64} {incr t} {
        dict set changes "trim7 $t" [format %.3f [expr {$t - 32 - $shift - 0.2}]]
    }
    return $changes
}

# Output of one run, and whether vvp ended cleanly
proc run {path what args} {
    set status [catch {exec vvp -n $::bench +params=$path +run=$what {*}$args 2>@1} output]
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

test agreement-1 {code 7 averages to the trip point plus half a quantum, less one cycle's droop} -body {
    lassign [run $example agreement] status output
    set tap [expr {7 * 3.0 * 80e3 / 80050 / 16}]
    set expected [expr {$tap + 0.600e-3 + 1.8221e-9 / 1e-6 / 2}]
    set vout [figure $output vout_100u_v]
    list $status [figure $output trim_code] [expr {$vout <= $expected + 1e-5 && $vout >= $expected - 6e-5}]
} -result {0 32 1}

test agreement-2 {the search follows the trim transfer up and down} -body {
    set codes {}
    foreach shift {-3 0 3} {
        lassign [run [params shift$shift [linear $shift]] agreement] status output
        lappend codes $status [figure $output trim_code]
    }
    set codes
} -result {0 29 0 32 0 35}

test sweep-1 {the worst error is named, whichever code carries it} -body {
    set found {}
    foreach code {3 12} {
        set charge [lindex [lsearch -inline [read_lines $example] "charge $code *"] 2]
        set energy [lindex [lsearch -inline [read_lines $example] "energy_charge $code *"] 2]
        set path [params triple$code [dict create "charge $code" [expr {3 * $charge}] \
            "energy_charge $code" [expr {3 * $energy}]]]
        lassign [run $path sweep +noise=0] status output
        regexp -line {^worst at code (\d+),} $output -> worst
        lappend found $status $worst [expr {[figure $output error_max_mv] > 2.0}]
    }
    set found
} -result {0 3 1 0 12 1}

test startup-1 {the slowest code is the figure, whichever code it is} -body {
    set found {}
    foreach code {13 9} {
        set charge [lindex [lsearch -inline [read_lines $example] "charge $code *"] 2]
        set path [params half$code [dict create "charge $code" [expr {$charge / 2}]]]
        lassign [run $path startup +noise=0] status output
        regexp -line {^slowest code (\d+)$} $output -> slowest
        lappend found $status $slowest [expr {[figure $output startup_us] > 700}]
    }
    set found
} -result {0 13 1 0 9 1}

test params-1 {a missing record fails} -body {
    lassign [run [params missing [dict create "trim7 17" ""]] agreement] status output
    list $status [regexp {0 trim7 records for trim 17} $output] [regexp -line {^vout_100u_v} $output]
} -result {1 1 0}

test params-2 {a repeated record fails} -body {
    lassign [run [params repeated {} {"charge 3 1.9e-09"}] agreement] status output
    list $status [regexp {2 charge records for code 3} $output]
} -result {1 1}

test params-3 {a garbled number or an unknown record fails} -body {
    set found {}
    foreach {name extra} {garbled "offset 4 0.9x" unknown "offsets 4 0.9" short "charge_vin 3.0"} {
        set path [params $name [dict create "offset 4" "" "charge_vin 3.0" ""] [list $extra]]
        lassign [run $path agreement] status output
        lappend found $status [regexp {cannot parse} $output]
    }
    set found
} -result {1 1 1 1 1 1}

test params-4 {a charging energy below the switch charge times VIN fails} -body {
    lassign [run [params cheap [dict create "energy_charge 5" 1.0e-09]] agreement] status output
    list $status [regexp {energy_charge at code 5 is below} $output]
} -result {1 1}

test params-5 {a missing file fails} -body {
    lassign [run [file join $scratch none.txt] agreement] status output
    list $status [regexp {cannot read the parameter file} $output]
} -result {1 1}

cleanupTests
