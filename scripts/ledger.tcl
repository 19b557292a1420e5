# CPU ledger of a sign-off: each run's start and end, read from its run folder.
#
# signoff gives every run one folder holding run.log.cmd (command.log.cmd for
# a command bench), written when the run starts, and the run's outputs. A run
# is one single-threaded ngspice (or one command), so the time from that file
# to the folder's newest file is that run's CPU time to within the file
# system's one-second stamps.
#
#   tclsh scripts/ledger.tcl ?-origin SECONDS? ROOT ?ROOT ...?
#
# prints one line a run (bench, run, start and end in minutes from the origin,
# minutes), one line a bench (runs, sum, longest) and the total. The origin
# defaults to the earliest start. A root that is missing or holds no run
# folder, or a run folder with nothing written after its command, fails.

namespace eval ledger {}

# Every run folder under root, as a list of dicts: bench run start end
proc ledger::runs {root} {
    if {![file isdirectory $root]} {
        error "ledger: no folder $root"
    }
    set found {}
    set queue [list $root]
    while {[llength $queue] > 0} {
        set queue [lassign $queue folder]
        foreach entry [lsort [glob -nocomplain -directory $folder *]] {
            if {[file type $entry] eq "directory"} {
                lappend queue $entry
            }
        }
        set starts {}
        foreach name {run.log.cmd command.log.cmd} {
            set cmd [file join $folder $name]
            if {[file exists $cmd]} {
                lappend starts [file mtime $cmd]
            }
        }
        if {[llength $starts] == 0} {
            continue
        }
        set start [tcl::mathfunc::min {*}$starts]
        set end {}
        foreach entry [glob -nocomplain -directory $folder *] {
            file lstat $entry info
            if {$info(type) ne "file" || [file tail $entry] in {run.log.cmd command.log.cmd}} {
                continue
            }
            if {$end eq {} || $info(mtime) > $end} {
                set end $info(mtime)
            }
        }
        if {$end eq {}} {
            error "ledger: $folder holds nothing written after its command"
        }
        set end [expr {max($end, $start)}]
        lappend found [dict create bench [file tail [file dirname $folder]] \
            run [file tail $folder] start $start end $end]
    }
    if {[llength $found] == 0} {
        error "ledger: no run folder under $root"
    }
    return $found
}

# Per bench: runs, CPU minutes summed, longest run in minutes, in order of
# the bench's first start
proc ledger::benches {runs} {
    set table [dict create]
    foreach run [lsort -integer -index 5 $runs] {
        set bench [dict get $run bench]
        set minutes [expr {([dict get $run end] - [dict get $run start]) / 60.0}]
        if {![dict exists $table $bench]} {
            dict set table $bench [dict create runs 0 sum 0.0 longest 0.0]
        }
        dict with table $bench {
            incr runs
            set sum [expr {$sum + $minutes}]
            set longest [expr {max($longest, $minutes)}]
        }
    }
    return $table
}

proc ledger::report {runs {origin {}}} {
    if {$origin eq {}} {
        set origin [tcl::mathfunc::min {*}[lmap r $runs {dict get $r start}]]
    }
    set lines {}
    set total 0.0
    set last 0
    foreach entry [lsort -integer -index 5 $runs] {
        lassign [dict values $entry] bench run start end
        set minutes [expr {($end - $start) / 60.0}]
        set total [expr {$total + $minutes}]
        set last [expr {max($last, $end)}]
        lappend lines [format "run %-10s %-32s start %6.1f end %6.1f minutes %6.1f" \
            $bench $run [expr {($start - $origin) / 60.0}] [expr {($end - $origin) / 60.0}] $minutes]
    }
    dict for {bench figures} [ledger::benches $runs] {
        lappend lines [format "bench %-10s runs %3d sum %7.1f longest %6.1f" $bench \
            [dict get $figures runs] [dict get $figures sum] [dict get $figures longest]]
    }
    lappend lines [format "total runs %d sum %.1f last end %.1f" \
        [llength $runs] $total [expr {($last - $origin) / 60.0}]]
    return [join $lines \n]
}

proc ledger::main {arguments} {
    set origin {}
    if {[lindex $arguments 0] eq "-origin"} {
        set origin [lindex $arguments 1]
        if {![string is integer -strict $origin]} {
            error "ledger: -origin takes seconds, not '$origin'"
        }
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] == 0} {
        error "usage: tclsh scripts/ledger.tcl ?-origin SECONDS? ROOT ?ROOT ...?"
    }
    set runs {}
    foreach root $arguments {
        lappend runs {*}[ledger::runs $root]
    }
    puts [ledger::report $runs $origin]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ledger::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
