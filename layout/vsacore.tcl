# Layout of vsacore from the kit's device generators (make layout)

set out_dir build/layout
file delete -force $out_dir
file mkdir $out_dir
snap internal
drc off

proc snap_um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

set dry 1

proc paint_box {layer x1 y1 x2 y2} {
    if {$::dry} {
        return
    }
    box values [snap_um $x1] [snap_um $y1] [snap_um $x2] [snap_um $y2]
    paint $layer
}

# Sizes and nets come from the schematic, so the layout cannot drift from it.
set ports {}
set devices {}
set handle [open spice/vsacore.spice]
set text [string map {"\n+" " "} [read $handle]]
close $handle
foreach line [split $text "\n"] {
    set line [string trim [lindex [split $line ";"] 0]]
    if {[string match -nocase ".subckt*" $line]} {
        set ports [lrange $line 2 end]
    } elseif {[regexp {^x} $line]} {
        if {[lindex $line 3] eq "cap_cmim"} {
            set nets [lrange $line 1 2]
            set model [lindex $line 3]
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

# Input pairs and tails are drawn as two halves, mirrored about the axis.
set halves {xninf xnint xntail xpinf xpint xptail}

proc device_of {item} {
    return [regsub {_[ab]$} $item {}]
}

# generated cells, one for each model and size
set generated [dict create]
proc cell_for {item} {
    global devices halves generated
    set device [device_of $item]
    lassign [dict get $devices $device] model nets width length
    if {[lsearch $halves $device] >= 0} {
        set width [expr {$width / 2.0}]
    }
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
        foreach label {D S G} {
            if {$model ne "cap_cmim"} {
                findlabel $label
                dict set labels $label [lrange [box values] 0 1]
            }
        }
        dict set generated $key [list $cell $extent [cellname list property $cell FIXED_BBOX] $labels]
    }
    return [dict get $generated $key]
}

# Floorplan. Each row lists its left half, an optional centre that straddles
# the latch axis, and its right half, each from left to right. The left half
# is the feedback side and is drawn as the mirror image of the right.

# A trim cell is its four capacitors and three switches side by side.
proc trim_row {cells side} {
    set items {}
    foreach cell $cells {
        set group [list xcs$cell xcp$cell xcb${cell}a xcb${cell}b xsw$cell xsw${cell}a xsw${cell}b]
        if {$side eq "left"} {
            set group [lreverse $group]
        }
        lappend items {*}$group
    }
    return $items
}

# trim cells from the outer end inwards
proc trim_cells {latch side} {
    set cells [list $latch${side}h]
    foreach bit {5 4 3 2 1 0} {
        lappend cells $latch$side$bit
    }
    return [regsub -all {([np])([ud])h} $cells {\1h\2}]
}

set rows {}

# held capacitors
lappend rows [list {xcfb} {} {xcdec xcvtree}]

# cal mux, tap leg and sample switches
lappend rows [list {xmuxop xmuxon xmuxtn xmuxtp xsampp xsampn} {} {xsamptn xsamptp xtlegn xtlegp}]

# latch N and its inverters
lappend rows [list \
    {xnabvinvn xnabvinvp xnpredf xnpreof xnxpf xnxnf xninf_a xnint_a xntail_a} {} \
    {xntail_b xnint_b xninf_b xnxnt xnxpt xnpreot xnpredt xnblwinvp xnblwinvn}]

# N trim arrays, each beside its output
lappend rows [list [trim_row [trim_cells n u] left] {} [trim_row [lreverse [trim_cells n d]] right]]

# N decision gates, dummy on the left
lappend rows [list \
    {xnddecbn2 xnddecbn1 xnddecbp2 xnddecbp1 xndumn xndump xndumbn2 xndumbn1 xndumbp2 xndumbp1} {} \
    {xnfirebp1 xnfirebp2 xnfirebn1 xnfirebn2 xnfirep xnfiren xndecbp1 xndecbp2 xndecbn1 xndecbn2}]

# P decision gates
lappend rows [list \
    {xpddecbn2 xpddecbn1 xpddecbp2 xpddecbp1 xpdumn xpdump xpdumbn2 xpdumbn1 xpdumbp2 xpdumbp1} {} \
    {xpfirebp1 xpfirebp2 xpfirebn1 xpfirebn2 xpfirep xpfiren xpdecbp1 xpdecbp2 xpdecbn1 xpdecbn2}]

# P trim arrays
lappend rows [list [trim_row [trim_cells p d] left] {} [trim_row [lreverse [trim_cells p u]] right]]

# latch P and its inverters
lappend rows [list \
    {xpabvinvn xpabvinvp xppredf xppreof xpxnf xpxpf xpinf_a xpint_a xptail_a} {} \
    {xptail_b xpint_b xpinf_b xpxpt xpxnt xppreot xppredt xpblwinvp xpblwinvn}]

# fire, dec, their dummies and the half-LSB inverters
lappend rows [list \
    {xddecln xddeclp xddecn2 xddecn1 xddecp2 xddecp1 xdumln xdumlp xdumn xdump xdumbn2 xdumbn1 xdumbp2 xdumbp1} \
    {xhlubn xhlubp xhldbp xhldbn} \
    {xfirebp1 xfirebp2 xfirebn1 xfirebn2 xfirep xfiren xdecp1 xdecp2 xdecn1 xdecn2}]

# spacing
set mos_gap 1.0
set cap_gap 1.7
set tab_width 0.4
set track_pitch 0.5
set channel_margin 1.2

# Width of an item on the row, with the capacitor's plate tab on its left
proc item_extent {item} {
    global devices tab_width
    lassign [cell_for $item] cell extent
    lassign $extent x1 y1 x2 y2
    if {[lindex [dict get $devices [device_of $item]] 0] eq "cap_cmim"} {
        set x1 [expr {$x1 - $tab_width}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc item_gap {item} {
    global devices mos_gap cap_gap
    if {[lindex [dict get $devices [device_of $item]] 0] eq "cap_cmim"} {
        return $cap_gap
    }
    return $mos_gap
}

proc half_width {items} {
    set total 0.0
    foreach item $items {
        lassign [item_extent $item] x1 y1 x2 y2
        set total [expr {$total + $x2 - $x1 + [item_gap $item]}]
    }
    return $total
}

cellname create vsacore
load vsacore
select top cell
delete

# pins: row, net, x, y and the layer that leaves them (m2 or m4)
set pins {}

proc add_pin {row net x y layer} {
    global pins
    lappend pins [list $row $net [snap_um $x] [snap_um $y] $layer]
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

proc place_mos {row item x y flip} {
    global devices
    lassign [cell_for $item] cell extent fixed labels
    lassign [dict get $devices [device_of $item]] model nets
    lassign $nets drain gate source bulk
    set sign [expr {$flip ? -1 : 1}]
    if {!$::dry} {
        box values $x $y $x $y
        getcell $cell {*}[expr {$flip ? "h" : ""}] child 0 0 parent $x $y
    }
    foreach {label net} [list D $drain S $source] {
        lassign [dict get $labels $label] dx dy
        set px [expr {$x + $sign * $dx}]
        set py [expr {$y + $dy}]
        stack_m2_to_m4 $px $py [expr {$sign * $dx}]
        add_pin $row $net $px $py m4
    }
    lassign [dict get $labels G] dx dy
    add_pin $row $gate [expr {$x + $sign * $dx}] [expr {$y + $dy}] m2

    # The lower gate contact has only its own small Metal2, lengthened downwards.
    set bottom [expr {2 * [lindex [dict get $labels D] 1] - $dy}]
    paint_box metal2 [expr {$x + $sign * $dx - 0.1}] [expr {$y + $bottom - 0.6}] [expr {$x + $sign * $dx + 0.1}] [expr {$y + $bottom + 0.145}]

    # bulk from the ring's outer top corner
    lassign $fixed rx1 ry1 rx2 ry2
    set cx [expr {$x + $sign * $rx1}]
    set cy [expr {$y + $ry2}]
    set inner [expr {$cx - $sign * 0.08}]
    set outer [expr {$cx + $sign * 0.21}]
    paint_box metal1 [expr {min($inner, $outer)}] [expr {$cy - 0.08}] [expr {max($inner, $outer)}] [expr {$cy + 0.21}]
    paint_box via1 [expr {min($inner, $outer)}] [expr {$cy - 0.08}] [expr {max($inner, $outer)}] [expr {$cy + 0.21}]
    add_pin $row $bulk [expr {$cx + $sign * 0.065}] [expr {$cy + 0.065}] m2
}

# The top plate leaves on TopMetal1 to its own Metal5 island above the plate;
# the bottom plate leaves through a Metal5 tab at its upper outer corner.
proc place_cap {row item x y flip} {
    global devices tab_width
    lassign [cell_for $item] cell extent fixed
    lassign [dict get $devices [device_of $item]] model nets
    lassign $nets top bottom
    if {!$::dry} {
        box values $x $y $x $y
        getcell $cell child 0 0 parent $x $y
    }
    lassign $fixed px1 py1 px2 py2
    set top_edge [expr {$y + $py2}]
    set sign [expr {$flip ? -1 : 1}]
    set tab_edge [expr {$x + $sign * $px1}]

    # Below about 1.6 um the generator's contact area is too small for a
    # Vmim cut, so a 1.14 um contact area is drawn over the plate centre.
    lassign [dict get $devices [device_of $item]] model nets width length
    if {min($width, $length) < 1.7} {
        paint_box mimcc [expr {$x - 0.57}] [expr {$y - 0.57}] [expr {$x + 0.57}] [expr {$y + 0.57}]
    }
    paint_box metal6 [expr {$x - 0.82}] $y [expr {$x + 0.82}] [expr {$top_edge + 2.06}]
    paint_box via5 [expr {$x - 0.63}] [expr {$top_edge + 0.8}] [expr {$x + 0.63}] [expr {$top_edge + 2.06}]
    paint_box metal5 [expr {$x - 0.15}] [expr {$top_edge + 1.8}] [expr {$x + 0.15}] [expr {$top_edge + 2.6}]
    paint_box via4 [expr {$x - 0.1}] [expr {$top_edge + 2.3}] [expr {$x + 0.1}] [expr {$top_edge + 2.6}]
    add_pin $row $top $x [expr {$top_edge + 2.45}] m4

    set tab_outer [expr {$tab_edge - $sign * $tab_width}]
    paint_box metal5 [expr {min($tab_edge, $tab_outer)}] [expr {$top_edge - 1.0}] [expr {max($tab_edge, $tab_outer)}] [expr {$top_edge + 1.3}]
    set tab_x [expr {$tab_edge - $sign * $tab_width / 2.0}]
    paint_box via4 [expr {$tab_x - 0.1}] [expr {$top_edge + 0.95}] [expr {$tab_x + 0.1}] [expr {$top_edge + 1.25}]
    add_pin $row $bottom $tab_x [expr {$top_edge + 1.1}] m4
}

# Rows are placed twice: first without drawing, to learn the pins and so the
# channel heights, then for real with each channel's room above its row.
proc place_rows {channel_height} {
    global rows devices pins row_tops x_low x_high channel_margin cap_spans
    set pins {}
    set cap_spans [dict create]
    set row_tops {}
    set x_low 0.0
    set x_high 0.0
    set row_bottom 0.0
    set row_index 0
    foreach row $rows {
        lassign $row left centre right
        set centre_width [half_width $centre]
        set y_low 0.0
        set y_high 0.0
        foreach item [concat $left $centre $right] {
            lassign [item_extent $item] x1 y1 x2 y2
            set y_low [expr {min($y_low, $y1)}]
            set y_high [expr {max($y_high, $y2)}]
        }
        set y [snap_um [expr {$row_bottom - $y_low}]]

        # centre and right half from the axis outwards
        set cursor [expr {-$centre_width / 2.0}]
        foreach item [concat $centre $right] {
            lassign [item_extent $item] x1 y1 x2 y2
            set gap [item_gap $item]
            set x [snap_um [expr {$cursor + $gap / 2.0 - $x1}]]
            if {[lindex [dict get $devices [device_of $item]] 0] eq "cap_cmim"} {
                place_cap $row_index $item $x $y 0
                dict lappend cap_spans $row_index [list [expr {$x + $x1}] [expr {$x + $x2}]]
            } else {
                place_mos $row_index $item $x $y 0
            }
            set cursor [expr {$x + $x2 + $gap / 2.0}]
        }
        set x_high [expr {max($x_high, $cursor)}]

        # left half from the axis outwards, mirrored
        set cursor [expr {-$centre_width / 2.0}]
        foreach item [lreverse $left] {
            lassign [item_extent $item] x1 y1 x2 y2
            set gap [item_gap $item]
            set x [snap_um [expr {$cursor - $gap / 2.0 + $x1}]]
            if {[lindex [dict get $devices [device_of $item]] 0] eq "cap_cmim"} {
                place_cap $row_index $item $x $y 1
                dict lappend cap_spans $row_index [list [expr {$x - $x2}] [expr {$x - $x1}]]
            } else {
                place_mos $row_index $item $x $y 1
            }
            set x1 [expr {-$x2}]
            set cursor [expr {$x + $x1 - $gap / 2.0}]
        }
        set x_low [expr {min($x_low, $cursor)}]

        set top [expr {$y + $y_high}]
        foreach pin $pins {
            if {[lindex $pin 0] == $row_index} {
                set top [expr {max($top, [lindex $pin 3] + 0.3)}]
            }
        }
        lappend row_tops $top
        set row_bottom [expr {$top + [lindex $channel_height $row_index]}]
        incr row_index
    }
}

set zeros {}
foreach row $rows {
    lappend zeros 0.0
}
place_rows $zeros

set channel_nets {}
for {set row 0} {$row < [llength $rows]} {incr row} {
    set nets [dict create]
    foreach pin $pins {
        lassign $pin pin_row net x y layer
        if {$pin_row == $row} {
            dict lappend nets $net $x
        }
    }
    lappend channel_nets $nets
}

# Mirror pairs: a net whose pins mirror another net's about the axis is
# wired as that net's mirror image, track for track and jumper for jumper, so
# the two latch outputs and every pair of trim cells see the same wiring.
set net_rows [dict create]
set net_xs [dict create]
set net_pins [dict create]
foreach pin $pins {
    lassign $pin row net x y layer
    dict lappend net_rows $net $row
    dict lappend net_xs $net $x
    dict lappend net_pins $net [list $row $x $y $layer]
}

set by_pins [dict create]
dict for {net list} $net_pins {
    dict set by_pins [lsort $list] $net
}
set mirror_of [dict create]
dict for {net list} $net_pins {
    set image {}
    foreach pin $list {
        lassign $pin row x y layer
        lappend image [list $row [snap_um [expr {-$x}]] $y $layer]
    }
    set image [lsort $image]
    if {[dict exists $by_pins $image]} {
        dict set mirror_of $net [dict get $by_pins $image]
    }
}

# The input pair's drains are no exact mirrors, since the common-centroid
# halves cross the axis, but they are wired as a pair all the same.
set pairs {{ndf ndt} {pdf pdt}}

# groups of one net, or of a net and its mirror
set groups $pairs
foreach net [lsort [dict keys $net_pins]] {
    if {[lsearch [concat {*}$pairs] $net] >= 0} {
        continue
    }
    if {[dict exists $mirror_of $net]} {
        set partner [dict get $mirror_of $net]
        if {$partner ne $net && [string compare $partner $net] < 0} {
            continue
        }
        if {$partner ne $net} {
            lappend groups [list $net $partner]
            continue
        }
    }
    lappend groups [list $net]
}

# Nets in more than one channel get a Metal5 jumper near the middle of their
# pins. Metal5 is free in the channels and in the transistor rows, so a jumper
# only has to pass the capacitor rows between plates, keep clear of the
# channels' Metal4 pins and of the other jumpers.
proc jumper_fits {x low high channels} {
    global pins cap_spans jumpers
    for {set row [expr {$low + 1}]} {$row <= $high} {incr row} {
        if {[dict exists $cap_spans $row]} {
            foreach span [dict get $cap_spans $row] {
                lassign $span x1 x2
                if {$x > $x1 - 0.6 && $x < $x2 + 0.6} {
                    return 0
                }
            }
        }
    }
    foreach pin $pins {
        lassign $pin row net px py layer
        if {$layer eq "m4" && abs($px - $x) < 0.55 && [lsearch $channels $row] >= 0} {
            return 0
        }
    }
    foreach jumper $jumpers {
        lassign $jumper jx jlow jhigh
        if {$jlow <= $high && $jhigh >= $low && abs($jx - $x) < 0.55} {
            return 0
        }
    }
    return 1
}

set jumpers {}
set jumper_x [dict create]
foreach group $groups {
    set net [lindex $group 0]
    set rows_used [lsort -integer -unique [dict get $net_rows $net]]
    if {[llength $rows_used] < 2} {
        continue
    }
    set low [lindex $rows_used 0]
    set high [lindex $rows_used end]
    set xs [dict get $net_xs $net]
    set centre [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    set self_mirror [expr {[dict exists $mirror_of $net] && [dict get $mirror_of $net] eq $net}]
    if {$self_mirror} {
        set centre 0.0
    }
    for {set step 0} {$step < 4000} {incr step} {
        set offset [expr {($step % 2 ? -1 : 1) * (($step + 1) / 2) * 0.05}]
        set x [snap_um [expr {$centre + $offset}]]
        if {![jumper_fits $x $low $high $rows_used]} {
            continue
        }
        if {[llength $group] == 1} {
            break
        }
        set image [snap_um [expr {-$x}]]
        if {abs($image - $x) >= 0.55} {
            lappend jumpers [list $x $low $high]
            set fits [jumper_fits $image $low $high $rows_used]
            set jumpers [lrange $jumpers 0 end-1]
            if {$fits} {
                break
            }
        }
    }
    if {$step == 4000} {
        error "no room for the jumper of $net"
    }
    lappend jumpers [list $x $low $high]
    dict set jumper_x $net $x
    if {[llength $group] == 2} {
        set image [snap_um [expr {-$x}]]
        lappend jumpers [list $image $low $high]
        dict set jumper_x [lindex $group 1] $image
    }
}

# Tracks: each channel packs its groups from the bottom, lowest free track
# first, with both nets of a pair on the same track.
proc net_span {net xs} {
    global jumper_x
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {[dict exists $jumper_x $net]} {
        set x1 [expr {min($x1, [dict get $jumper_x $net] - 0.3)}]
        set x2 [expr {max($x2, [dict get $jumper_x $net] + 0.3)}]
    }
    if {$x2 - $x1 < 1.0} {
        set middle [expr {($x1 + $x2) / 2.0}]
        set x1 [expr {$middle - 0.5}]
        set x2 [expr {$middle + 0.5}]
    }
    return [list $x1 $x2]
}

# The latch outputs and the input pair's drains get four empty tracks on
# either side, which keeps their coupling to the clocks, the tail, the trim
# selects and the supplies low and equal. Latch N's take the lowest tracks of
# their channel as well. Latch P's keep their place, because the same move
# took its trip point at code 1 from -0.4 mV to -18 mV (ss_cold).
set guarded {nfb ntap pfb ptap ndf ndt pdf pdt}
set lowest {nfb ntap ndf ndt}

set channel_tracks {}
set channel_height {}
foreach nets $channel_nets {
    set occupied {}
    set assigned [dict create]
    set order {}
    foreach group $groups {
        set spans {}
        foreach net $group {
            if {[dict exists $nets $net]} {
                lappend spans [list $net {*}[net_span $net [dict get $nets $net]]]
            }
        }
        if {[llength $spans] > 0} {
            set start [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 1}]]
            if {[lsearch $lowest [lindex $spans 0 0]] >= 0} {
                set start [expr {$start - 10000}]
            }
            lappend order [list $start $spans]
        }
    }
    foreach entry [lsort -real -index 0 $order] {
        set spans [lindex $entry 1]

        # A pair whose spans overlap, such as the cross-coupled outputs, takes
        # two neighbouring tracks.
        set stacked 0
        if {[llength $spans] == 2} {
            lassign [lindex $spans 0] net_a a1 a2
            lassign [lindex $spans 1] net_b b1 b2
            set stacked [expr {$a1 < $b2 + 0.6 && $a2 > $b1 - 0.6}]
        }
        set guard [expr {[lsearch $guarded [lindex $spans 0 0]] >= 0 ? 4 : 0}]
        set union [list [tcl::mathfunc::min {*}[lmap span $spans {lindex $span 1}]] \
            [tcl::mathfunc::max {*}[lmap span $spans {lindex $span 2}]]]
        set height [expr {1 + $stacked + 2 * $guard}]
        for {set track 0} {1} {incr track} {
            while {$track + $height >= [llength $occupied]} {
                lappend occupied {}
            }
            set wanted {}
            set index 0
            foreach span $spans {
                lappend wanted [list [expr {$track + $guard + $stacked * $index}] {*}[lrange $span 1 2]]
                incr index
            }
            for {set extra 0} {$extra < $guard} {incr extra} {
                lappend wanted [list [expr {$track + $extra}] {*}$union] [list [expr {$track + $height - 1 - $extra}] {*}$union]
            }
            set free 1
            foreach want $wanted {
                lassign $want chosen x1 x2
                foreach used [lindex $occupied $chosen] {
                    lassign $used u1 u2
                    if {$x1 < $u2 + 0.6 && $x2 > $u1 - 0.6} {
                        set free 0
                    }
                }
            }
            if {$free} {
                break
            }
        }
        foreach want $wanted {
            lassign $want chosen x1 x2
            lset occupied $chosen [concat [lindex $occupied $chosen] [list [list $x1 $x2]]]
        }
        set index 0
        foreach span $spans {
            dict set assigned [lindex $span 0] [list [lindex $wanted $index 0] {*}[lrange $span 1 2]]
            incr index
        }
    }
    while {[llength $occupied] > 0 && [llength [lindex $occupied end]] == 0} {
        set occupied [lrange $occupied 0 end-1]
    }
    lappend channel_tracks $assigned
    lappend channel_height [expr {[llength $occupied] * $track_pitch + 2 * $channel_margin}]
}

set dry 0
load vsacore
place_rows $channel_height

# Each row wires into the channel of Metal3 tracks above it. Gates and guard
# rings rise on Metal2, sources, drains and capacitor plates on Metal4.
set net_track_y [dict create]
for {set row 0} {$row < [llength $rows]} {incr row} {
    set base [expr {[lindex $row_tops $row] + $channel_margin}]
    dict for {net track} [lindex $channel_tracks $row] {
        lassign $track index x1 x2
        set ty [expr {$base + $index * $track_pitch}]
        paint_box metal3 $x1 [expr {$ty - 0.1}] $x2 [expr {$ty + 0.1}]
        dict lappend net_track_y $net [list $ty $x1 $x2]
    }
    foreach pin $pins {
        lassign $pin pin_row net x y layer
        if {$pin_row != $row} {
            continue
        }
        set index [lindex [dict get [lindex $channel_tracks $row] $net] 0]
        set ty [expr {$base + $index * $track_pitch}]
        if {$layer eq "m2"} {
            paint_box metal2 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
            paint_box via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        } else {
            paint_box metal4 [expr {$x - 0.1}] [expr {$y - 0.145}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
            paint_box via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        }
    }
}

# jumpers
dict for {net x} $jumper_x {
    set ys {}
    foreach track [dict get $net_track_y $net] {
        lappend ys [lindex $track 0]
    }
    set y1 [tcl::mathfunc::min {*}$ys]
    set y2 [tcl::mathfunc::max {*}$ys]
    paint_box metal5 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
    foreach ty $ys {
        paint_box via3 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        paint_box metal4 [expr {$x - 0.15}] [expr {$ty - 0.25}] [expr {$x + 0.15}] [expr {$ty + 0.25}]
        paint_box via4 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    }
}

# labels, every net on its first track, ports numbered as in the schematic
dict for {net tracks} $net_track_y {
    lassign [lindex $tracks 0] ty x1 x2
    set lx [snap_um [expr {($x1 + $x2) / 2.0}]]
    box values $lx [snap_um [expr {$ty - 0.1}]] $lx [snap_um [expr {$ty + 0.1}]]
    label $net c metal3
    set index [lsearch $ports $net]
    if {$index >= 0} {
        port make [expr {$index + 1}]
        port use [expr {$net eq "vin" ? "power" : $net eq "vss" ? "ground" : "signal"}]
    }
}

select top cell
puts "vsacore extent [box values]"
gds write $out_dir/vsacore.gds
quit -noprompt
