# Block sweeps that give the real-number model its parameters at one corner

source [file join [file dirname [file normalize [info script]]] noise.tcl]

namespace eval model_sweep {
    # Point kinds that each deck prints, with the keys every run must give
    variable codes {1 2 3 4 5 6 7 8 9 10 11 12 13 14}
    variable supplies {3.0 3.3 3.6}
    variable noise_code 1
    variable parameter_file model_parameters.txt

    # Records of the parameter file and how many of each
    variable counts {
        corner 1 vin 1 vddl 1 offset 14 trim7 64 half7 1 charge 14 charge_vout 14
        charge_vin 3 energy_idle 1 energy_charge 14 noise_uv 1
    }
}

proc model_sweep::read_text {path} {
    if {![file readable $path]} {
        error "model_sweep: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc model_sweep::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Tcl would take nan and inf as numbers
proc model_sweep::is_number {value} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]
}

proc model_sweep::trims {} {
    set found {}
    for {set trim 0} {$trim < 64} {incr trim} {
        lappend found $trim
    }
    return $found
}

# Tap of a code on the 3.0 V reference, as the parameter file writes it
proc model_sweep::tap {code} {
    return [format %.6g [expr {$code * 3.0 / 16}]]
}

proc model_sweep::deck {title includes} {
    set lines [list $title]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines .end ""
    return [join $lines \n]
}

# Log lines that void a run
proc model_sweep::failures {log} {
    set pattern {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|no such (vector|device|variable)|is not available or has zero length|meas.*\mfailed|is not a valid .* line|undefined parameter|singular matrix}
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Lines 'point KIND KEY VALUE' as a dict of kinds, each a dict of keys.
# Any other line that starts with 'point' is garbled.
proc model_sweep::points {log} {
    set found {}
    foreach line [split $log \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] ne "point"} {
            continue
        }
        lassign $words -> kind key value
        if {[llength $words] != 4 || ![is_number $key] || ![is_number $value]} {
            error "model_sweep: cannot read the line '[string trim $line]'"
        }
        if {[dict exists $found $kind $key]} {
            error "model_sweep: $kind $key is given twice"
        }
        dict set found $kind $key $value
    }
    return $found
}

# Value of a point whose key equals the wanted number
proc model_sweep::point {points kind wanted} {
    if {[dict exists $points $kind]} {
        dict for {key value} [dict get $points $kind] {
            if {abs($key - $wanted) < 1e-9} {
                return $value
            }
        }
    }
    error "model_sweep: the run gave no $kind $wanted"
}

# Noise figure from the noise bench's log
proc model_sweep::noise_figure {log} {
    if {[llength [set failed [noise::failures $log]]]} {
        error "model_sweep: the noise run failed: [lindex $failed 0]"
    }
    if {[llength [set missing [noise::missing_figures $log]]]} {
        error "model_sweep: the noise run gave no [join $missing {, }]"
    }
    regexp {(?m)^noise_uv = (\S+)} $log -> value
    return $value
}

# Parameter records from the points of every run, each a list of words
proc model_sweep::records {corner vin vddl points noise_uv} {
    variable codes
    variable supplies
    foreach {name value} [list vin $vin vddl $vddl noise_uv $noise_uv] {
        if {![is_number $value] || $value <= 0} {
            error "model_sweep: $name is '$value', not a positive number"
        }
    }
    if {![regexp {^\w+$} $corner]} {
        error "model_sweep: the corner name '$corner' is not one word"
    }
    set records [list [list corner $corner] [list vin $vin] [list vddl $vddl]]

    # offset and trim transfer, in mV
    foreach code $codes {
        set trip [point $points offset $code]
        lappend records [list offset $code [format %.6g [expr {$trip * 1e3}]]]
    }
    foreach trim [trims] {
        set trip [point $points trim7 $trim]
        lappend records [list trim7 $trim [format %.6g [expr {$trip * 1e3}]]]
    }
    # half7 is how far the lower element pulls the trip point down, as the
    # model takes it
    set half [expr {[point $points offset 7] - [point $points trim7 32]}]
    lappend records [list half7 [format %.6g [expr {$half * 1e3}]]]

    # charge of one window
    foreach code $codes {
        lappend records [list charge $code [format %.6g [positive $points charge $code]]]
    }
    foreach code $codes {
        lappend records [list charge_vout [tap $code] [format %.6g [positive $points charge_vout $code]]]
    }
    foreach supply $supplies {
        lappend records [list charge_vin $supply [format %.6g [positive $points charge_vin $supply]]]
    }

    # energy from VIN, idle from the sense path and the charge's own drive
    set first [positive $points idle_charge 2]
    set second [positive $points idle_charge 3]
    if {abs($second - $first) > 0.1 * $second} {
        error "model_sweep: the idle cycles took [format %.4g $first] C and [format %.4g $second] C, not settled"
    }
    set fire [point $points idle_fire 3]
    if {$fire > $vin / 2} {
        error "model_sweep: fire rose to [format %.3g $fire] V in the idle run"
    }
    lappend records [list energy_idle [format %.6g [expr {$vin * $second}]]]
    foreach code $codes {
        set drive [expr {[positive $points gate $code] + [positive $points switch $code]}]
        lappend records [list energy_charge $code [format %.6g [expr {$vin * $drive}]]]
    }

    lappend records [list noise_uv [format %.6g $noise_uv]]
    return $records
}

