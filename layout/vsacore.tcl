# Layout of vsacore from the kit's device generators (make layout)

set out_dir build/layout
file delete -force $out_dir
file mkdir $out_dir
set top_cell vsacore

snap internal
drc off

proc snap_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [snap_um [expr {min($x1,$x2)}]] [snap_um [expr {min($y1,$y2)}]] \
        [snap_um [expr {max($x1,$x2)}]] [snap_um [expr {max($y1,$y2)}]]
    paint $layer
}

# Device sizes (and nets, which LVS compares) come from the schematic.
set devices [dict create]
proc read_schematic {path} {
    global devices ports
    set handle [open $path]
    set text [string map {"\n+" " "} [read $handle]]
    close $handle
    foreach line [split $text "\n"] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {[string match -nocase ".subckt*" $line]} {
            set ports [lrange $line 2 end]
        } elseif {[regexp {^x} $line]} {
            if {[lindex $line 3] eq "cap_cmim"} {
                set nets [lrange $line 1 2]
                set model cap_cmim
            } else {
                set nets [lrange $line 1 4]
                set model [lindex $line 5]
            }
            set size [dict create]
            foreach word $line {
                if {[regexp {^(w|l)=([0-9.]+)u$} $word -> key value]} {
                    dict set size $key $value
                }
            }
            dict set devices [lindex $line 0] [list $model $nets [dict get $size w] [dict get $size l]]
        }
    }
}

# one generated cell for each model and size
set generated [dict create]
proc gen {model width length} {
    global generated
    set key "$model $width $length"
    if {![dict exists $generated $key]} {
        if {$model eq "cap_cmim"} {
            set cell [magic::gencell_makecell sg13g2::cap_cmim w $width l $length]
        } else {
            # The generator puts the gate contacts of a 0.3 um device 0.16 um
            # from the source and drain metal, so they are moved out.
            set extra [expr {$width < 0.5 ? {gate_to_polycont 0.35} : {}}]
            set cell [magic::gencell_makecell sg13g2::$model w $width l $length guard 1 {*}$extra]
        }
        load $cell
        select top cell
        set extent [box values]
        set labels [dict create]
        if {$model ne "cap_cmim"} {
            foreach label {D S G} {
                findlabel $label
                dict set labels $label [lrange [box values] 0 1]
            }
        }
        dict set generated $key [list $cell $extent [cellname list property $cell FIXED_BBOX] $labels]
        load $::top_cell
    }
    return [dict get $generated $key]
}

# Source and drain reach Metal4 through a stack on their contact strip. The
# strip's Metal2 is widened away from the gate to meet the minimum area.
proc stack_m2_to_m4 {x y outward} {
    paint_box metal1 [expr {$x - 0.15}] [expr {$y - 0.16}] [expr {$x + 0.15}] [expr {$y + 0.16}]
    set x1 [expr {$outward > 0 ? $x - 0.1 : $x - 0.4}]
    paint_box metal2 $x1 [expr {$y - 0.16}] [expr {$x1 + 0.5}] [expr {$y + 0.16}]
    paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
    paint_box metal3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    paint_box via3 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.145}]
}

# Place schematic device NAME with its centre at (x, y); flip mirrors it
# about its own vertical axis. part "half" draws it at half width (a split
# device drawn twice). Returns the points where its nets leave:
#   D, S on Metal4 (the stack is drawn), G and B on Metal2.
# Each entry is {x y net}.
proc mos {name x y {flip 0} {part ""}} {
    global devices
    lassign [dict get $devices $name] model nets width length
    if {$part eq "half"} {
        set width [expr {$width / 2.0}]
    }
    lassign [gen $model $width $length] cell extent fixed labels
    lassign $nets drain gate source bulk
    set x [snap_um $x]
    set y [snap_um $y]
    set sign [expr {$flip ? -1 : 1}]
    box values $x $y $x $y
    getcell $cell {*}[expr {$flip ? "h" : ""}] child 0 0 parent $x $y
    set pins [dict create]
    foreach {label net} [list D $drain S $source] {
        lassign [dict get $labels $label] dx dy
        set px [expr {$x + $sign * $dx}]
        set py [expr {$y + $dy}]
        stack_m2_to_m4 $px $py [expr {$sign * $dx}]
        dict set pins $label [list [snap_um $px] [snap_um $py] $net]
    }
    lassign [dict get $labels G] dx dy
    dict set pins G [list [snap_um [expr {$x + $sign * $dx}]] [snap_um [expr {$y + $dy}]] $gate]
    # The lower gate contact has only its own small Metal2, lengthened downwards.
    set bottom [expr {2 * [lindex [dict get $labels D] 1] - $dy}]
    paint_box metal2 [expr {$x + $sign * $dx - 0.1}] [expr {$y + $bottom - 0.6}] [expr {$x + $sign * $dx + 0.1}] [expr {$y + $bottom + 0.145}]
    # bulk from the ring's outer top corner
    lassign $fixed rx1 ry1 rx2 ry2
    set cx [expr {$x + $sign * $rx1}]
    set cy [expr {$y + $ry2}]
    set inner [expr {$cx - $sign * 0.08}]
    set outer [expr {$cx + $sign * 0.21}]
    paint_box metal1 $inner [expr {$cy - 0.08}] $outer [expr {$cy + 0.21}]
    paint_box via1 $inner [expr {$cy - 0.08}] $outer [expr {$cy + 0.21}]
    dict set pins B [list [snap_um [expr {$cx + $sign * 0.065}]] [snap_um [expr {$cy + 0.065}]] $bulk]
    return $pins
}

# Extent of a device's generated cell, {x1 y1 x2 y2} about its centre
proc mos_extent {name {part ""}} {
    global devices
    lassign [dict get $devices $name] model nets width length
    if {$part eq "half"} {
        set width [expr {$width / 2.0}]
    }
    return [lindex [gen $model $width $length] 1]
}

