package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts model_deck.tcl]

set scratch [makeDirectory model_deck_scratch]

proc put {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

set benches [file join $scratch benches]
put [file join $scratch spice top.spice] ".subckt top a\nr1 a 0 1k\n.ends top\n"
put [file join $benches harness.inc] ".param vdd=3.3\n.model ctrl_logic d_cosim simulation=\"ivlng\" sim_args=\[\"\$ROOT/build/rtl/armquant_ctrl.vvp\"\]\n.include ../spice/top.spice\n"
put [file join $benches step.inc] "echo step\n"
put [file join $benches deck.sp] "Deck title\n.param vdd=3.3 code=14\n.include harness.inc\nx1 a top\n.control\n.include step.inc\ntran 1n 10n\n.endc\n.end\n"
set header [put [file join $scratch header.spice] "* ss_cold\n.lib /kit/models.lib mos_ss\n.temp -40\n.param vdd=3.0\n.param vddl=1.08\n"]
set cells [put [file join $scratch cells.spice] "* cells\n"]

test flatten-1 {relative includes are written in place, nested too} -body {
    set text [model_deck::flatten [file join $benches deck.sp]]
    list [regexp {r1 a 0 1k} $text] [regexp {echo step} $text] [regexp -nocase {\.include (harness|step|\.\./spice)} $text]
} -result {1 1 0}

test flatten-3 {a cell that the netlist holds is not written in again} -body {
    set text [model_deck::flatten [file join $benches deck.sp] {top}]
    list [regexp {r1 a 0 1k} $text] [regexp {top comes from the cell netlist} $text]
} -result {0 1}

test flatten-2 {a missing include fails} -body {
    put [file join $benches broken.sp] "Broken\n.include nothere.inc\n.end\n"
    model_deck::flatten [file join $benches broken.sp]
} -returnCodes error -match glob -result {*cannot read*nothere.inc*}

test deck-1 {the corner's parameters and code 7 come after the deck's defaults} -body {
    set lines [split [model_deck::deck $header $cells [file join $benches deck.sp] /project/build/rtl/armquant_ctrl.vvp] \n]
    set defaults [lsearch -glob $lines {.param vdd=3.3 code=14}]
    set corner [lsearch -glob $lines {.param vdd=3.0}]
    set code [lsearch -glob $lines {.param code=7}]
    list [expr {$defaults > 0}] [expr {$corner > $defaults}] [expr {$code > $corner}] [lindex $lines end-1]
} -result {1 1 1 .end}

test deck-2 {the controller's path is made absolute} -body {
    set text [model_deck::deck $header $cells [file join $benches deck.sp] /project/build/rtl/armquant_ctrl.vvp]
    list [regexp {sim_args=\["/project/build/rtl/armquant_ctrl.vvp"\]} $text] [string first {$ROOT} $text]
} -result {1 -1}

test deck-3 {the trim is read back inside the control section} -body {
    set lines [split [model_deck::deck $header $cells [file join $benches deck.sp] /p/a.vvp] \n]
    set echo [lsearch -glob $lines {echo "trim_code = *}]
    set endc [lsearch -exact $lines .endc]
    set tran [lsearch -glob $lines {tran 1n 10n}]
    list [expr {$tran < $echo}] [expr {$echo < $endc}]
} -result {1 1}

test deck-4 {an unknown ROOT path fails} -body {
    put [file join $benches other.sp] "Other\n.model m d_cosim sim_args=\[\"\$ROOT/build/other.vvp\"\]\n.control\n.endc\n.end\n"
    model_deck::deck $header $cells [file join $benches other.sp] /p/a.vvp
} -returnCodes error -match glob -result {*unknown $ROOT path*}

test deck-5 {a deck without a control section fails} -body {
    put [file join $benches plain.sp] "Plain\nr1 a 0 1k\n.end\n"
    model_deck::deck $header $cells [file join $benches plain.sp] /p/a.vvp
} -returnCodes error -match glob -result {*no control section*}

test deck-6 {a header without parameters fails} -body {
    set bare [put [file join $scratch bare.spice] "* bare\n.temp 27\n"]
    model_deck::deck $bare $cells [file join $benches deck.sp] /p/a.vvp
} -returnCodes error -match glob -result {*sets no parameters*}

cleanupTests
