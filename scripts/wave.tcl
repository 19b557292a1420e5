# Waveform tables written by ngspice's wrdata (wr_singlescale, wr_vecnames)

namespace eval wave {
    namespace export read column average extremes crossings
}

# Read a table into a dict: names -> list of column names, data -> column lists
proc wave::read {path} {
    if {![file readable $path]} {
        error "wave: no table at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    if {[llength $lines] < 3} {
        error "wave: $path holds fewer than two rows"
    }
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "time"} {
        error "wave: $path does not start with a time column"
    }
    set width [llength $names]
    for {set index 0} {$index < $width} {incr index} {
        set column($index) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != $width} {
            error "wave: $path line $row has [llength $line] fields, not $width"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field]} {
                error "wave: $path line $row: '$field' is not a number"
            }
            lappend column($index) $field
            incr index
        }
    }
    set columns {}
    for {set index 0} {$index < $width} {incr index} {
        lappend columns $column($index)
    }
    set time [lindex $columns 0]
    for {set i 1} {$i < [llength $time]} {incr i} {
        if {[lindex $time $i] < [lindex $time [expr {$i - 1}]]} {
            error "wave: $path: time runs backwards at row [expr {$i + 1}]"
        }
    }
    return [dict create names $names data $columns]
}

proc wave::column {table name} {
    set index [lsearch -exact [dict get $table names] $name]
    if {$index < 0} {
        error "wave: no column $name (there are [dict get $table names])"
    }
    return [lindex [dict get $table data] $index]
}

# Index of the last sample at or before t, for t inside the record
proc wave::below {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Value of y at time t, linear between samples
proc wave::at {times values t} {
    if {$t <= [lindex $times 0]} {
        return [lindex $values 0]
    }
    if {$t >= [lindex $times end]} {
        return [lindex $values end]
    }
    set low [wave::below $times $t]
    set high [expr {$low + 1}]
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set y0 [lindex $values $low]
    set y1 [lindex $values $high]
    if {$t1 == $t0} {
        return $y1
    }
    return [expr {$y0 + ($y1 - $y0) * ($t - $t0) / ($t1 - $t0)}]
}

# Time average of y over [from, to], trapezoidal
proc wave::average {times values from to} {
    if {$to <= $from} {
        error "wave: empty averaging window $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "wave: window $from to $to lies outside the record"
    }
    set area 0.0
    set last_t $from
    set last_y [wave::at $times $values $from]
    foreach t $times y $values {
        if {$t <= $from} {
            continue
        }
        if {$t >= $to} {
            break
        }
        set area [expr {$area + 0.5 * ($y + $last_y) * ($t - $last_t)}]
        set last_t $t
        set last_y $y
    }
    set end_y [wave::at $times $values $to]
    set area [expr {$area + 0.5 * ($end_y + $last_y) * ($to - $last_t)}]
    return [expr {$area / ($to - $from)}]
}

# Running integral of y from the first sample, trapezoidal
proc wave::integral {times values} {
    set sum 0.0
    set result [list 0.0]
    set last_t [lindex $times 0]
    set last_y [lindex $values 0]
    foreach t [lrange $times 1 end] y [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($y + $last_y) * ($t - $last_t)}]
        lappend result $sum
        set last_t $t
        set last_y $y
    }
    return $result
}

# Smallest and largest sample inside [from, to]
proc wave::extremes {times values from to} {
    set low [wave::at $times $values $from]
    set high $low
    foreach t $times y $values {
        if {$t < $from} {
            continue
        }
        if {$t > $to} {
            break
        }
        if {$y < $low} {set low $y}
        if {$y > $high} {set high $y}
    }
    return [list $low $high]
}

# Times at which y rises through level
proc wave::crossings {times values level} {
    set found {}
    set last_t [lindex $times 0]
    set last_y [lindex $values 0]
    foreach t [lrange $times 1 end] y [lrange $values 1 end] {
        if {$last_y < $level && $y >= $level} {
            lappend found [expr {$last_t + ($level - $last_y) * ($t - $last_t) / ($y - $last_y)}]
        }
        set last_t $t
        set last_y $y
    }
    return $found
}

# Command line of a post script: TABLE LOG in, one "name = value" line a figure out
proc wave::main {script figures} {
    global argv
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh [file tail $script] TABLE LOG"
        exit 2
    }
    if {[catch {$figures [wave::read [lindex $argv 0]] [lindex $argv 1]} result]} {
        puts stderr "error: $result"
        exit 1
    }
    dict for {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