proc model_sweep::positive {points kind key} {
    set value [point $points $kind $key]
    if {$value <= 0} {
        error "model_sweep: $kind $key is $value, not positive"
    }
    return $value
}

proc model_sweep::format_parameters {records comments} {
    set text ""
    foreach line $comments {
        append text "# $line\n"
    }
    foreach record $records {
        append text [join $record " "] \n
    }
    return $text
}

# The parameter file as a dict of record names. A record with a key maps
# each key to its value; one without maps straight to its value.
proc model_sweep::parse_parameters {text} {
    variable counts
    set found {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {#.*$} $line {} line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set name [lindex $words 0]
        if {![dict exists $counts $name]} {
            error "model_sweep: line $number holds the unknown record '$name'"
        }
        set keyed [expr {[dict get $counts $name] > 1}]
        set wanted [expr {$keyed ? 3 : 2}]
        if {[llength $words] != $wanted} {
            error "model_sweep: line $number, record $name has [expr {[llength $words] - 1}] fields, not [expr {$wanted - 1}]"
        }
        set value [lindex $words end]
        if {$name ne "corner" && ![is_number $value]} {
            error "model_sweep: line $number, record $name has the value '$value'"
        }
        if {$keyed} {
            set key [lindex $words 1]
            if {![is_number $key]} {
                error "model_sweep: line $number, record $name has the key '$key'"
            }
            if {[dict exists $found $name $key]} {
                error "model_sweep: line $number repeats $name $key"
            }
            dict set found $name $key $value
        } else {
            if {[dict exists $found $name]} {
                error "model_sweep: line $number repeats $name"
            }
            dict set found $name $value
        }
    }
    dict for {name count} $counts {
        if {![dict exists $found $name]} {
            error "model_sweep: no $name record"
        }
        if {$count > 1 && [dict size [dict get $found $name]] != $count} {
            error "model_sweep: [dict size [dict get $found $name]] $name records, not $count"
        }
    }
    return $found
}

# Largest and smallest step between neighbouring trim codes, with the code below each
proc model_sweep::trim_steps {trim} {
    set keys [lsort -integer [dict keys $trim]]
    if {[llength $keys] < 2} {
        error "model_sweep: fewer than two trim codes"
    }
    set largest {}
    set smallest {}
    foreach low [lrange $keys 0 end-1] high [lrange $keys 1 end] {
        if {$high != $low + 1} {
            error "model_sweep: trim code [expr {$low + 1}] is missing"
        }
        set step [expr {[dict get $trim $high] - [dict get $trim $low]}]
        if {$largest eq "" || $step > [lindex $largest 0]} {
            set largest [list $step $low]
        }
        if {$smallest eq "" || $step < [lindex $smallest 0]} {
            set smallest [list $step $low]
        }
    }
    return [list $largest $smallest]
}

# Offset of the largest magnitude, with its code
proc model_sweep::worst_offset {offset} {
    set worst {}
    dict for {code value} $offset {
        if {$worst eq "" || abs($value) > abs([lindex $worst 0])} {
            set worst [list $value $code]
        }
    }
    return $worst
}

# Summary figures as name and value pairs
proc model_sweep::summary {parameters} {
    lassign [trim_steps [dict get $parameters trim7]] largest smallest
    set worst [worst_offset [dict get $parameters offset]]
    set charge [dict get $parameters charge]
    return [list \
        offset_max_mv [format %.4g [expr {abs([lindex $worst 0])}]] \
        offset_max_code [lindex $worst 1] \
        trim7_step_max_mv [format %.4g [lindex $largest 0]] \
        trim7_step_max_code [lindex $largest 1] \
        trim7_step_min_mv [format %.4g [lindex $smallest 0]] \
        half7_mv [format %.4g [dict get $parameters half7]] \
        charge_1_pc [format %.5g [expr {[dict get $charge 1] * 1e12}]] \
        charge_14_pc [format %.5g [expr {[dict get $charge 14] * 1e12}]] \
        energy_idle_pj [format %.4g [expr {[dict get $parameters energy_idle] * 1e12}]] \
        energy_charge_7_nj [format %.4g [expr {[dict get $parameters energy_charge 7] * 1e9}]] \
        noise_uv [format %.4g [dict get $parameters noise_uv]]]
}

# One ngspice run in the current folder. Returns its log and its CPU seconds.
proc model_sweep::simulate {name text} {
    write_text $name.sp $text
    file delete $name.log $name.cpu
    set script {TIMEFORMAT='%3U %3S'; { time stdbuf -oL ngspice -b "$1" > "$2" 2>&1; } 2> "$3"}
    set status [catch {exec bash -c $script model_sweep $name.sp $name.log $name.cpu} message]
    set log [expr {[file exists $name.log] ? [read_text $name.log] : ""}]
    if {$status} {
        error "model_sweep: ngspice failed in the $name run ($message); see [file join [pwd] $name.log]"
    }
    if {[llength [set failed [failures $log]]]} {
        error "model_sweep: the $name run failed: [lindex $failed 0]"
    }
    return [list $log [cpu_seconds [read_text $name.cpu]]]
}

# User and system seconds as bash's time gives them
proc model_sweep::cpu_seconds {text} {
    set words [regexp -all -inline {\S+} $text]
    if {[llength $words] != 2 || ![is_number [lindex $words 0]] || ![is_number [lindex $words 1]]} {
        error "model_sweep: cannot read the CPU time '[string trim $text]'"
    }
    return [expr {[lindex $words 0] + [lindex $words 1]}]
}

proc model_sweep::run {} {
    variable noise_code
    variable parameter_file
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VDDL} {
        if {![info exists ::env($name)]} {
            error "model_sweep: $name is not set"
        }
    }
    set root [pwd]
    set header $::env(SIGNOFF_HEADER)
    set netlist $::env(SIGNOFF_NETLIST)
    foreach path [list $header $netlist] {
        if {![file readable $path]} {
            error "model_sweep: cannot read $path"
        }
    }
    set benches [file join $root benches]
    set sense [file join $root spice armquant_sense.spice]

    # The noise bench finds the core's devices by their nets
    set found [noise::assign [noise::devices [read_text $netlist] vsacore]]
    cd $::env(SIGNOFF_DIR)
    write_text noise_devices.inc [noise::include $found xdut]
    write_text noise_code.inc ".param code=$noise_code\n"

    set decks [list \
        trip [deck "Armquant model sweep: trip points" [list $header $netlist [file join $benches model_trip.sp]]] \
        charge [deck "Armquant model sweep: charge of one window" [list $header $netlist [file join $benches model_charge.sp]]] \
        energy [deck "Armquant model sweep: idle cycles" [list $header $netlist $sense [file join $benches model_energy.sp]]] \
        noise [deck "Armquant model sweep: latch noise" [list $header $netlist [file join [pwd] noise_code.inc] [file join $benches noise.sp]]]]

    set points {}
    set cpu {}
    set total 0
    dict for {name text} $decks {
        lassign [simulate $name $text] log seconds
        dict set cpu $name $seconds
        set total [expr {$total + $seconds}]
        if {$name eq "noise"} {
            set noise_uv [noise_figure $log]
        } else {
            set more [points $log]
            foreach kind [dict keys $more] {
                if {[dict exists $points $kind]} {
                    error "model_sweep: the $name run gave $kind points again"
                }
            }
            set points [dict merge $points $more]
        }
    }

    set vin $::env(SIGNOFF_VDD)
    set records [records $::env(SIGNOFF_CORNER) $vin $::env(SIGNOFF_VDDL) $points $noise_uv]
    set comments [list \
        "Armquant model parameters, corner $::env(SIGNOFF_CORNER), from the block sweeps of scripts/model_sweep.tcl" \
        "noise_uv is an estimate from .noise at code $noise_code, the noise bench's method"]
    set text [format_parameters $records $comments]
    write_text $parameter_file $text

    # read back as the model will
    set parameters [parse_parameters [read_text $parameter_file]]
    foreach {name value} [summary $parameters] {
        puts "$name = $value"
    }
    dict for {name seconds} $cpu {
        puts "cpu_${name}_min = [format %.2f [expr {$seconds / 60.0}]]"
    }
    puts "cpu_min = [format %.2f [expr {$total / 60.0}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 0} {
        puts stderr "usage: tclsh [file tail [info script]]"
        exit 2
    }
    if {[catch {model_sweep::run} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
