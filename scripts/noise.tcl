# Noise bench on the comparator core, its devices found by what they connect to

namespace eval noise {
    # Each role is a model, a gate net and one or more source and drain pairs,
    # in either order. Every pair must find at least one device.
    variable roles {
        n_pair      {sg13_hv_nmos vfb  {{ndf nt}}}
        p_pair      {sg13_hv_pmos vfb  {{pdf pt}}}
        n_cross     {sg13_hv_pmos ntap {{nfb vin}}}
        p_cross     {sg13_hv_nmos ptap {{pfb vss}}}
        n_precharge {sg13_hv_pmos lckn {{nfb vin} {ntap vin} {ndf vin} {ndt vin}}}
        p_precharge {sg13_hv_nmos lckp {{pfb vss} {ptap vss} {pdf vss} {pdt vss}}}
    }
    variable figures {tail_drive_v gm_op_ms tint_ps bw_mhz precharge_share noise_uv vote_residual_uv rppd_noise_ratio}
}

proc noise::read_text {path} {
    if {![file readable $path]} {
        error "noise: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc noise::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Netlist lines in lower case, continuations joined, comments dropped
proc noise::lines {text} {
    set found {}
    foreach line [split [string tolower $text] \n] {
        regsub {;.*$} $line {} line
        regsub {\s\$\s.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $found]} {
                error "noise: the netlist begins with a continuation line"
            }
            lset found end "[lindex $found end] [string range $line 1 end]"
            continue
        }
        lappend found $line
    }
    return $found
}

# Name, model and nodes of a subcircuit instance line
proc noise::instance {line} {
    regsub -all {\s*=\s*} $line = line
    set words [regexp -all -inline {\S+} $line]
    set nodes {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0 || $word eq "params:"} {
            break
        }
        lappend nodes $word
    }
    if {[llength $nodes] < 2} {
        error "noise: cannot read the instance line '$line'"
    }
    return [list [lindex $words 0] [lindex $nodes end] [lrange $nodes 0 end-1]]
}

# Instances of the cell's subcircuit. ngspice keeps the first definition of a
# subcircuit, so a later one is skipped here too.
proc noise::devices {text cell} {
    set cell [string tolower $cell]
    set state before
    set devices {}
    foreach line [noise::lines $text] {
        set words [regexp -all -inline {\S+} $line]
        set first [lindex $words 0]
        switch -- $state {
            before {
                if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
                    set state inside
                }
            }
            inside {
                if {$first eq ".subckt"} {
                    error "noise: $cell holds a subcircuit of its own, which this finder does not read"
                } elseif {$first eq ".ends"} {
                    set state after
                } elseif {[string index $first 0] eq "x"} {
                    lappend devices [noise::instance $line]
                }
            }
        }
    }
    if {$state eq "before"} {
        error "noise: the netlist defines no subcircuit $cell"
    }
    if {$state eq "inside"} {
        error "noise: the subcircuit $cell has no .ends"
    }
    return $devices
}

# Devices of one model and gate whose source and drain are the pair
proc noise::matching {devices model gate pair} {
    set found {}
    foreach device $devices {
        lassign $device name kind nodes
        if {$kind ne $model} {
            continue
        }
        if {[llength $nodes] != 4} {
            error "noise: $name of model $model has [llength $nodes] nodes, not 4"
        }
        lassign $nodes drain control source
        if {$control eq $gate && [lsort [list $drain $source]] eq [lsort $pair]} {
            lappend found $name
        }
    }
    return $found
}

# Role name to its devices
proc noise::assign {devices} {
    variable roles
    set found {}
    foreach {role rule} $roles {
        lassign $rule model gate pairs
        set names {}
        foreach pair $pairs {
            set matched [noise::matching $devices $model $gate $pair]
            if {![llength $matched]} {
                error "noise: no $model with gate $gate between [join $pair { and }] for the role $role"
            }
            lappend names {*}$matched
        }
        dict set found $role $names
    }
    return $found
}

# ngspice include: one list variable of device paths per role
proc noise::include {found instance} {
    variable roles
    set text ""
    dict for {role names} $found {
        set model [lindex [dict get $roles $role] 0]
        set paths [lmap name $names {format n.%s.%s.n%s $instance $name $model}]
        append text "set $role = ( [join $paths] )\n"
    }
    return $text
}

proc noise::deck {header netlist bench} {
    return [join [list "Armquant latch noise run" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$bench\"" .end ""] \n]
}

# Log lines that void a run
proc noise::failures {log} {
    set pattern {^\s*(error\M|fatal\M)|simulation\(s\) aborted|timestep too small|no such (vector|device)|meas.*\mfailed|is not a valid .* line|undefined parameter}
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase $pattern $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Tcl would take nan and inf as numbers
proc noise::missing_figures {log} {
    variable figures
    set number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
    set missing {}
    foreach name $figures {
        if {![regexp "(?m)^$name = (\\S+)" $log -> value] || ![regexp $number $value]} {
            lappend missing $name
        }
    }
    return $missing
}

proc noise::run {bench} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "noise: $name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set bench [file normalize $bench]
    if {![file readable $bench]} {
        error "noise: cannot read $bench"
    }

    set found [noise::assign [noise::devices [noise::read_text $::env(SIGNOFF_NETLIST)] vsacore]]
    noise::write_text [file join $folder noise_devices.inc] [noise::include $found xdut]
    noise::write_text [file join $folder run.sp] [noise::deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $bench]

    # stdbuf keeps ngspice's messages on stderr out of its printed numbers
    cd $folder
    set status [catch {exec stdbuf -oL ngspice -b run.sp >& run.log} message]
    set log [noise::read_text run.log]
    puts $log
    if {$status} {
        error "noise: ngspice failed ($message); see [file join $folder run.log]"
    }
    if {[llength [set failed [noise::failures $log]]]} {
        error "noise: the run failed: [lindex $failed 0]"
    }
    if {[llength [set missing [noise::missing_figures $log]]]} {
        error "noise: the run gave no [join $missing {, }]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh [file tail [info script]] BENCH"
        exit 2
    }
    if {[catch {noise::run [lindex $argv 0]} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
