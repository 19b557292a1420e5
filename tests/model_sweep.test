package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts model_sweep.tcl]

set here [file dirname [file normalize [info script]]]

# Points of every sweep with known answers. Offsets are code x 0.1 mV, and
# 0.7 mV at code 7. The code-7 transfer steps 1.2 mV a code, but 0.7 mV
# from code 15 to 16 and 1.5 mV from 47 to 48, and lies at -0.4 mV at
# code 32, so the half-LSB element pulls the trip down by 1.1 mV.
proc known_log {{skip {}}} {
    set lines {}
    for {set code 1} {$code <= 14} {incr code} {
        set trip [expr {$code == 7 ? 0.7e-3 : $code * 1e-4}]
        lappend lines "point offset $code $trip"
        lappend lines "point charge $code [expr {$code * 1e-10}]"
        lappend lines "point gate $code [expr {$code * 1e-13}]"
        lappend lines "point switch $code [expr {$code * 1e-10}]"
        lappend lines "point charge_vout $code [expr {(20 - $code) * 1e-10}]"
    }
    for {set trim 0} {$trim < 64} {incr trim} {
        lappend lines "point trim7 $trim [trip $trim]"
        lappend lines "guess trim7 $trim 0.5"
    }
    lappend lines "point charge_vin 3 1.5e-09" "point charge_vin 3.3 1.8e-09" "point charge_vin 3.6 2.2E-09"
    lappend lines "point idle_charge 2 3.5e-12" "point idle_charge 3 3.4e-12" "point idle_fire 3 0.0028"
    lappend lines "runs after point 7" "trip_runs = 298"
    set kept {}
    foreach line $lines {
        if {[lsearch -exact $skip $line] < 0} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

proc trip {trim} {
    expr {($trim - 32) * 1.2e-3 + 0.1e-3 - ($trim >= 16 ? 0.5e-3 : 0) + ($trim >= 48 ? 0.3e-3 : 0)}
}

proc known_records {} {
    model_sweep::records tt 3.3 1.2 [model_sweep::points [known_log]] 650.09
}

proc record {records args} {
    set width [llength $args]
    foreach record $records {
        if {[lrange $record 0 $width-1] eq $args} {
            return [lindex $record end]
        }
    }
    return none
}

proc close_to {value expected} {
    expr {abs($value - $expected) <= 1e-9 * abs($expected)}
}

# point lines

test points-1 {point lines by kind and key, other lines skipped} -body {
    set points [model_sweep::points "Note: x\npoint offset 7 0.00059375\nguess trim7 32 0.5\npoint trim7 32 -3.90625E-05\nruns after point 66\n"]
    list [dict get $points offset 7] [dict get $points trim7 32] [dict keys $points]
} -result {0.00059375 -3.90625E-05 {offset trim7}}

test points-2 {a key written as 3 is found as 3.0} -body {
    model_sweep::point [model_sweep::points "point charge_vin 3 1.482E-09"] charge_vin 3.0
} -result 1.482E-09

test points-3 {a value that is not a number} -body {
    model_sweep::points "point offset 7 nan"
} -returnCodes error -result {model_sweep: cannot read the line 'point offset 7 nan'}

test points-4 {a line cut short} -body {
    model_sweep::points "point offset 7\n"
} -returnCodes error -result {model_sweep: cannot read the line 'point offset 7'}

test points-5 {a point given twice} -body {
    model_sweep::points "point trim7 12 1e-3\npoint trim7 12 2e-3\n"
} -returnCodes error -result {model_sweep: trim7 12 is given twice}

test points-6 {a point that the run did not give} -body {
    model_sweep::point [model_sweep::points "point offset 1 1e-3"] offset 2
} -returnCodes error -result {model_sweep: the run gave no offset 2}

test points-7 {an empty log gives no points} -body {
    model_sweep::point [model_sweep::points ""] trim7 0
} -returnCodes error -result {model_sweep: the run gave no trim7 0}

# log checks

test failures-1 {a clean log has no failure} -body {
    model_sweep::failures "point offset 1 0.0014\nNo. of Data Rows : 157\ntrip_runs = 298\n"
} -result {}

test failures-2 {ngspice errors, a lost vector, a search that found nothing and a stop} -body {
    model_sweep::failures [join {
        {Warning from checkvalid: vector vddl_v is not available or has zero length.}
        {Error: RHS "(bit - 2 * floor(bit / 2)) * vddl_v" invalid}
        {error: no trip point within 200 mV of the guess at code 7 trim 0}
        {doAnalyses: TRAN:  Timestep too small; time = 1.5e-08}
        {point offset 1 0.0014}
        {meas tran tank_charge integ i(vsense_tank) failed!}
    } \n]
} -result {{Warning from checkvalid: vector vddl_v is not available or has zero length.} {Error: RHS "(bit - 2 * floor(bit / 2)) * vddl_v" invalid} {error: no trip point within 200 mV of the guess at code 7 trim 0} {doAnalyses: TRAN:  Timestep too small; time = 1.5e-08} {meas tran tank_charge integ i(vsense_tank) failed!}}

test noise-1 {the noise figure of a clean noise log} -body {
    set log "tail_drive_v = 1.4\ngm_op_ms = 0.38\ntint_ps = 424\nbw_mhz = 1178\nprecharge_share = 0.84\n"
    append log "noise_uv = 650.09\nvote_residual_uv = 347\nrppd_noise_ratio = 1\n"
    model_sweep::noise_figure $log
} -result 650.09

test noise-2 {a noise log without its figure} -body {
    model_sweep::noise_figure "tail_drive_v = 1.4\nnoise_uv = nan\n"
} -returnCodes error -match glob -result {model_sweep: the noise run gave no gm_op_ms, *noise_uv*}

test noise-3 {a noise log with an error} -body {
    model_sweep::noise_figure "error: no valid operating point with the regeneration off\nnoise_uv = 650\n"
} -returnCodes error -result {model_sweep: the noise run failed: error: no valid operating point with the regeneration off}

# records

test records-1 {offsets in mV} -body {
    set records [known_records]
    list [record $records offset 3] [record $records offset 7] [record $records offset 14]
} -result {0.3 0.7 1.4}

test records-2 {trim transfer in mV at both ends and the centre} -body {
    set records [known_records]
    list [record $records trim7 0] [record $records trim7 32] [record $records trim7 63]
} -result {-38.3 -0.4 37.1}

test records-3 {the half-LSB step is the offset without the element less the centre code with it} -body {
    record [known_records] half7
} -result 1.1

test records-4 {charge against VOUT is keyed by the tap voltage} -body {
    set records [known_records]
    list [record $records charge_vout 0.1875] [record $records charge_vout 2.625] [record $records charge 14]
} -result {1.9e-09 6e-10 1.4e-09}

test records-5 {charge against VIN at 3.0, 3.3 and 3.6 V} -body {
    set records [known_records]
    list [record $records charge_vin 3.0] [record $records charge_vin 3.3] [record $records charge_vin 3.6]
} -result {1.5e-09 1.8e-09 2.2e-09}

test records-6 {idle energy is VIN times the charge of the settled cycle} -body {
    close_to [record [known_records] energy_idle] [expr {3.3 * 3.4e-12}]
} -result 1

test records-7 {charging energy is VIN times the gate drive and the switch charge} -body {
    close_to [record [known_records] energy_charge 7] [expr {3.3 * (7e-13 + 7e-10)}]
} -result 1

test records-8 {supplies, corner and noise head and end the records} -body {
    set records [known_records]
    list [lrange $records 0 2] [lindex $records end] [llength $records]
} -result {{{corner tt} {vin 3.3} {vddl 1.2}} {noise_uv 650.09} 129}

test records-9 {a trim code missing} -body {
    model_sweep::records tt 3.3 1.2 [model_sweep::points [known_log [list "point trim7 40 [trip 40]"]]] 650
} -returnCodes error -result {model_sweep: the run gave no trim7 40}

test records-10 {a charge that is not positive} -body {
    set log [string map {"point charge 5 5e-10" "point charge 5 -5e-10"} [known_log]]
    model_sweep::records tt 3.3 1.2 [model_sweep::points $log] 650
} -returnCodes error -result {model_sweep: charge 5 is -5e-10, not positive}

test records-11 {idle cycles that differ by a fifth have not settled} -body {
    set log [string map {"point idle_charge 2 3.5e-12" "point idle_charge 2 4.1e-12"} [known_log]]
    model_sweep::records tt 3.3 1.2 [model_sweep::points $log] 650
} -returnCodes error -result {model_sweep: the idle cycles took 4.1e-12 C and 3.4e-12 C, not settled}

test records-12 {fire rising in the idle run} -body {
    set log [string map {"point idle_fire 3 0.0028" "point idle_fire 3 3.29"} [known_log]]
    model_sweep::records tt 3.3 1.2 [model_sweep::points $log] 650
} -returnCodes error -result {model_sweep: fire rose to 3.29 V in the idle run}

test records-13 {a supply that is not a number} -body {
    model_sweep::records tt nan 1.2 [model_sweep::points [known_log]] 650
} -returnCodes error -result {model_sweep: vin is 'nan', not a positive number}

test records-14 {an idle run without its cycles} -body {
    model_sweep::records tt 3.3 1.2 [model_sweep::points [known_log {{point idle_charge 3 3.4e-12}}]] 650
} -returnCodes error -result {model_sweep: the run gave no idle_charge 3}

# parameter file

test file-1 {written and read back} -body {
    set text [model_sweep::format_parameters [known_records] {{Armquant model parameters, corner tt}}]
    set parameters [model_sweep::parse_parameters $text]
    list [string range $text 0 [string first \n $text]] [dict get $parameters corner] [dict get $parameters trim7 63] \
        [dict size [dict get $parameters offset]] [dict get $parameters charge_vin 3.6] [dict get $parameters noise_uv]
} -result {{# Armquant model parameters, corner tt
} tt 37.1 14 2.2e-09 650.09}

test file-2 {comments and blank lines are skipped} -body {
    set text [model_sweep::format_parameters [known_records] {}]
    set text "# head\n\n[string map {"half7 1.1" "half7 1.1   # half-LSB step"} $text]"
    dict get [model_sweep::parse_parameters $text] half7
} -result 1.1

test file-3 {a missing record} -body {
    set text [model_sweep::format_parameters [known_records] {}]
    model_sweep::parse_parameters [string map {"noise_uv 650.09\n" ""} $text]
} -returnCodes error -result {model_sweep: no noise_uv record}

test file-4 {a repeated record} -body {
    set text [model_sweep::format_parameters [known_records] {}]
    model_sweep::parse_parameters "$text\noffset 3 0.3\n"
} -returnCodes error -result {model_sweep: line 131 repeats offset 3}

test file-5 {a repeated record without a key} -body {
    set text [model_sweep::format_parameters [known_records] {}]
    model_sweep::parse_parameters "vin 3.3\n$text"
} -returnCodes error -result {model_sweep: line 3 repeats vin}

test file-6 {one of the 64 trim records dropped} -body {
    set text [model_sweep::format_parameters [known_records] {}]
    model_sweep::parse_parameters [string map {"trim7 40 9.2\n" ""} $text]
} -returnCodes error -result {model_sweep: 63 trim7 records, not 64}

test file-7 {a record with its value missing} -body {
    model_sweep::parse_parameters "corner tt\noffset 3\n"
} -returnCodes error -result {model_sweep: line 2, record offset has 1 fields, not 2}

test file-8 {a value that is not a number} -body {
    model_sweep::parse_parameters "corner tt\nvin 3.3V\n"
} -returnCodes error -result {model_sweep: line 2, record vin has the value '3.3V'}

test file-9 {an unknown record} -body {
    model_sweep::parse_parameters "corner tt\nenergy_cycle 1e-12\n"
} -returnCodes error -result {model_sweep: line 2 holds the unknown record 'energy_cycle'}

test file-10 {an empty file} -body {
    model_sweep::parse_parameters ""
} -returnCodes error -result {model_sweep: no corner record}

test file-11 {the file of a tt run reads whole} -body {
    set parameters [model_sweep::parse_parameters [model_sweep::read_text [file join $here cases model_parameters_tt.txt]]]
    list [dict get $parameters corner] [dict get $parameters half7] [dict size [dict get $parameters trim7]] \
        [dict get $parameters charge_vout 2.625] [dict get $parameters charge_vin 3.0]
} -result {tt 0.632812 64 1.0417e-09 1.48286e-09}

# largest and smallest trim step, in both orders

set ascending {}
foreach {code value} {0 -2.0 1 -0.9 2 0.6 3 1.2 4 2.3} {
    dict set ascending $code $value
}
set descending {}
foreach code {4 3 2 1 0} {
    dict set descending $code [dict get $ascending $code]
}

test steps-1 {largest and smallest step with the code below each} -body {
    lassign [model_sweep::trim_steps $ascending] largest smallest
    list [format %.3f [lindex $largest 0]] [lindex $largest 1] [format %.3f [lindex $smallest 0]] [lindex $smallest 1]
} -result {1.500 1 0.600 2}

test steps-2 {the same codes listed from the top} -body {
    lassign [model_sweep::trim_steps $descending] largest smallest
    list [format %.3f [lindex $largest 0]] [lindex $largest 1] [format %.3f [lindex $smallest 0]] [lindex $smallest 1]
} -result {1.500 1 0.600 2}

test steps-3 {a step that goes backwards is the smallest} -body {
    lassign [model_sweep::trim_steps {0 0.0 1 1.1 2 0.8 3 2.0}] largest smallest
    list [format %.3f [lindex $largest 0]] [format %.3f [lindex $smallest 0]] [lindex $smallest 1]
} -result {1.200 -0.300 1}

test steps-4 {a gap in the codes} -body {
    model_sweep::trim_steps {0 0.0 1 1.1 3 3.3}
} -returnCodes error -result {model_sweep: trim code 2 is missing}

test offset-1 {offset of the largest magnitude, negative, in both orders} -body {
    list [model_sweep::worst_offset {1 0.5 2 -1.2 3 1.0}] [model_sweep::worst_offset {3 1.0 2 -1.2 1 0.5}]
} -result {{-1.2 2} {-1.2 2}}

test summary-1 {summary figures of the known records} -body {
    model_sweep::summary [model_sweep::parse_parameters [model_sweep::format_parameters [known_records] {}]]
} -result {offset_max_mv 1.4 offset_max_code 14 trim7_step_max_mv 1.5 trim7_step_max_code 47 trim7_step_min_mv 0.7 half7_mv 1.1 charge_1_pc 100 charge_14_pc 1400 energy_idle_pj 11.22 energy_charge_7_nj 2.312 noise_uv 650.1}

# CPU time and decks

test cpu-1 {user and system seconds added} -body {
    model_sweep::cpu_seconds "12.250 0.750\n"
} -result 13.0

test cpu-2 {a garbled time} -body {
    model_sweep::cpu_seconds "real 0m1.2s\n"
} -returnCodes error -result {model_sweep: cannot read the CPU time 'real 0m1.2s'}

test cpu-3 {no time at all} -body {
    model_sweep::cpu_seconds ""
} -returnCodes error -result {model_sweep: cannot read the CPU time ''}

test deck-1 {a run deck is the title, the includes in order and .end} -body {
    model_sweep::deck "Armquant model sweep: trip points" {/a/header.spice /a/cells.spice /b/model_trip.sp}
} -result "Armquant model sweep: trip points\n.include \"/a/header.spice\"\n.include \"/a/cells.spice\"\n.include \"/b/model_trip.sp\"\n.end\n"

# whole runs on a stand-in ngspice
# The stand-in prints the log named after its deck from a folder of logs,
# and fails as the case asks, so that the script meets every kind of run
# without a simulation.

proc stand_in {folder} {
    file mkdir $folder
    set script [file join $folder ngspice]
    set handle [open $script w]
    puts $handle "#!/bin/sh"
    puts $handle {deck=$(basename "$2" .sp)}
    puts $handle {cat "$STAND_IN_LOGS/$deck.log" || exit 1}
    puts $handle {test ! -f "$STAND_IN_LOGS/$deck.fail" || exit 3}
    close $handle
    file attributes $script -permissions 0755
}

proc sweep_logs {folder {changes {}}} {
    file mkdir $folder
    set known [known_log]
    set logs [dict create trip {} charge {} energy {}]
    foreach line [split $known \n] {
        set kind [lindex $line 1]
        if {$kind in {offset trim7}} {
            dict lappend logs trip $line
        } elseif {$kind in {idle_charge idle_fire}} {
            dict lappend logs energy $line
        } else {
            dict lappend logs charge $line
        }
    }
    dict set logs noise [list "tail_drive_v = 1.4" "gm_op_ms = 0.38" "tint_ps = 424" "bw_mhz = 1178" \
        "precharge_share = 0.84" "noise_uv = 650.09" "vote_residual_uv = 347" "rppd_noise_ratio = 1"]
    dict for {name lines} $logs {
        set text [join $lines \n]
        if {[dict exists $changes $name]} {
            set text [string map [dict get $changes $name] $text]
        }
        model_sweep::write_text [file join $folder $name.log] "$text\n"
    }
}

# Environment put back name by name, since unsetting the whole env array
# would cut it off from the process environment
proc restore_env {saved} {
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
}

set scratch [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] model_sweep_test_[pid]]

proc sweep_run {name {changes {}} {fails {}}} {
    global here scratch
    set base [file join $scratch $name]
    file delete -force $base
    stand_in [file join $base bin]
    sweep_logs [file join $base logs] $changes
    foreach part $fails {
        model_sweep::write_text [file join $base logs $part.fail] ""
    }
    file mkdir [file join $base run]
    model_sweep::write_text [file join $base header.spice] "* tt\n"
    set saved [array get ::env]
    set ::env(PATH) "[file join $base bin]:$::env(PATH)"
    set ::env(STAND_IN_LOGS) [file join $base logs]
    set ::env(SIGNOFF_HEADER) [file join $base header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $here cases noise_core.spice]
    set ::env(SIGNOFF_DIR) [file join $base run]
    set ::env(SIGNOFF_CORNER) tt
    set ::env(SIGNOFF_VDD) 3.3
    set ::env(SIGNOFF_VDDL) 1.2
    set folder [pwd]
    set status [catch {model_sweep::run} message]
    cd $folder
    restore_env $saved
    if {$status} {
        error $message
    }
    return [file join $base run]
}

test run-1 {a whole run writes the parameter file and prints its summary} -body {
    set folder [sweep_run clean]
    set parameters [model_sweep::parse_parameters [model_sweep::read_text [file join $folder model_parameters.txt]]]
    list [dict get $parameters half7] [dict get $parameters charge_vout 1.3125] [file exists [file join $folder trip.sp]]
} -match glob -output {*trim7_step_max_mv = 1.5*noise_uv = 650.1*cpu_trip_min = *cpu_min = *} -result {1.1 1.3e-09 1}

test run-2 {a trip run that stops partway} -body {
    sweep_run stop {trip {"point trim7 40" "doAnalyses: TRAN:  Timestep too small\npoint trim7 40"}}
} -returnCodes error -result {model_sweep: the trip run failed: doAnalyses: TRAN:  Timestep too small}

test run-3 {ngspice that exits with an error} -body {
    sweep_run exit {} charge
} -returnCodes error -match glob -result {model_sweep: ngspice failed in the charge run (*); see *charge.log}

test run-4 {a charge run whose output is garbled} -body {
    sweep_run garbled {charge {"point charge_vin 3.3 1.8e-09" "point charge_vin 3.3 1.8e-0!"}}
} -returnCodes error -result {model_sweep: cannot read the line 'point charge_vin 3.3 1.8e-0!'}

test run-5 {an energy run that gave nothing} -body {
    sweep_run empty {energy {"point" "Note:"}}
} -returnCodes error -result {model_sweep: the run gave no idle_charge 2}

test run-6 {no ngspice on the path} -body {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    set status [catch {
        set ::env(SIGNOFF_HEADER) x
        model_sweep::simulate no_tool "Armquant\n.end\n"
    } message]
    set ::env(PATH) $saved
    unset ::env(SIGNOFF_HEADER)
    list $status [string match "model_sweep: ngspice failed in the no_tool run*" $message]
} -setup {
    set folder [pwd]
    file mkdir $scratch
    cd $scratch
} -cleanup {
    cd $folder
} -result {1 1}

test run-7 {a missing netlist} -body {
    set saved [array get ::env]
    foreach {name value} {SIGNOFF_NETLIST /nonexistent/cells.spice SIGNOFF_HEADER /nonexistent/header.spice
        SIGNOFF_DIR /tmp SIGNOFF_CORNER tt SIGNOFF_VDD 3.3 SIGNOFF_VDDL 1.2} {
        set ::env($name) $value
    }
    set status [catch {model_sweep::run} message]
    restore_env $saved
    list $status $message
} -result {1 {model_sweep: cannot read /nonexistent/header.spice}}

test run-8 {a variable of the harness unset} -body {
    set saved [array get ::env]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {model_sweep::run} message]
    restore_env $saved
    list $status $message
} -result {1 {model_sweep: SIGNOFF_NETLIST is not set}}

file delete -force $scratch
cleanupTests
