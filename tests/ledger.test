package require tcltest
namespace import ::tcltest::*

# The CPU ledger on run folders with set file times.

source [file join [file dirname [info script]] .. scripts ledger.tcl]

set scratch [makeDirectory ledger_scratch]
set t0 1800000000

# A run folder: run.log.cmd at start, run.log at end (seconds from t0)
proc run_folder {root bench run start end} {
    set folder [file join $root spec $bench $run]
    file mkdir $folder
    foreach {name when} [list run.log.cmd $start run.log $end] {
        set path [file join $folder $name]
        close [open $path w]
        file mtime $path [expr {$::t0 + $when}]
    }
    return $folder
}

test runs-1 {a run of ten minutes, started three minutes in} -setup {
    set root [file join $scratch one]
    run_folder $root regulate tt_code_7.0 0 60
    run_folder $root offset tt_code_1.0_sample_1 180 780
} -body {
    set runs [ledger::runs $root]
    set offset [lsearch -inline -index 0 [lmap r $runs {list [dict get $r bench] [dict get $r run] [dict get $r start] [dict get $r end]}] offset]
    list [llength $runs] [expr {[lindex $offset 3] - [lindex $offset 2]}] [expr {[lindex $offset 2] - $t0}]
} -result {2 600 180}

test report-1 {start and end from the origin, and each run's minutes} -setup {
    set root [file join $scratch two]
    run_folder $root regulate tt_code_7.0 0 1800
    run_folder $root safety tt_case_1 600 1200
} -body {
    set lines [split [ledger::report [ledger::runs $root]] \n]
    list [regexp -inline {start +[-0-9.]+ end +[-0-9.]+ minutes +[-0-9.]+} [lindex $lines 0]] \
        [regexp -inline {start +[-0-9.]+ end +[-0-9.]+ minutes +[-0-9.]+} [lindex $lines 1]] \
        [lindex $lines end]
} -result {{{start    0.0 end   30.0 minutes   30.0}} {{start   10.0 end   20.0 minutes   10.0}} {total runs 2 sum 40.0 last end 30.0}}

test report-2 {an origin before the first start shifts every time} -setup {
    set root [file join $scratch three]
    run_folder $root trim tt_code_1.0 120 240
} -body {
    lindex [split [ledger::report [ledger::runs $root] [expr {$t0 - 300}]] \n] 0
} -result {run trim       tt_code_1.0                      start    7.0 end    9.0 minutes    2.0}

test longest-1 {the longest run of a bench, long one first} -setup {
    set root [file join $scratch four]
    run_folder $root kick tt_code_1.0 0 540
    run_folder $root kick tt_code_14.0 10 130
} -body {
    dict get [ledger::benches [ledger::runs $root]] kick
} -result {runs 2 sum 11.0 longest 9.0}

test longest-2 {the longest run of a bench, long one last} -setup {
    set root [file join $scratch five]
    run_folder $root kick tt_code_1.0 0 120
    run_folder $root kick tt_code_14.0 10 550
} -body {
    dict get [ledger::benches [ledger::runs $root]] kick
} -result {runs 2 sum 11.0 longest 9.0}

test newest-1 {the end is the newest output, not the first} -setup {
    set root [file join $scratch six]
    set folder [run_folder $root late_vin tt_code_14.0 0 60]
    set path [file join $folder late_vin.dat]
    close [open $path w]
    file mtime $path [expr {$t0 + 1080}]
} -body {
    dict get [ledger::benches [ledger::runs $root]] late_vin
} -result {runs 1 sum 18.0 longest 18.0}

test command-1 {a command bench's folder counts from command.log.cmd} -setup {
    set root [file join $scratch command]
    set folder [file join $root spec noise tt_code_1]
    file mkdir $folder
    foreach {name when} {command.log.cmd 120 run.sp 125 run.log 420 command.log 480} {
        set path [file join $folder $name]
        close [open $path w]
        file mtime $path [expr {$t0 + $when}]
    }
} -body {
    set run [lindex [ledger::runs $root] 0]
    list [dict get $run bench] [expr {[dict get $run start] - $t0}] [expr {[dict get $run end] - [dict get $run start]}]
} -result {noise 120 360}

test missing-1 {a missing root fails} -body {
    ledger::runs [file join $scratch nothing]
} -returnCodes error -result "ledger: no folder [file join $scratch nothing]"

test missing-2 {a root without run folders fails} -setup {
    file mkdir [file join $scratch empty spec]
} -body {
    ledger::runs [file join $scratch empty]
} -returnCodes error -match glob -result {ledger: no run folder under *}

test garbled-1 {a run folder with only its command fails} -setup {
    set root [file join $scratch seven]
    set folder [file join $root spec quantum ss_hot]
    file mkdir $folder
    close [open [file join $folder run.log.cmd] w]
} -body {
    ledger::runs $root
} -returnCodes error -match glob -result {*holds nothing written after its command}

test garbled-2 {an origin that is not a number of seconds fails} -body {
    ledger::main [list -origin 12:30 [file join $scratch one]]
} -returnCodes error -result {ledger: -origin takes seconds, not '12:30'}

cleanupTests
