# Datasheet plots from named sign-off runs, drawn by gnuplot

source [file join [file dirname [file normalize [info script]]] wave.tcl]
source [file join [file dirname [file normalize [info script]]] model_sweep.tcl]

namespace eval plots {
    variable number {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$}
}

proc plots::read_text {path} {
    if {![file readable $path]} {
        error "plots: cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc plots::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# One printed figure, 'name = value'
proc plots::figure {text name} {
    variable number
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
        error "plots: no line '$name = number'"
    }
    if {![regexp $number $value]} {
        error "plots: $name is not a number: $value"
    }
    return [expr {double($value)}]
}

# Quantum against code at one corner, from the quantum bench's run folders
proc plots::quantum_rows {spec corner} {
    set rows {}
    foreach folder [glob -nocomplain -directory [file join $spec quantum] -type d ${corner}_code_*] {
        if {![regexp {_code_(\d+)$} $folder -> code]} {
            error "plots: cannot read the code of $folder"
        }
        set log [plots::read_text [file join $folder run.log]]
        if {[catch {plots::figure $log step_mv} step]} {
            error "$step in [file join $folder run.log]"
        }
        lappend rows [list $code $step]
    }
    if {[llength $rows] != 14} {
        error "plots: [llength $rows] quantum runs at $corner, not 14"
    }
    return [lsort -integer -index 0 $rows]
}

# Rows of an ngspice wrdata table between two times, columns picked by name.
# Every row is kept, so the edges of the charge windows survive.
proc plots::window {path columns t_from t_to} {
    set table [wave::read $path]
    set times [wave::column $table time]
    set picked [lmap name $columns {wave::column $table $name}]
    set rows {}
    for {set index 0} {$index < [llength $times]} {incr index} {
        set time [lindex $times $index]
        if {$time < $t_from || $time > $t_to} {
            continue
        }
        lappend rows [list $time {*}[lmap column $picked {lindex $column $index}]]
    }
    if {![llength $rows]} {
        error "plots: no rows between $t_from and $t_to"
    }
    return $rows
}

# Average over one period ending at each output time, from a series of
# {time value} pairs taken as linear between samples
proc plots::cycle_average {rows period spacing} {
    set times [lmap row $rows {lindex $row 0}]
    set values [lmap row $rows {lindex $row 1}]
    for {set index 1} {$index < [llength $times]} {incr index} {
        if {[lindex $times $index] < [lindex $times $index-1]} {
            error "plots: times go backwards at [lindex $times $index]"
        }
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$last - $first < $period} {
        error "plots: the series is shorter than one period"
    }
    set integral [wave::integral $times $values]
    set averages {}
    for {set t [expr {$first + $period}]} {$t <= $last + 1e-15} {set t [expr {$t + $spacing}]} {
        set at_end [plots::integral_at $times $values $integral $t]
        set at_start [plots::integral_at $times $values $integral [expr {$t - $period}]]
        lappend averages [list $t [expr {($at_end - $at_start) / $period}]]
    }
    return $averages
}

# The running integral at any time, exact between samples
proc plots::integral_at {times values integral t} {
    if {$t <= [lindex $times 0]} {
        return [lindex $integral 0]
    }
    if {$t >= [lindex $times end]} {
        return [lindex $integral end]
    }
    set low [wave::below $times $t]
    set t0 [lindex $times $low]
    set v0 [lindex $values $low]
    set v [wave::at $times $values $t]
    return [expr {[lindex $integral $low] + ($t - $t0) * ($v0 + $v) / 2.0}]
}

proc plots::gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot is not installed (Debian package gnuplot-nox)"
    }
    exec gnuplot << $script
}

proc plots::terminal {png} {
    return "set terminal pngcairo size 640,400 font 'sans,10' noenhanced\nset output '$png'\nset grid\n"
}

