package require tcltest
namespace import ::tcltest::*

# The controller's code tables and the benches that chose them must agree.

set root [file join [file dirname [file normalize [info script]]] ..]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Value for each code 1 to 14 of a deck's .param NAME = {expression of code}
proc deck_table {path name} {
    set text [string map [list "\n+" " "] [slurp $path]]
    if {![regexp "(?m)^\\.param\\s+$name\\s*=\\s*\\{(\[^\}\]*)\\}" $text -> expression]} {
        error "no .param $name in $path"
    }
    set table {}
    for {set code 1} {$code <= 14} {incr code} {
        lappend table [expr [string map [list code $code] $expression]]
    }
    return $table
}

# Value for each code 1 to 14 of a case function in the RTL
proc rtl_table {path function} {
    set text [slurp $path]
    if {![regexp "function automatic logic \\\[\\d:0\\\] $function\\(.*?endfunction" $text body]} {
        error "no function $function in $path"
    }
    set values {}
    set fallback ""
    foreach line [split $body \n] {
        if {[regexp {^\s*default:\s*\w+\s*=\s*\d+'d(\d+);} $line -> value]} {
            set fallback $value
        } elseif {[regexp {^\s*([\d'd, ]+):\s*\w+\s*=\s*\d+'d(\d+);} $line -> codes value]} {
            foreach code [split $codes ,] {
                regexp {'d(\d+)} $code -> number
                dict set values $number $value
            }
        }
    }
    set table {}
    for {set code 1} {$code <= 14} {incr code} {
        lappend table [expr {[dict exists $values $code] ? [dict get $values $code] : $fallback}]
    }
    return $table
}

test segments-1 {the controller's segments are the quantum bench's} -body {
    expr {[rtl_table [file join $root rtl armquant_ctrl.sv] segments_of] eq [deck_table [file join $root benches quantum.sp] segments]}
} -result 1

test ranges-1 {the controller's trim ranges are the trim bench's} -body {
    expr {[rtl_table [file join $root rtl armquant_ctrl.sv] range_of] eq [deck_table [file join $root benches trim.sp] rgsel]}
} -result 1

test ranges-2 {the controller's trim ranges are the kick bench's} -body {
    expr {[rtl_table [file join $root rtl armquant_ctrl.sv] range_of] eq [deck_table [file join $root benches kick.sp] rgsel]}
} -result 1

test ranges-3 {the controller's trim ranges are the evaluate bench's} -body {
    expr {[rtl_table [file join $root rtl armquant_ctrl.sv] range_of] eq [deck_table [file join $root benches evaluate.sp] rgsel]}
} -result 1

test ranges-4 {the controller's trim ranges are the noise bench's} -body {
    expr {[rtl_table [file join $root rtl armquant_ctrl.sv] range_of] eq [deck_table [file join $root benches noise.sp] rgsel]}
} -result 1

test coarse-1 {the controller's coarse trim ranges are the trim bench's} -body {
    expr {[rtl_table [file join $root rtl armquant_ctrl.sv] coarse_of] eq [deck_table [file join $root benches trim.sp] rgcoarse]}
} -result 1

test reader-1 {a table with the codes in another order reads the same} -body {
    set path [makeFile "    function automatic logic \[1:0\] t(input logic \[3:0\] c);\n        case (c)\n            4'd2, 4'd1: t = 2'd3;\n            default: t = 2'd0;\n        endcase\n    endfunction\n" order.sv]
    lrange [rtl_table $path t] 0 2
} -result {3 3 0}

test reader-2 {a missing table fails} -body {
    deck_table [file join $root benches quantum.sp] nothing
} -returnCodes error -match glob -result {no .param nothing*}

cleanupTests
