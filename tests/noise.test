package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [info script]] .. scripts noise.tcl]

set here [file dirname [file normalize [info script]]]
set core [noise::read_text [file join $here cases noise_core.spice]]

# Roles with their devices sorted, so that listing order does not matter
proc sorted_roles {found} {
    set result {}
    dict for {role names} $found {
        lappend result $role [lsort $names]
    }
    return $result
}

proc without {text name} {
    regsub -line "^$name .*\$" $text "" text
    return $text
}

set expected [list \
    n_pair {x12 x3} \
    p_pair {x6 x7} \
    n_cross x10 \
    p_cross x13 \
    n_precharge {x20 x21 x22 x23} \
    p_precharge {x30 x31 x32 x33}]

# found roles

test roles-1 {every role of the drawn core, fingers and swapped ends included} -body {
    sorted_roles [noise::assign [noise::devices $core vsacore]]
} -result $expected

test roles-2 {the devices listed in the other order give the same roles} -body {
    sorted_roles [noise::assign [lreverse [noise::devices $core vsacore]]]
} -result $expected

test roles-3 {the other cell's pair is not read} -body {
    lsort [lmap device [noise::devices $core vsacore] {lindex $device 0}]
} -match glob -result {x10 x11 x12 x13 x20 * x9}

test roles-4 {the schematic core gives one device a role} -body {
    set text [noise::read_text [file join $here .. spice vsacore.spice]]
    sorted_roles [noise::assign [noise::devices $text vsacore]]
} -result {n_pair xninf p_pair xpinf n_cross xnxpf p_cross xpxnf n_precharge {xnpredf xnpredt xnpreof xnpreot} p_precharge {xppredf xppredt xppreof xppreot}}

test roles-5 {a continued instance line is read whole} -body {
    lsearch -inline -index 0 [noise::devices $core vsacore] x6
} -result {x6 sg13_hv_pmos {pdf vfb pt vin}}

# include for ngspice

test include-1 {one list of device paths per role} -body {
    noise::include {n_pair {x12 x3} p_cross x13} xdut
} -result "set n_pair = ( n.xdut.x12.nsg13_hv_nmos n.xdut.x3.nsg13_hv_nmos )\nset p_cross = ( n.xdut.x13.nsg13_hv_nmos )\n"

# netlists that must fail

test fail-1 {a role with no device} -body {
    noise::assign [noise::devices [without $core X22] vsacore]
} -returnCodes error -result {noise: no sg13_hv_pmos with gate lckn between ndf and vin for the role n_precharge}

test fail-2 {a pair with no device} -body {
    noise::assign [noise::devices [without [without $core X6] X7] vsacore]
} -returnCodes error -result {noise: no sg13_hv_pmos with gate vfb between pdf and pt for the role p_pair}

test fail-3 {no core subcircuit} -body {
    noise::devices [string map {"subckt vsacore" "subckt other"} $core] vsacore
} -returnCodes error -result {noise: the netlist defines no subcircuit vsacore}

test fail-4 {a core cut short} -body {
    noise::devices [string range $core 0 [string first "X30" $core]-1] vsacore
} -returnCodes error -result {noise: the subcircuit vsacore has no .ends}

test fail-5 {an instance line with no model} -body {
    noise::devices [string map {"X9 ndf vtap nt vss sg13_hv_nmos w=4u" "X9 w=4u"} $core] vsacore
} -returnCodes error -result {noise: cannot read the instance line 'x9 w=4u l=0.5u'}

test fail-6 {a transistor with a terminal missing} -body {
    noise::assign [noise::devices [string map {"X4 ndt vtap nt vss" "X4 ndt vtap nt"} $core] vsacore]
} -returnCodes error -result {noise: x4 of model sg13_hv_nmos has 3 nodes, not 4}

test fail-7 {a missing netlist} -body {
    noise::read_text [file join $here cases no_such_core.spice]
} -returnCodes error -match glob -result {noise: cannot read *no_such_core.spice}

test fail-8 {an empty netlist} -body {
    noise::devices "" vsacore
} -returnCodes error -result {noise: the netlist defines no subcircuit vsacore}

# run log checks

test log-1 {a clean log has no failure and every figure} -body {
    set log "tail_drive_v = 1.4\ngm_op_ms = 0.38\ntint_ps = 424\nbw_mhz = 1178\nprecharge_share = 0.84\n"
    append log "noise_uv = 650\nvote_residual_uv = 347\nrppd_noise_ratio = 1\n"
    list [noise::failures $log] [noise::missing_figures $log]
} -result {{} {}}

test log-2 {errors and failed measures void a run} -body {
    noise::failures "Error: no such device or model name n.xdut.xpinf.nsg13_hv_pmos\nt_on = 1e-08\nmeas tran t_regen_p when vcm=1.2 rise=1 failed!\nerror: no valid operating point with the regeneration off\n"
} -result {{Error: no such device or model name n.xdut.xpinf.nsg13_hv_pmos} {meas tran t_regen_p when vcm=1.2 rise=1 failed!} {error: no valid operating point with the regeneration off}}

test log-3 {a figure missing or not a number} -body {
    noise::missing_figures "tail_drive_v = 1.4\ngm_op_ms = 0.38\ntint_ps = 424\nbw_mhz = 1178\nprecharge_share = nan\nnoise_uv = 650\n"
} -result {precharge_share vote_residual_uv rppd_noise_ratio}

cleanupTests