# VOUT against the tap through the load step, code 14, tt
proc plots::load_step {spec run png} {
    set folder [file join $spec regulate tt_code_14]
    set log [plots::read_text [file join $folder run.log]]
    set t_step [plots::figure $log t_step]
    set t_tail [plots::figure $log t_tail]
    set rows [plots::window [file join $folder regulate.dat] \
        {v(vout) v(xana.xsense.t14)} [expr {$t_step - 8e-6}] [expr {$t_tail + 4e-6}]]

    set error {}
    set data {}
    foreach row $rows {
        lassign $row time vout tap
        lappend error [list $time [expr {($vout - $tap) * 1e3}]]
        append data [format "%.4f %.4f\n" [expr {($time - $t_step) * 1e6}] [lindex $error end 1]]
    }
    append data "\n\n"
    foreach row [plots::cycle_average $error 0.5e-6 0.05e-6] {
        lassign $row time average
        append data [format "%.4f %.4f\n" [expr {($time - $t_step) * 1e6}] $average]
    }
    set table [file rootname $png].txt
    plots::write_text $table $data
    plots::gnuplot "[plots::terminal $png]
set title 'Load step 100 uA to 1 mA, code 14, tt ($run)' noenhanced
set xlabel 'time from the step (us)'
set ylabel 'VOUT minus ladder tap (mV)'
plot '$table' index 0 using 1:2 with lines lw 1 lc rgb '#b0b0b0' title 'VOUT - tap', \\
     '' index 1 using 1:2 with lines lw 2 lc rgb '#c00000' title 'average over one clock cycle'
"
    file delete $table
}

# Quantum against code at the two corners of its limits
proc plots::quantum {spec run png} {
    set table [file rootname $png].txt
    set data {}
    foreach corner {ss_hot ff_cold} {
        append data "# $corner\n"
        foreach row [plots::quantum_rows $spec $corner] {
            append data "[join $row { }]\n"
        }
        append data "\n\n"
    }
    plots::write_text $table $data
    plots::gnuplot "[plots::terminal $png]
set title 'Charge quantum per code ($run)' noenhanced
set xlabel 'code'
set ylabel 'tank step per charge window (mV)'
set xrange \[0.5:14.5\]
set yrange \[0:6\]
set xtics 1
set key at 14.3, 2.4 right
plot '$table' index 0 using 1:2 with linespoints title 'ss_hot, VIN 3.0 V', \\
     '' index 1 using 1:2 with linespoints title 'ff_cold, VIN 3.6 V', \\
     0.6 with lines dt 2 title 'limits', 5.5 with lines dt 2 notitle
"
    file delete $table
}

# The model's error at every code and load, from its sweep log
proc plots::model_errors {text} {
    variable number
    set rows {}
    foreach line [split $text \n] {
        if {![string match "sweep code *" $line]} {
            continue
        }
        if {![regexp {^sweep code (\d+), (\d+) uA: error (\S+) mV} $line -> code load error]
                || ![regexp $number $error]} {
            error "plots: cannot read the sweep line '$line'"
        }
        if {[dict exists $rows $load $code]} {
            error "plots: code $code at $load uA is given twice"
        }
        dict set rows $load $code $error
    }
    foreach load {10 100 1000} {
        if {![dict exists $rows $load] || [dict size [dict get $rows $load]] != 14} {
            error "plots: the sweep does not give the 14 codes at $load uA"
        }
    }
    return $rows
}

proc plots::model_error {spec run png} {
    set table [file rootname $png].txt
    set data {}
    set plots {}
    set index 0
    foreach corner {tt ss_hot ss_cold ff_cold} {
        set log [file join $spec model $corner model_sweep.log]
        set rows [plots::model_errors [plots::read_text $log]]
        foreach load {10 100 1000} {
            append data "# $corner $load uA\n"
            foreach code [lsort -integer [dict keys [dict get $rows $load]]] {
                append data "$code [dict get $rows $load $code]\n"
            }
            append data "\n\n"
            lappend plots "'$table' index $index using 1:2 with linespoints title '$corner, $load uA'"
            incr index
        }
    }
    plots::write_text $table $data
    plots::gnuplot "[plots::terminal $png]
set title 'Model: cycle-averaged error against code and load ($run)' noenhanced
set xlabel 'code'
set ylabel 'error against the tap (mV)'
set xrange \[0.5:14.5\]
set xtics 1
set key outside right
plot [join $plots {, }]
"
    file delete $table
}