# Riser from a pin to a Metal3 track at height ty, above or below it:
# Metal4 from a source or drain, Metal2 from a gate or bulk, with the via
# onto the track.
proc rise {pin label ty} {
    lassign $pin x y
    set up [expr {$ty > $y ? 1 : -1}]
    if {$label in {D S}} {
        set metal metal4
        set via via3
    } else {
        set metal metal2
        set via via2
    }
    paint_box $metal [expr {$x - 0.1}] [expr {$y - $up * 0.145}] [expr {$x + 0.1}] [expr {$ty + $up * 0.15}]
    paint_box $via [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
}

# Metal3 track
proc track {ty x1 x2} {
    paint_box metal3 [expr {min($x1,$x2) - 0.15}] [expr {$ty - 0.1}] [expr {max($x1,$x2) + 0.15}] [expr {$ty + 0.1}]
}

# Metal5 column at x from y1 to y2, landing on the Metal3 tracks at the
# heights in lands (via3, a Metal4 pad, via4).
proc column {x y1 y2 lands} {
    paint_box metal5 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    foreach ty $lands {
        land $x $ty
    }
}
proc land {x ty} {
    paint_box via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    paint_box metal4 [expr {$x - 0.15}] [expr {$ty - 0.25}] [expr {$x + 0.15}] [expr {$ty + 0.25}]
    paint_box via4 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
}

# Port label on a Metal3 track
proc port_label {net x ty} {
    global ports
    box values [snap_um $x] [snap_um [expr {$ty - 0.1}]] [snap_um $x] [snap_um [expr {$ty + 0.1}]]
    label $net c metal3
    set index [lsearch $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
        port use [expr {$net eq "vin" ? "power" : $net eq "vss" ? "ground" : "signal"}]
    }
}

# ---- trim arrays ----
# A trim cell, local x from its inner edge outwards (sign +1 on the tap
# side, -1 on the feedback side), local y from the array's base.

set cell_pitch 16.0
set lane_rail 0.5
set lane_yb 1.6
set lane_ya 2.7
set cap_left 3.6
set strap_dx 1.18
set switch_x {5.195 9.595 13.995}
set cap_gap 3.8

# bus tracks above the switch row, from the bottom
set bus_tracks {rail gap1 ya gap2 yb gap3 rg0 rg1 s0 s1 s2 s3 s4 s5 sh}
set track_pitch 0.5

proc gx {x0 sign x} {
    return [expr {$x0 + $sign * $x}]
}

# cap_cmim with its bottom left corner at (x, y) in local coordinates.
# The top plate leaves on TopMetal1 to a Metal5 island above the plate, the
# bottom plate through a Metal5 tab at its upper inner corner; both end on
# Metal4 pads. Returns the two pad points {top_x top_y bottom_x bottom_y}.
# With bus_y given it draws the series capacitor instead (see below).
proc trim_cap {name x0 sign x y {bus_y ""}} {
    global devices strap_dx
    lassign [dict get $devices $name] model nets width length
    lassign [gen cap_cmim $width $length] cell extent fixed
    lassign $fixed px1 py1 px2 py2
    set cx [expr {$x - $px1}]
    set cy [expr {$y - $py1}]
    set gcx [gx $x0 $sign $cx]
    box values [snap_um $gcx] [snap_um $cy] [snap_um $gcx] [snap_um $cy]
    getcell $cell child 0 0 parent [snap_um $gcx] [snap_um $cy]
    set top [expr {$cy + $py2}]

    # Below about 1.6 um the generator leaves no room for a Vmim cut.
    if {min($width, $length) < 1.7} {
        paint_box mimcc [expr {$gcx - 0.57}] [expr {$cy - 0.57}] [expr {$gcx + 0.57}] [expr {$cy + 0.57}]
    }
    set sx [gx $x0 $sign [expr {$x + $strap_dx}]]
    set tx [gx $x0 $sign [expr {$x - 0.2}]]

    # The series capacitor's top plate goes straight up on TopMetal1 to the
    # output bus, and its bottom plate leaves at its lower corner, so that no
    # via stack of the output comes near the inner node.
    if {$bus_y ne ""} {
        paint_box metal6 [expr {$sx - 0.82}] [expr {$cy - 0.57}] [expr {$sx + 0.82}] $bus_y
        set bottom [expr {$cy + $py1}]
        paint_box metal5 [gx $x0 $sign [expr {$x - 0.4}]] [expr {$bottom - 1.3}] [gx $x0 $sign $x] [expr {$bottom + 1.0}]
        return [list $sx $bus_y $tx [expr {$bottom - 1.3}]]
    }
    paint_box metal6 [expr {$sx - 0.82}] [expr {$cy - 0.57}] [expr {$sx + 0.82}] [expr {$top + 2.06}]
    paint_box via5 [expr {$sx - 0.63}] [expr {$top + 0.8}] [expr {$sx + 0.63}] [expr {$top + 2.06}]
    paint_box metal5 [expr {$sx - 0.15}] [expr {$top + 1.8}] [expr {$sx + 0.15}] [expr {$top + 2.6}]
    paint_box via4 [expr {$sx - 0.1}] [expr {$top + 2.3}] [expr {$sx + 0.1}] [expr {$top + 2.6}]

    paint_box metal5 [gx $x0 $sign [expr {$x - 0.4}]] [expr {$top - 1.0}] [gx $x0 $sign $x] [expr {$top + 1.3}]
    paint_box via4 [expr {$tx - 0.1}] [expr {$top + 0.95}] [expr {$tx + 0.1}] [expr {$top + 1.25}]
    return [list $sx [expr {$top + 2.45}] $tx [expr {$top + 1.1}]]
}

# Metal3 jog between two Metal4 points at one height, with both vias
proc jog {x1 x2 y} {
    track $y $x1 $x2
    foreach x [list $x1 $x2] {
        paint_box via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        paint_box metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

proc m4 {x y1 y2} {
    paint_box metal4 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# One cell: devices xcs, xcp, xcba, xcbb, xsw, xswa, xswb of NAME, its
# select on bus track SELECT. Slot heights are the array's, so every cell
# has the same wires whatever its capacitor sizes.
proc trim_cell {name x0 sign y0 slots select bus_y} {
    global switch_x bus_tracks track_pitch cap_left cap_gap lane_rail lane_ya lane_yb strap_dx
    set switch_y [expr {$y0 + 1.9}]
    set names [list xsw$name xsw${name}a xsw${name}b]
    set pins {}
    foreach device $names x $switch_x {
        lappend pins [mos $device [gx $x0 $sign $x] $switch_y [expr {$sign < 0}]]
    }
    lassign $pins sw swa swb

    set base [expr {$switch_y + 3.1}]
    foreach track $bus_tracks {
        set ty($track) $base
        set base [expr {$base + $track_pitch}]
    }
    set ty($select) $ty($select)

    # switches onto the bus
    foreach pin $pins gate [list $select rg0 rg1] {
        rise [dict get $pin S] S $ty(rail)
        rise [dict get $pin B] B $ty(rail)
        rise [dict get $pin G] G $ty($gate)
    }
    rise [dict get $swa D] D $ty(ya)
    rise [dict get $swb D] D $ty(yb)
    jog [gx $x0 $sign $lane_ya] [lindex [dict get $swa D] 0] $ty(ya)
    jog [gx $x0 $sign $lane_yb] [lindex [dict get $swb D] 0] $ty(yb)

    # capacitors stacked above the bus, lowest first
    set y [expr {$base + 1.0}]
    set pads [dict create]
    foreach device [list xcb${name}b xcb${name}a xcp$name] slot [lrange $slots 0 2] {
        dict set pads $device [trim_cap $device $x0 $sign $cap_left $y]
        set y [expr {$y + $slot + $cap_gap}]
    }
    dict set pads xcs$name [trim_cap xcs$name $x0 $sign $cap_left $y $bus_y]
    set xx [lindex [dict get $sw D] 0]

    # lanes down to the bus
    lassign [dict get $pads xcb${name}b] tx tyy bx by
    jog [gx $x0 $sign $lane_yb] $bx $by
    m4 [gx $x0 $sign $lane_yb] $ty(yb) $by
    lassign [dict get $pads xcb${name}a] tx tyy bx by
    jog [gx $x0 $sign $lane_ya] $bx $by
    m4 [gx $x0 $sign $lane_ya] $ty(ya) $by
    lassign [dict get $pads xcp$name] tx tyy bx by
    jog [gx $x0 $sign $lane_rail] $bx $by
    m4 [gx $x0 $sign $lane_rail] [expr {$ty(rail) - 0.15}] $by
    paint_box via3 [expr {[gx $x0 $sign $lane_rail] - 0.1}] [expr {$ty(rail) - 0.1}] [expr {[gx $x0 $sign $lane_rail] + 0.1}] [expr {$ty(rail) + 0.1}]

    # X: the switch drain rises straight through every top-plate pad, and
    # the series capacitor's bottom plate joins the top pad on Metal5.
    lassign [dict get $pads xcp$name] px py
    m4 $xx [lindex [dict get $sw D] 1] [expr {$py + 0.15}]
    lassign [dict get $pads xcs$name] ox oy bx by
    paint_box metal5 [gx $x0 $sign [expr {$cap_left - 0.4}]] [expr {$py - 0.5}] [expr {$px + $sign * 0.15}] [expr {$py + 0.15}]
    paint_box metal5 [gx $x0 $sign [expr {$cap_left - 0.4}]] [expr {$py - 0.5}] [gx $x0 $sign $cap_left] [expr {$by + 0.5}]
    return [list $ox $oy]
}

# Array of cells from the latch outwards. cells lists {name select}.
# Returns the height of each bus track and of the output bus.
proc trim_array {x0 sign y0 cells output} {
    global devices cell_pitch bus_tracks track_pitch cap_gap
    set slots {}
    foreach part {b a p s} {
        set height 0.0
        foreach entry $cells {
            set name [lindex $entry 0]
            set device [expr {$part in {a b} ? "xcb$name$part" : "xc$part$name"}]
            lassign [dict get $devices $device] model nets width length
            lassign [gen cap_cmim $width $length] cell extent fixed
            set height [expr {max($height, [lindex $fixed 3] - [lindex $fixed 1])}]
        }
        lappend slots $height
    }
    # output bus on TopMetal1 above the series capacitors
    set bus_y [expr {$y0 + 1.9 + 3.1 + [llength $bus_tracks] * $track_pitch + 1.0 \
        + [tcl::mathop::+ {*}$slots] + 3 * $cap_gap + 2.6}]
    set index 0
    set tops {}
    foreach entry $cells {
        lassign $entry name select
        lappend tops [trim_cell $name [expr {$x0 + $sign * $index * $cell_pitch}] $sign $y0 $slots $select $bus_y]
        incr index
    }

    set base [expr {$y0 + 1.9 + 3.1}]
    set heights [dict create]
    set x1 [expr {$x0 + $sign * 0.2}]
    set x2 [expr {$x0 + $sign * ($index * $cell_pitch - 0.2)}]
    foreach track $bus_tracks {
        if {$track ni {ya yb gap1 gap2 gap3}} {
            track $base $x1 $x2
            dict set heights $track $base
        }
        set base [expr {$base + $track_pitch}]
    }

    paint_box metal6 $x1 [expr {$bus_y - 0.82}] $x2 [expr {$bus_y + 0.82}]
    dict set heights out $bus_y
    dict set heights top [expr {$bus_y + 1.0}]
    return $heights
}

# TopMetal1 down to a Metal4 point 1.1 um below it, as on a capacitor's pin
proc tm1_down {x y} {
    paint_box metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    paint_box via5 [expr {$x - 0.63}] [expr {$y - 0.63}] [expr {$x + 0.63}] [expr {$y + 0.63}]
    paint_box metal5 [expr {$x - 0.15}] [expr {$y - 1.4}] [expr {$x + 0.15}] [expr {$y - 0.5}]
    paint_box via4 [expr {$x - 0.1}] [expr {$y - 1.4}] [expr {$x + 0.1}] [expr {$y - 1.1}]
    return [expr {$y - 1.25}]
}

# ---- latch blocks ----

set track_pitch 0.5
set track_margin 0.45

# generated cell of a device, or of one of its halves
proc device_cell {name {part ""}} {
    lassign [dict get $::devices $name] model nets width length
    if {$part eq "half"} {
        set width [expr {$width / 2.0}]
    }
    return [gen $model $width $length]
}

proc device_kind {name} {
    return [expr {[string match *pmos [lindex [dict get $::devices $name] 0]] ? "p" : "n"}]
}

# Bulk tap at the ring's outer bottom corner, the mirror of the one mos draws at the top.
proc bulk_below {x y flip fixed} {
    lassign $fixed rx1 ry1
    set sign [expr {$flip ? -1 : 1}]
    set cx [expr {$x + $sign * $rx1}]
    set cy [expr {$y + $ry1}]
    set inner [expr {$cx - $sign * 0.08}]
    set outer [expr {$cx + $sign * 0.21}]
    paint_box metal1 $inner [expr {$cy - 0.21}] $outer [expr {$cy + 0.08}]
    paint_box via1 $inner [expr {$cy - 0.21}] $outer [expr {$cy + 0.08}]
    return [list [snap_um [expr {$cx + $sign * 0.065}]] [snap_um [expr {$cy - 0.065}]]]
}

proc via2_at {x y} {
    paint_box via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Twist of a track pair at the axis. Net A runs on ya left of the axis and
# on yb right of it, through a Metal3 jog at x = 0. Net B runs on yb left and
# ya right, and passes under the jog on Metal2.
proc twist {ya yb} {
    set offset 0.55
    paint_box metal3 -0.1 [expr {$ya - 0.1}] 0.1 [expr {$yb + 0.1}]
    via2_at [expr {-$offset}] $yb
    paint_box metal2 [expr {-$offset - 0.15}] [expr {$yb - 0.1}] 0.1 [expr {$yb + 0.1}]
    paint_box metal2 -0.1 [expr {$ya - 0.1}] 0.1 [expr {$yb + 0.1}]
    paint_box metal2 -0.1 [expr {$ya - 0.1}] [expr {$offset + 0.15}] [expr {$ya + 0.1}]
    via2_at $offset $ya
    return $offset
}

# Place one device of a row against the channel it faces. facing is +1 for
# a channel above the row, -1 below. Returns the pins that face the channel
# (D, S, G, B) and the gate contact on the far side (Gfar).
proc place_facing {name x edge facing flip {part ""}} {
    lassign [device_cell $name $part] cell extent fixed labels
    set y [expr {$facing > 0 ? $edge - [lindex $extent 3] : $edge - [lindex $extent 1]}]
    set pins [mos $name $x $y $flip $part]
    set gate [dict get $pins G]
    set top [list [lindex $gate 0] [lindex $gate 1]]
    set bottom [list [lindex $gate 0] [snap_um [expr {2 * $y - [lindex $gate 1]}]]]
    if {$facing > 0} {
        dict set pins G [list {*}$top [lindex $gate 2]]
        dict set pins Gfar [list {*}$bottom [lindex $gate 2]]
    } else {
        dict set pins G [list {*}$bottom [lindex $gate 2]]
        dict set pins Gfar [list {*}$top [lindex $gate 2]]
        # The unused top gate contact and bulk tap are widened to the Metal2 minimum area.
        lassign $top gx gy
        paint_box metal2 [expr {$gx - 0.1}] [expr {$gy - 0.145}] [expr {$gx + 0.1}] [expr {$gy + 0.6}]
        lassign [dict get $pins B] bx by net
        paint_box metal2 [expr {$bx - 0.145}] [expr {$by - 0.405}] [expr {$bx + 0.145}] [expr {$by + 0.145}]
        dict set pins B [list {*}[bulk_below [snap_um $x] [snap_um $y] $flip $fixed] $net]
    }
    return $pins
}

# Track bookkeeping: each segment is a net's run on one track
proc segment_add {var key y x} {
    upvar $var segments
    if {![dict exists $segments $key]} {
        dict set segments $key [list $y {}]
    }
    lassign [dict get $segments $key] ty xs
    dict set segments $key [list $ty [concat $xs $x]]
}

proc segment_span {segments key} {
    set most 0
    foreach x [lindex [dict get $segments $key] 1] {
        set most [expr {max($most, abs($x))}]
    }
    return $most
}

# Latch of type n or p with its decision gates, from y0 upward, centred on x = 0
proc latch_block {type y0} {
    global track_pitch track_margin
    set t $type
    set o [expr {$t eq "n" ? "p" : "n"}]
    set v [expr {$t eq "n" ? 1 : -1}]

    # latch row, inner to outer, each entry: tap side, feedback side, part
    set latch [list \
        [list x${t}int x${t}int half] \
        [list x${t}inf x${t}inf half] \
        [list x${t}tail x${t}tail half] \
        [list x${t}x${t}t x${t}x${t}f ""] \
        [list x${t}x${o}t x${t}x${o}f ""] \
        [list x${t}preot x${t}preof ""] \
        [list x${t}predt x${t}predf ""]]

    # gate columns, inner to outer: tap side P, tap side N, feedback side P, feedback side N
    set gates [list \
        [list x${t}firep x${t}firen x${t}dump x${t}dumn] \
        [list x${t}decbp1 x${t}decbn1 x${t}ddecbp1 x${t}ddecbn1] \
        [list x${t}decbp2 x${t}decbn2 x${t}ddecbp2 x${t}ddecbn2] \
        [list x${t}blwinvp x${t}blwinvn x${t}abvinvp x${t}abvinvn] \
        [list x${t}firebp1 x${t}firebn1 x${t}dumbp1 x${t}dumbn1] \
        [list x${t}firebp2 x${t}firebn2 x${t}dumbp2 x${t}dumbn2]]
    # Every column keeps its risers 0.9 um or more from the stub landings. In
    # block P the inverter column also stays clear of the latch gates that
    # drop to the far output track.
    if {$t eq "n"} {
        set columns {4.4 10.0 14.4 18.8 23.2 27.6}
        set stubs [dict create nfire 6.0 ndecb 9.0 ndum -6.0 nddecb -9.0]
    } else {
        set columns {4.4 8.8 13.2 19.4 23.8 28.2}
        set stubs [dict create pfire 12.0 pdecb 15.0 pdum -12.0 pddecb -15.0]
    }

    # latch channel, counted from the latch row; the drain and output pairs twist at the axis
    # Tracks 10 and 12 stay empty. Without them each output carried about 4 fF
    # more, mostly from the other output and the input drains.
    # vss shields on tracks 4 and 7 keep the tail and the drains off the inputs
    set channel_a [dict create vss 0 vin 1 lck$t 2 ${t}t 3 vfb 5 vtap 6]
    set shields {4 7}
    set twisted [dict create \
        ${t}df {8 9} ${t}dt {9 8} ${t}fb {11 13} ${t}tap {13 11}]
    # gate channel, counted from the PMOS row
    set channel_b [dict create vin 0 \
        ${t}blw 1 ${t}abv 1 ${t}fireb 2 ${t}dumb 2 ${t}fire 3 ${t}dum 3 \
        ${t}decb 4 ${t}ddecb 4 on$t 5 sel$t 6 \
        ${t}firebm 7 ${t}decbm 7 ${t}dumbm 7 ${t}ddecbm 7 vss 8]

    # x of the latch row
    set edge 2.7
    set previous ""
    set latch_x {}
    foreach entry $latch {
        lassign $entry name - part
        lassign [lindex [device_cell $name $part] 1] x1 y1 x2 y2
        set kind [device_kind $name]
        set gap [expr {$previous eq "" ? 0 : $previous eq $kind ? 1.0 : 1.5}]
        set x [expr {ceil(($edge + $gap + $x2) * 10.0 - 1e-6) / 10.0}]
        lappend latch_x $x
        set edge [expr {$x + $x2}]
        set previous $kind
    }
    set half_width $edge

    # heights of the rows
    set latch_height 0
    foreach entry $latch {
        lassign [lindex [device_cell [lindex $entry 0] [lindex $entry 2]] 1] x1 y1 x2 y2
        set latch_height [expr {max($latch_height, $y2 - $y1)}]
    }
    set p_height 0
    set n_height 0
    foreach column $gates x $columns {
        foreach name [lrange $column 0 1] {
            lassign [lindex [device_cell $name] 1] x1 y1 x2 y2
            if {[device_kind $name] eq "p"} {
                set p_height [expr {max($p_height, $y2 - $y1)}]
            } else {
                set n_height [expr {max($n_height, $y2 - $y1)}]
            }
            set half_width [expr {max($half_width, $x + $x2)}]
        }
    }
    set channel_a_height [expr {2 * $track_margin + 13 * $track_pitch}]
    set channel_b_height [expr {2 * $track_margin + 8 * $track_pitch}]
    set height [expr {$latch_height + $channel_a_height + $p_height + $channel_b_height + $n_height}]
    set start [expr {$v > 0 ? $y0 : $y0 + $height}]
    set latch_edge [expr {$start + $v * $latch_height}]
    set p_edge [expr {$latch_edge + $v * ($channel_a_height + $p_height)}]
    set n_edge [expr {$p_edge + $v * $channel_b_height}]
    set end [expr {$n_edge + $v * $n_height}]
    set y_top [snap_um [expr {max($start, $end)}]]
    set y_bottom [snap_um [expr {min($start, $end)}]]
    set x_edge [expr {ceil($half_width * 10.0 - 1e-6) / 10.0}]

    set segments_a [dict create]
    set segments_b [dict create]
    set track_a [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13} {snap_um [expr {$latch_edge + $v * ($track_margin + $i * $track_pitch)}]}]
    set track_b [lmap i {0 1 2 3 4 5 6 7 8} {snap_um [expr {$p_edge + $v * ($track_margin + $i * $track_pitch)}]}]

    # latch row, every pin straight onto the latch channel
    foreach entry $latch x $latch_x {
        lassign $entry tap_name fb_name part
        # The int halves are turned so that their drains face the inf
        # drains, which gives both drains the same neighbours.
        foreach name [list $tap_name $fb_name] side {1 -1} {
            set flip [expr {($side < 0) != [string match x?int $name]}]
            set pins [place_facing $name [expr {$side * $x}] $latch_edge $v $flip $part]
            foreach label {D S G B} {
                set pin [dict get $pins $label]
                set net [lindex $pin 2]
                if {[dict exists $twisted $net]} {
                    set index [lindex [dict get $twisted $net] [expr {$side < 0 ? 0 : 1}]]
                    set key $net/[expr {$side < 0 ? "left" : "right"}]
                } else {
                    set index [dict get $channel_a $net]
                    set key $net
                }
                set ty [lindex $track_a $index]
                rise $pin $label $ty
                segment_add segments_a $key $ty [lindex $pin 0]
            }
        }
    }

    # decision gates, PMOS row against the latch channel, NMOS row beyond the gate channel
    foreach column $gates x $columns {
        foreach {p_name n_name} $column side {1 -1} {
            set flip [expr {$side < 0}]
            set cx [expr {$side * $x}]
            set p_pins [place_facing $p_name $cx $p_edge $v $flip]
            set n_pins [place_facing $n_name $cx $n_edge [expr {-$v}] $flip]
            foreach pins [list $p_pins $n_pins] {
                foreach label {D S B} {
                    set pin [dict get $pins $label]
                    set net [lindex $pin 2]
                    set ty [lindex $track_b [dict get $channel_b $net]]
                    rise $pin $label $ty
                    segment_add segments_b $net $ty [lindex $pin 0]
                }
            }

            # The gates of a column are joined by one Metal2 line across the gate channel.
            lassign [dict get $p_pins G] gx p_gate_y net
            set n_gate_y [lindex [dict get $n_pins G] 1]
            paint_box metal2 [expr {$gx - 0.1}] [expr {$p_gate_y - $v * 0.145}] [expr {$gx + 0.1}] [expr {$n_gate_y + $v * 0.145}]
            if {[dict exists $channel_b $net]} {
                set ty [lindex $track_b [dict get $channel_b $net]]
                via2_at $gx $ty
                segment_add segments_b $net $ty $gx
            } else {
                # The inverter takes the latch output through its PMOS gate poly.
                set pin [dict get $p_pins Gfar]
                set index [lindex [dict get $twisted $net] [expr {$side < 0 ? 0 : 1}]]
                set ty [lindex $track_a $index]
                rise $pin G $ty
                segment_add segments_a $net/[expr {$side < 0 ? "left" : "right"}] $ty $gx
            }
        }
    }

    # corridor landings
    foreach {net xs} {vss {-1.4 1.4} vin {-2.2 2.2} vfb {-0.6} vtap {0.6}} {
        foreach x $xs {
            land $x [lindex [dict get $segments_a $net] 0]
            segment_add segments_a $net [lindex [dict get $segments_a $net] 0] $x
            if {[dict exists $segments_b $net]} {
                land $x [lindex [dict get $segments_b $net] 0]
                segment_add segments_b $net [lindex [dict get $segments_b $net] 0] $x
            }
        }
    }

    # outputs of the gates, Metal5 stubs out through the edge facing the centre row
    set stub_end [snap_um [expr {$end + $v * 1.0}]]
    set stub_points [dict create]
    dict for {net x} $stubs {
        set ty [lindex [dict get $segments_b $net] 0]
        land $x $ty
        segment_add segments_b $net $ty $x
        paint_box metal5 [expr {$x - 0.15}] [expr {$ty - $v * 0.15}] [expr {$x + 0.15}] $stub_end
        dict set stub_points $net [list $x $ty $stub_end]
    }

    # Both inputs and their shields run as long as the wider input track.
    set span [expr {max([segment_span $segments_a vfb], [segment_span $segments_a vtap])}]
    foreach net {vfb vtap} {
        set ty [lindex [dict get $segments_a $net] 0]
        segment_add segments_a $net $ty [expr {-$span}]
        segment_add segments_a $net $ty $span
    }
    foreach index $shields {
        set ty [lindex $track_a $index]
        track $ty [expr {-$span}] $span
        land -1.4 $ty
        land 1.4 $ty
    }

    # straight tracks
    foreach segments [list $segments_a $segments_b] {
        dict for {key value} $segments {
            if {[string match */* $key]} continue
            lassign $value ty xs
            track $ty [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }

    # Twisted pairs: each half of a pair is drawn to the same length as its
    # mirror image, so both nets carry equal wire. The outputs run to the edges.
    foreach {a b} [list ${t}df ${t}dt ${t}fb ${t}tap] {
        lassign [dict get $twisted $a] low high
        set y_low [lindex $track_a $low]
        set y_high [lindex $track_a $high]
        set span_low [expr {max([segment_span $segments_a $a/left], [segment_span $segments_a $b/right])}]
        set span_high [expr {max([segment_span $segments_a $a/right], [segment_span $segments_a $b/left])}]
        if {$a eq "${t}fb"} {
            set span_low [expr {$x_edge - 0.15}]
        }
        set offset [twist $y_low $y_high]
        track $y_low [expr {-$span_low}] 0
        track $y_high 0 $span_high
        track $y_high [expr {-$span_high}] [expr {-$offset}]
        track $y_low $offset $span_low
    }

    # ports
    port_label lck$t 0 [lindex [dict get $segments_a lck$t] 0]
    port_label on$t 0 [lindex [dict get $segments_b on$t] 0]
    port_label sel$t 0 [lindex [dict get $segments_b sel$t] 0]

    set rails {}
    foreach net {vss vin} {
        dict set rails $net [list [lindex [dict get $segments_a $net] 0] [lindex [dict get $segments_b $net] 0]]
    }
    return [dict create \
        bbox [list [expr {-$x_edge}] $y_bottom $x_edge $y_top] \
        out_fb_y [lindex $track_a [lindex [dict get $twisted ${t}fb] 0]] \
        out_tap_y [lindex $track_a [lindex [dict get $twisted ${t}tap] 1]] \
        vfb_y [lindex [dict get $segments_a vfb] 0] \
        vtap_y [lindex [dict get $segments_a vtap] 0] \
        vss_y [dict get $rails vss] \
        vin_y [dict get $rails vin] \
        lck_y [lindex [dict get $segments_a lck$t] 0] \
        on_y [lindex [dict get $segments_b on$t] 0] \
        sel_y [lindex [dict get $segments_b sel$t] 0] \
        stubs $stub_points]
}

# ---- hold block and centre row ----

set track_pitch 0.5

# Pin of a PMOS whose channel lies below it: Metal4 down from a source or
# drain, Metal2 down from the lower gate contact.
proc drop {pins label ty} {
    lassign [dict get $pins $label] x y
    if {$label in {D S}} {
        paint_box metal4 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.145}]
        paint_box via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    } else {
        set lower [expr {2 * [lindex [dict get $pins D] 1] - $y}]
        paint_box metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] [expr {$lower + 0.145}]
        # the unused upper contact still needs the Metal2 area
        paint_box metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$y + 0.6}]
        paint_box via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    }
}

# Every pin of a device onto the track of its net, up or down as the track
# lies; the pin's x is noted for the track's span.
proc hook {pins heights spans_var} {
    upvar 1 $spans_var spans
    foreach label {D G S B} {
        set pin [dict get $pins $label]
        lassign $pin x y net
        set ty [dict get $heights $net]
        if {$ty > $y} {
            rise $pin $label $ty
        } else {
            drop $pins $label $ty
        }
        dict lappend spans $net $x
    }
}

# One track per net over its noted points, at least 0.7 um long for the
# Metal3 area rule.
proc lay_tracks {heights spans} {
    dict for {net xs} $spans {
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        if {$x2 - $x1 < 0.7} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.35}]
            set x2 [expr {$middle + 0.35}]
        }
        track [dict get $heights $net] $x1 $x2
    }
}

# Device pair mirrored about the axis: right at +x, left flipped at -x
proc mirrored {right left x y heights spans_var} {
    upvar 1 $spans_var spans
    hook [mos $right $x $y] $heights spans
    hook [mos $left [expr {-$x}] $y 1] $heights spans
}

# Held capacitor at (x, y). The top plate leaves on TopMetal1 at strip_x and
# steps down through via5 and a Metal5 island to a Metal4 pin above the
# plate. The bottom plate gets a Metal5 tab at the corner nearest the axis,
# with its via4 above the plate. Returns the pin points top and bottom.
proc hold_cap {name x y strip_x {tab 1}} {
    lassign [mos_extent $name] cell_x1 cell_y1 cell_x2 cell_y2
    box values [snap_um $x] [snap_um $y] [snap_um $x] [snap_um $y]
    lassign [dict get $::devices $name] model nets width length
    getcell [lindex [gen $model $width $length] 0] child 0 0 parent [snap_um $x] [snap_um $y]
    set top_edge [expr {$y + $cell_y2}]

    paint_box metal6 [expr {$strip_x - 0.82}] [expr {$top_edge - 2.0}] [expr {$strip_x + 0.82}] [expr {$top_edge + 2.06}]
    paint_box via5 [expr {$strip_x - 0.63}] [expr {$top_edge + 0.8}] [expr {$strip_x + 0.63}] [expr {$top_edge + 2.06}]
    paint_box metal5 [expr {$strip_x - 0.15}] [expr {$top_edge + 1.8}] [expr {$strip_x + 0.15}] [expr {$top_edge + 2.6}]
    paint_box via4 [expr {$strip_x - 0.1}] [expr {$top_edge + 2.3}] [expr {$strip_x + 0.1}] [expr {$top_edge + 2.6}]
    set pins [dict create top [list $strip_x [expr {$top_edge + 2.45}]]]

    if {$tab} {
        set sign [expr {$x > 0 ? 1 : -1}]
        set inner [expr {$x - $sign * $cell_x2}]
        set tab_x [expr {$inner - $sign * 0.2}]
        paint_box metal5 $inner [expr {$top_edge - 1.0}] [expr {$inner - $sign * 0.4}] [expr {$top_edge + 1.3}]
        paint_box via4 [expr {$tab_x - 0.1}] [expr {$top_edge + 0.95}] [expr {$tab_x + 0.1}] [expr {$top_edge + 1.25}]
        dict set pins bottom [list $tab_x [expr {$top_edge + 1.1}]]
    }
    return $pins
}

# Block 1: Cfb and Cdec with the reservoir between them, then the switch row
# and its channel
proc hold_block {} {
    global track_pitch

    # capacitors
    lassign [mos_extent xcvtree] vx1 vy1 vx2 vy2
    lassign [mos_extent xcfb] cx1 cy1 cx2 cy2
    set cap_y $cy2
    set top_edge [expr {2 * $cy2}]
    set cap_x [expr {$vx2 + 2.1 + $cx2}]
    set fb_strip -21.0
    set tree_strip 6.5
    set fb [hold_cap xcfb [expr {-$cap_x}] $cap_y $fb_strip]
    set dec [hold_cap xcdec $cap_x $cap_y [expr {-$fb_strip}]]
    set tree_top [dict get [hold_cap xcvtree 0 [expr {$top_edge - $vy2}] $tree_strip 0] top]

    # The reservoir's bottom plate is strapped on Metal5 to both held
    # capacitors, so it needs no tab of its own.
    set strap_y1 [expr {$top_edge - 2 * $vy2 + 1.0}]
    set strap_y2 [expr {$top_edge - 2.0}]
    foreach sign {1 -1} {
        paint_box metal5 [expr {$sign * ($vx2 - 0.2)}] $strap_y1 [expr {$sign * ($cap_x - $cx2 + 0.2)}] $strap_y2
    }

    # switch row
    set half 0.0
    foreach name {xmuxop xmuxon xsampp xsampn} {
        lassign [mos_extent $name] x1 y1 x2 y2
        set half [expr {max($half, $y2)}]
    }
    set row_y [expr {ceil(($top_edge + 2.6 + 0.5 + $half) * 20.0) / 20.0}]

    # channel, from the row upwards
    set base [expr {ceil(($row_y + $half + 0.65) * 20.0) / 20.0}]
    set order {vss vtree {vfb vtap} vin {vsel vtsel} samp sampb cal calb vout}
    set heights [dict create]
    set index 0
    foreach group $order {
        foreach net $group {
            dict set heights $net [snap_um [expr {$base + $index * $track_pitch}]]
        }
        incr index
    }

    # Right devices outwards from the corridor edge, the left ones as their
    # mirror; the vtree leg of the mux and its idle twin sit beyond the
    # capacitor risers.
    set spans [dict create]
    mirrored xsamptn xsampn 4.385 $row_y $heights spans
    mirrored xsamptp xsampp 8.965 $row_y $heights spans
    mirrored xtlegp xmuxop 13.355 $row_y $heights spans
    mirrored xtlegn xmuxon 17.935 $row_y $heights spans
    mirrored xtdumn xmuxtn 23.385 $row_y $heights spans
    mirrored xtdump xmuxtp 27.965 $row_y $heights spans

    # capacitor risers
    rise [dict get $fb top] D [dict get $heights vfb]
    rise [dict get $dec top] D [dict get $heights vtap]
    rise [dict get $fb bottom] D [dict get $heights vss]
    rise [dict get $dec bottom] D [dict get $heights vss]
    rise $tree_top D [dict get $heights vtree]
    dict lappend spans vfb [lindex [dict get $fb top] 0]
    dict lappend spans vtap [lindex [dict get $dec top] 0]
    dict lappend spans vss [lindex [dict get $fb bottom] 0] [lindex [dict get $dec bottom] 0]
    dict lappend spans vtree [lindex $tree_top 0]

    # corridor lands
    foreach {net xs} {vss {-1.4 1.4} vin {-2.2 2.2} vfb -0.6 vtap 0.6} {
        foreach x $xs {
            land $x [dict get $heights $net]
            dict lappend spans $net $x
        }
    }

    # The tracks on either side of vfb and vtap cover both of them alike.
    foreach net {vtree vin} {
        dict lappend spans $net [expr {$fb_strip - 0.5}] [expr {-$fb_strip + 0.5}]
    }
    lay_tracks $heights $spans

    foreach {net x} {vout -16.0 vtree -1.0 cal -18.0 calb -22.0 samp -1.0 sampb -1.0} {
        port_label $net $x [dict get $heights $net]
    }

    set top [snap_um [expr {[dict get $heights vout] + 0.5}]]
    return [dict create bbox [list [expr {-$cap_x - $cx2}] 0.0 [expr {$cap_x + $cx2}] $top] \
        column_start [dict get $heights vss] top $top heights $heights row_y $row_y]
}

# Block 2: NMOS row, shared channel, PMOS row and the vin track above it.
# Each NMOS shares its slot with the PMOS of the same gate net, so the gate
# risers from both rows meet on one track.
proc centre_row {y0} {
    global track_pitch
    set edge 35.7
    set nmos_y [expr {$y0 + 2.05}]
    set base [expr {$y0 + 4.2}]
    set order {vss {nfire ndecb ndum nddecb} {pfire pdecb pdum pddecb} {fireb decm dumb ddecm} \
        {fire hlu dum} {firebm dec dumbm ddec} {hldb dumload ddecload} hlub hld}
    set heights [dict create]
    set index 0
    foreach group $order {
        foreach net $group {
            dict set heights $net [snap_um [expr {$base + $index * $track_pitch}]]
        }
        incr index
    }
    set channel_top [expr {$base + ($index - 1) * $track_pitch}]
    set pmos_y [snap_um [expr {$channel_top + 0.6 + 2.36}]]
    set vin_y [snap_um [expr {$pmos_y + 2.36 + 0.6}]]
    dict set heights vin $vin_y
    set top [snap_um [expr {$vin_y + 0.6}]]

    # Slots keep every source and drain riser at least 1 um from the input
    # columns at 6, 9, 12 and 15, which land in the channel.
    set spans [dict create]
    foreach x {4.695 10.0 16.0 20.4 24.8 29.2 33.6} \
        right_n {xfirebn1 xfirebn2 xfiren xhlubn xdecn1 xdecn2 xhldbn} \
        right_p {xfirebp1 xfirebp2 xfirep xhlubp xdecp1 xdecp2 xhldbp} \
        left_n {xdumbn1 xdumbn2 xdumn xdumln xddecn1 xddecn2 xddecln} \
        left_p {xdumbp1 xdumbp2 xdump xdumlp xddecp1 xddecp2 xddeclp} {
        mirrored $right_n $left_n $x $nmos_y $heights spans
        mirrored $right_p $left_p $x $pmos_y $heights spans
    }

    # inputs from the latches
    foreach {net x} {nfire 6.0 ndecb 9.0 ndum -6.0 nddecb -9.0} {
        column $x [expr {$y0 + 0.15}] [dict get $heights $net] [dict get $heights $net]
        dict lappend spans $net $x
    }
    foreach {net x} {pfire 12.0 pdecb 15.0 pdum -12.0 pddecb -15.0} {
        column $x [dict get $heights $net] [expr {$top - 0.15}] [dict get $heights $net]
        dict lappend spans $net $x
    }

    # rails and exports
    foreach {net xs} {vss {-1.4 1.4} vin {-2.2 2.2}} {
        foreach x $xs {
            land $x [dict get $heights $net]
            dict lappend spans $net $x
        }
    }
    set reach [expr {$edge - 0.15}]
    dict lappend spans hlub -$reach
    dict lappend spans hld -$reach
    dict lappend spans hldb $reach
    dict lappend spans hlu $reach
    lay_tracks $heights $spans

    port_label fire 15.585 [dict get $heights fire]
    port_label dec 26.6 [dict get $heights dec]
    port_label hlu [expr {$edge - 0.5}] [dict get $heights hlu]
    port_label hld [expr {-$edge + 0.5}] [dict get $heights hld]

    set exports [dict create]
    foreach net {hlub hld hldb hlu} {
        dict set exports $net [dict get $heights $net]
    }
    return [dict create bbox [list -$edge $y0 $edge $top] top $top exports $exports heights $heights \
        nmos_y $nmos_y pmos_y $pmos_y]
}

cellname create vsacore
load vsacore
select top cell
delete
read_schematic spice/vsacore.spice

# ---- floorplan ----
# From the bottom: held capacitors and sample switches, the N band, latch N,
# the centre row, latch P and the P band. A trim array sits beside each
# latch output, the P arrays above the N arrays.

set lane_step 0.8
set band_pitch 0.5

# Metal4 lane between two Metal3 tracks
proc lane {x y1 y2} {
    m4 $x [expr {min($y1, $y2) - 0.25}] [expr {max($y1, $y2) + 0.25}]
    foreach y [list $y1 $y2] {
        paint_box via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        paint_box metal4 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$y + 0.25}]
    }
}

proc top_of {block} {
    return [lindex [dict get $block bbox] 3]
}

proc band_at {y} {
    return [dict create rg0 $y rg1 [expr {$y + $::band_pitch}] rail [expr {$y + 2 * $::band_pitch}]]
}

# The gap between the latch blocks and an array holds six lanes: the
# output, the half-LSB selects of N and of P, both range selects and the
# rail.
proc side_array {block sign edge y0 cells output hl centre} {
    global lane_step cell_pitch
    set lanes [dict create]
    set index 1
    foreach net {out hln hlp rg0 rg1 rail} {
        dict set lanes $net [expr {$edge + $sign * $index * $lane_step}]
        incr index
    }
    dict set lanes hl [dict get $lanes [expr {[string index $output 0] eq "n" ? "hln" : "hlp"}]]
    set x0 [expr {$edge + $sign * ($index * $lane_step - 0.4)}]
    set heights [trim_array $x0 $sign $y0 $cells $output]
    lassign [dict get $block bbox] bx1 by1 bx2 by2
    lassign [dict get $centre bbox] cx1 cy1 cx2 cy2

    set lx [dict get $lanes out]
    set out_y [dict get $block [expr {$sign < 0 ? "out_fb_y" : "out_tap_y"}]]
    track $out_y [expr {$sign < 0 ? $bx1 : $bx2}] $lx
    paint_box metal6 $lx [expr {[dict get $heights out] - 0.82}] [expr {$x0 + $sign * 0.5}] [expr {[dict get $heights out] + 0.82}]
    set pad [tm1_down $lx [dict get $heights out]]
    m4 $lx [expr {$out_y - 0.25}] [expr {$pad + 0.15}]
    foreach y [list $out_y] {
        paint_box via3 [expr {$lx - 0.1}] [expr {$y - 0.1}] [expr {$lx + 0.1}] [expr {$y + 0.1}]
        paint_box metal4 [expr {$lx - 0.15}] [expr {$y - 0.25}] [expr {$lx + 0.15}] [expr {$y + 0.25}]
    }

    set lx [dict get $lanes hl]
    set hy [dict get $centre exports $hl]
    track $hy [expr {$sign < 0 ? $cx1 : $cx2}] $lx
    track [dict get $heights sh] $lx $x0
    lane $lx $hy [dict get $heights sh]
    return [dict create heights $heights lanes $lanes x0 $x0 \
        outer [expr {$x0 + $sign * [llength $cells] * $cell_pitch}]]
}

set hold [hold_block]
set band_n [band_at [expr {[top_of $hold] + 1.2}]]
set latch_n [latch_block n [expr {[dict get $band_n rail] + 1.2}]]
set centre [centre_row [expr {[top_of $latch_n] + 1.0}]]
set latch_p [latch_block p [expr {[top_of $centre] + 1.0}]]

set blocks [list $latch_n $centre $latch_p]
set edge(-1) [tcl::mathfunc::min {*}[lmap block $blocks {lindex [dict get $block bbox] 0}]]
set edge(1) [tcl::mathfunc::max {*}[lmap block $blocks {lindex [dict get $block bbox] 2}]]

set cells(n-1) {{nu0 rail} {nu1 s1} {nu2 s2} {nu3 s3} {nu4 s4} {nu5 s5} {nhu sh}}
set cells(n1) {{nd0 s0} {nd1 s1} {nd2 s2} {nd3 s3} {nd4 s4} {nd5 s5} {nhd sh}}
set cells(p-1) {{pd0 s0} {pd1 s1} {pd2 s2} {pd3 s3} {pd4 s4} {pd5 s5} {phd sh}}
set cells(p1) {{pu0 rail} {pu1 s1} {pu2 s2} {pu3 s3} {pu4 s4} {pu5 s5} {phu sh}}
array set outputs {n-1 nfb n1 ntap p-1 pfb p1 ptap}
array set hl_nets {n-1 hlub n1 hldb p-1 hld p1 hlu}

# N arrays from latch N's base, P arrays above the N arrays
set n_y0 [lindex [dict get $latch_n bbox] 1]
foreach sign {-1 1} {
    set array(n$sign) [side_array $latch_n $sign $edge($sign) $n_y0 $cells(n$sign) $outputs(n$sign) $hl_nets(n$sign) $centre]
}
set p_y0 [expr {max([lindex [dict get $latch_p bbox] 1], [dict get $array(n1) heights top] + 1.5)}]
foreach sign {-1 1} {
    set array(p$sign) [side_array $latch_p $sign $edge($sign) $p_y0 $cells(p$sign) $outputs(p$sign) $hl_nets(p$sign) $centre]
}
set band_p [band_at [expr {max([top_of $latch_p], [dict get $array(p1) heights top]) + 1.2}]]

# range selects and rails onto the bands
foreach latch {n p} band [list $band_n $band_p] {
    foreach sign {-1 1} {
        set heights [dict get $array($latch$sign) heights]
        set x0 [dict get $array($latch$sign) x0]
        foreach net {rg0 rg1 rail} {
            set lx [dict get $array($latch$sign) lanes $net]
            track [dict get $heights $net] $lx $x0
            lane $lx [dict get $heights $net] [dict get $band $net]
        }
    }
    foreach net {rg0 rg1 rail} {
        track [dict get $band $net] [dict get $array(${latch}-1) lanes $net] [dict get $array(${latch}1) lanes $net]
    }
}
foreach x {-2.2 2.2} {
    land $x [dict get $band_n rail]
}
foreach x {-1.4 1.4} {
    land $x [dict get $band_p rail]
}

# Bit selects join the N and P arrays of a side beyond their outer ends.
foreach sign {-1 1} {
    set outer [expr {$sign < 0 ? min([dict get $array(n-1) outer], [dict get $array(p-1) outer]) \
        : max([dict get $array(n1) outer], [dict get $array(p1) outer])}]
    foreach bit {1 2 3 4 5} {
        set lx [expr {$outer + $sign * $bit * $lane_step}]
        set yn [dict get $array(n$sign) heights s$bit]
        set yp [dict get $array(p$sign) heights s$bit]
        track $yn [dict get $array(n$sign) outer] $lx
        track $yp [dict get $array(p$sign) outer] $lx
        lane $lx $yn $yp
        port_label [expr {$sign < 0 ? "tr${bit}b" : "tr$bit"}] $lx $yn
    }
}

# corridor columns
set column_top [expr {[dict get $band_p rail] + 0.5}]
set column_bottom [dict get $hold column_start]
foreach x {-0.6 0.6} {
    column $x $column_bottom [top_of $latch_p] {}
}
foreach x {-1.4 1.4 -2.2 2.2} {
    column $x $column_bottom $column_top {}
}

# ports on the arrays and bands
port_label tr0 [expr {[dict get $array(n1) outer] - 1.0}] [dict get $array(n1) heights s0]
port_label tr0b [expr {[dict get $array(p-1) outer] + 1.0}] [dict get $array(p-1) heights s0]
port_label rg0 0 [dict get $band_n rg0]
port_label rg1 0 [dict get $band_n rg1]
port_label vin 0 [dict get $band_n rail]
port_label rg0b 0 [dict get $band_p rg0]
port_label rg1b 0 [dict get $band_p rg1]
port_label vss 0 [dict get $band_p rail]

select top cell
puts "vsacore extent [box values]"
gds write $out_dir/vsacore.gds
quit -noprompt
