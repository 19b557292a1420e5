# Controller through the stock flow, with its worst slack and routing violations

namespace eval flow {
    variable corners {slow fast}
}

proc flow::read_text {path} {
    if {![file isfile $path]} {
        error "flow: no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# {corner {setup slack hold slack}}, each the worst over the corner's path groups
proc flow::corner_slacks {path} {
    set slacks {}
    set section {}
    foreach line [split [flow::read_text $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^Group\s+Slack$} $line] || [regexp {^-+$} $line]} {
            continue
        }
        if {[regexp {^Corner (\S+) (setup|hold)$} $line -> corner check]} {
            set section [list $corner $check]
            if {[dict exists $slacks {*}$section]} {
                error "flow: $corner $check twice in $path"
            }
            dict set slacks {*}$section {}
            continue
        }
        if {![llength $section]} {
            error "flow: line before any corner in $path: $line"
        }
        if {![regexp {^\S.*\s(-?[0-9]+(?:\.[0-9]+)?)$} $line -> slack]} {
            error "flow: unparsed line in $path: $line"
        }
        set worst [dict get $slacks {*}$section]
        if {$worst eq "" || $slack < $worst} {
            dict set slacks {*}$section $slack
        }
    }
    dict for {corner checks} $slacks {
        dict for {check slack} $checks {
            if {$slack eq ""} {
                error "flow: no path group for $corner $check in $path"
            }
        }
    }
    return $slacks
}

# Worst of one check over the flow's corners, each of which must be there
proc flow::worst {slacks check} {
    variable corners
    set worst {}
    foreach corner $corners {
        if {![dict exists $slacks $corner $check]} {
            error "flow: no $check slack at corner $corner"
        }
        set slack [dict get $slacks $corner $check]
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    return $worst
}

# Violations left after the last pass of detailed routing
proc flow::route_violations {path} {
    set found [regexp -all -inline {"detailedroute__route__drc_errors"\s*:\s*([^,\s\}]*)} \
        [flow::read_text $path]]
    if {[llength $found] != 2} {
        error "flow: no single count of routing violations in $path"
    }
    set count [lindex $found 1]
    if {![string is digit -strict $count]} {
        error "flow: unparsed count of routing violations in $path: $count"
    }
    return $count
}

# The three figures from a finished flow in work
proc flow::figures {work} {
    set base ihp-sg13g2/armquant_ctrl/base
    set slacks [flow::corner_slacks [file join $work reports $base 6_corners.rpt]]
    return [dict create \
        setup_slack_ns [flow::worst $slacks setup] \
        hold_slack_ns [flow::worst $slacks hold] \
        route_violations [flow::route_violations [file join $work logs $base 5_2_route.json]]]
}

# Runs the flow in a clean build/flow, its output going to build/flow/flow.log
proc flow::run {root} {
    if {![info exists ::env(FLOW_HOME)]} {
        error "flow: FLOW_HOME is not set"
    }
    set work [file join $root build flow]
    file delete -force $work
    file mkdir $work
    set log [file join $work flow.log]
    cd $root
    if {[catch {exec make -f [file join $::env(FLOW_HOME) Makefile] \
            DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work finish \
            >& $log < /dev/null}]} {
        error "flow: the stock flow stopped, see $log"
    }
    return $work
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {flow::figures [flow::run $root]} figures]} {
        puts stderr $figures
        exit 1
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