# The code-7 trim transfer at every corner, from the model's parameter files
proc plots::trim_transfer {spec run png} {
    set table [file rootname $png].txt
    set data {}
    set plots {}
    set index 0
    foreach corner {tt ss_hot ss_cold ff_cold} {
        set path [file join $spec model $corner model_parameters.txt]
        set parameters [model_sweep::parse_parameters [plots::read_text $path]]
        append data "# $corner\n"
        set trim [dict get $parameters trim7]
        foreach code [lsort -integer [dict keys $trim]] {
            append data "$code [dict get $trim $code]\n"
        }
        append data "\n\n"
        lappend plots "'$table' index $index using 1:2 with lines title '$corner'"
        incr index
    }
    plots::write_text $table $data
    plots::gnuplot "[plots::terminal $png]
set title 'Code-7 trim transfer, lower half-LSB element in ($run)' noenhanced
set xlabel 'trim code'
set ylabel 'trip point against the tap (mV)'
set xrange \[0:63\]
set key left top
plot [join $plots {, }]
"
    file delete $table
}

# Calibration residuals from the model's residuals run, by code
proc plots::residual_rows {text} {
    variable number
    set rows {}
    foreach line [split $text \n] {
        if {![string match "residual code *" $line]} {
            continue
        }
        if {![regexp {^residual code (\d+) draw \d+: (\S+) mV} $line -> code value] || ![regexp $number $value]} {
            error "plots: cannot read the residual line '$line'"
        }
        dict lappend rows $code $value
    }
    foreach code {1 14} {
        if {![dict exists $rows $code]} {
            error "plots: no residuals at code $code"
        }
    }
    return $rows
}

# Count of values in bins of a given width, centred on multiples of it
proc plots::histogram {values width} {
    set counts {}
    foreach value $values {
        set bin [expr {round($value / $width)}]
        dict incr counts $bin
    }
    set rows {}
    foreach bin [lsort -integer [dict keys $counts]] {
        lappend rows [list [format %.6g [expr {$bin * $width}]] [dict get $counts $bin]]
    }
    return $rows
}

# Draws, largest magnitude and the share of draws beyond each bound
proc plots::residual_summary {values bounds} {
    set largest 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
    }
    set shares {}
    foreach bound $bounds {
        set beyond 0
        foreach value $values {
            if {abs($value) > $bound} {
                incr beyond
            }
        }
        lappend shares [expr {100.0 * $beyond / [llength $values]}]
    }
    return [list [llength $values] $largest $shares]
}

proc plots::residuals {folder run png} {
    set table [file rootname $png].txt
    set data {}
    set index 0
    set plots {1 {} 14 {}}
    foreach corner {tt ss_hot ss_cold ff_cold} {
        set rows [plots::residual_rows [plots::read_text [file join $folder $corner.log]]]
        foreach code {1 14} {
            set values [dict get $rows $code]
            lassign [plots::residual_summary $values {1.0 1.5}] draws largest shares
            puts [format "residual %s code %d: %d draws, largest %.2f mV, %.1f %% above 1.0 mV, %.1f %% above 1.5 mV" \
                $corner $code $draws $largest {*}$shares]
            append data "# $corner code $code\n"
            foreach row [plots::histogram $values 0.1] {
                append data "[join $row { }]\n"
            }
            append data "\n\n"
            dict lappend plots $code "'$table' index $index using 1:2 with steps title '$corner'"
            incr index
        }
    }
    plots::write_text $table $data
    plots::gnuplot "set terminal pngcairo size 800,360 font 'sans,10' noenhanced
set output '$png'
set grid
set multiplot layout 1,2 title 'Calibration residual over noise draws, model ($run)'
set xlabel 'residual in regulation (mV)'
set ylabel 'draws in 0.1 mV'
set title 'code 1'
plot [join [dict get $plots 1] {, }]
set title 'code 14'
plot [join [dict get $plots 14] {, }]
unset multiplot
"
    file delete $table
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4 || [lindex $argv 0] ni {load_step quantum model_error trim_transfer residuals}} {
        puts stderr "usage: tclsh [file tail [info script]] load_step|quantum|model_error|trim_transfer|residuals DIR RUN OUT.png"
        exit 2
    }
    lassign $argv plot spec run png
    if {[catch {plots::$plot $spec $run $png} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
