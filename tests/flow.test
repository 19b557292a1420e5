package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. flow flow.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc case {name} {
    return [file join $::cases $name]
}

test slack-1 {setup worst at slow and hold worst at fast} -body {
    set slacks [flow::corner_slacks [case flow_corners_a.rpt]]
    list [flow::worst $slacks setup] [flow::worst $slacks hold]
} -result {48.540 0.126}

test slack-2 {the same slacks with the corners swapped and fast first} -body {
    set slacks [flow::corner_slacks [case flow_corners_b.rpt]]
    list [flow::worst $slacks setup] [flow::worst $slacks hold]
} -result {48.540 0.126}

test slack-3 {each corner keeps its own worst} -body {
    set slacks [flow::corner_slacks [case flow_corners_a.rpt]]
    list [dict get $slacks slow setup] [dict get $slacks fast setup] \
        [dict get $slacks slow hold] [dict get $slacks fast hold]
} -result {48.540 97.080 0.344 0.126}

test slack-4 {a negative slack in a later group is the worst} -body {
    set slacks [flow::corner_slacks [case flow_corners_negative.rpt]]
    list [flow::worst $slacks setup] [flow::worst $slacks hold]
} -result {-1.250 -0.062}

test slack-5 {a missing corner fails} -body {
    flow::worst [flow::corner_slacks [case flow_corners_no_fast.rpt]] setup
} -returnCodes error -result {flow: no setup slack at corner fast}

test slack-6 {a garbled slack fails} -body {
    flow::corner_slacks [case flow_corners_garbled.rpt]
} -returnCodes error -match glob -result {flow: unparsed line in *: clk * 0.1x6}

test slack-7 {a check that found no path fails} -body {
    flow::corner_slacks [case flow_corners_no_paths.rpt]
} -returnCodes error -match glob -result {flow: unparsed line in *: No paths found.}

test slack-8 {a missing report fails} -body {
    flow::corner_slacks [case flow_corners_none.rpt]
} -returnCodes error -match glob -result {flow: no report *flow_corners_none.rpt}

test route-1 {a clean route after three passes with violations} -body {
    flow::route_violations [case flow_route_clean.json]
} -result 0

test route-2 {the count after the last pass, not an earlier one} -body {
    flow::route_violations [case flow_route_violations.json]
} -result 7

test route-3 {a route without the final count fails} -body {
    flow::route_violations [case flow_route_unfinished.json]
} -returnCodes error -match glob -result {flow: no single count of routing violations in *}

test route-4 {a count that is not a number of violations fails} -body {
    flow::route_violations [case flow_route_garbled.json]
} -returnCodes error -match glob -result {flow: unparsed count of routing violations in *: -1}

test route-5 {a missing metrics file fails} -body {
    flow::route_violations [case flow_route_none.json]
} -returnCodes error -match glob -result {flow: no report *}

test figures-1 {the three figures from a work folder laid out as the flow's} -setup {
    set work [makeDirectory flow_work]
    set base ihp-sg13g2/armquant_ctrl/base
    file mkdir [file join $work reports $base] [file join $work logs $base]
    file copy -force [case flow_corners_b.rpt] [file join $work reports $base 6_corners.rpt]
    file copy -force [case flow_route_violations.json] [file join $work logs $base 5_2_route.json]
} -body {
    flow::figures $work
} -cleanup {
    removeDirectory flow_work
} -result {setup_slack_ns 48.540 hold_slack_ns 0.126 route_violations 7}

cleanupTests
