# The model's own check on a changed charge switch: the charge sweep alone at
# the corner, the other records from a parameter file of the same corner, and
# the model's code-by-load sweep on the result

source [file join [file dirname [file normalize [info script]]] model_sweep.tcl]

namespace eval model_fault {
    variable limit_mv 5.0
}

# Points of the sweeps that are not run again, from a parameter file
proc model_fault::base_points {parameters} {
    set points {}
    foreach kind {offset trim7} {
        dict for {key value} [dict get $parameters $kind] {
            dict set points $kind $key [expr {$value * 1e-3}]
        }
    }
    set idle [expr {[dict get $parameters energy_idle] / [dict get $parameters vin]}]
    dict set points idle_charge 2 $idle
    dict set points idle_charge 3 $idle
    dict set points idle_fire 3 0.0
    return $points
}

# The model's worst error against its limit
proc model_fault::judge {log} {
    variable limit_mv
    if {![regexp -line {^error_max_mv = (\S+)$} $log -> error] || ![model_sweep::is_number $error]} {
        error "model_fault: the model gave no error_max_mv"
    }
    if {$error > $limit_mv} {
        return "the model's error is beyond its limit: $error mV against $limit_mv mV"
    }
    return ""
}

proc model_fault::run {base} {
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "model_fault: $name is not set"
        }
    }
    set root [pwd]
    set parameters [model_sweep::parse_parameters [model_sweep::read_text $base]]
    set vvp [file join $root build model model_tb.vvp]
    if {![file exists $vvp]} {
        error "model_fault: the model is not built ($vvp)"
    }

    cd $::env(SIGNOFF_DIR)
    set text [model_sweep::deck "Armquant model sweep: charge of one window" \
        [list $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) [file join $root benches model_charge.sp]]]
    lassign [model_sweep::simulate charge $text] log seconds
    set points [dict merge [model_fault::base_points $parameters] [model_sweep::points $log]]

    set records [model_sweep::records [dict get $parameters corner] [dict get $parameters vin] \
        [dict get $parameters vddl] $points [dict get $parameters noise_uv]]
    model_sweep::write_text model_parameters.txt [model_sweep::format_parameters $records \
        [list "Charge records from this run, the rest from $base"]]

    if {[catch {exec vvp -n $vvp +params=model_parameters.txt +run=sweep > model_sweep.log 2>@1} message]} {
        error "model_fault: the model's sweep failed ($message); see [file join [pwd] model_sweep.log]"
    }
    set verdict [model_fault::judge [model_sweep::read_text model_sweep.log]]
    puts [format "charge_7_pc = %.5g" [expr {[model_sweep::point $points charge 7] * 1e12}]]
    puts [format "charge_14_pc = %.5g" [expr {[model_sweep::point $points charge 14] * 1e12}]]
    regexp -line {^error_max_mv = (\S+)$} [model_sweep::read_text model_sweep.log] -> error
    puts "error_max_mv = $error"
    if {$verdict ne ""} {
        error $verdict
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh [file tail [info script]] BASE_PARAMETERS"
        exit 2
    }
    if {[catch {model_fault::run [lindex $argv 0]} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
