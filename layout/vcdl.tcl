# ============================================================================
# vcdl.tcl    Magic layout of the current-starved delay line
# ============================================================================

# The head, the dummy buffer and the stand-in loads are each a row of PMOS
# above a channel of horizontal met2 tracks and a row of NMOS below it, the
# NMOS drawn upside down, with tap strips in both rows. Sources and drains
# drop to the channel on met1. Gates on signal nets drop to the channel on
# met3, from a contact at the far end of the device or, in the dummy
# buffer, at the channel end; gates on bias nets rise to their own tracks
# outside the rows. The delay stage has no channel and is drawn by its own
# section. Rows are joined on met4.

set out_dir [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir
cd $out_dir

# Every cell is drawn afresh; Magic would otherwise read an old copy and
# paint over it.
foreach old [glob -nocomplain *.mag vcdl.gds] { file delete $old }

drc off
snap internal

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

set pitch      0.46      ;# track pitch
set track_w    0.26      ;# track width
set diff_gap   0.40      ;# diffusion to diffusion in a row
set tap_every  5.0       ;# longest run of devices between tap strips
set row_offset 0.50      ;# channel's outer tracks to the device rows
set margin     0.50      ;# cell edge to the first and last strip
set link_room  1.20      ;# more room at an edge that carries a row link
set ext_inset  0.60      ;# row link from the cell edge
set row_gap    1.50      ;# clear space between rows
set near_column 0.385    ;# near gate's via stack from its device's right drop
set near_clear  0.25     ;# that via stack to the next device

proc grid {x} { return [format %.3f [expr {round($x * 200.0) / 200.0}]] }

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
    paint $layer
}

# via stacks, metal pads along the wire they sit on
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2   [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2   [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect m3   [expr {$x - 0.17}] [expr {$y - 0.19}] [expr {$x + 0.17}] [expr {$y + 0.19}]
}

proc via23 {x y} {
    via2 $x $y
    rect m3   [expr {$x - 0.21}] [expr {$y - 0.30}] [expr {$x + 0.21}] [expr {$y + 0.30}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m4   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

proc port_label {name layer x y index} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    port make $index
}

proc bbox_um {} {
    set values {}
    foreach value [select bbox] { lappend values [magic::i2u $value] }
    return $values
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# One cell for each kind and size, drawn by the kit's generator with one
# gate contact. Transistors have no guard ring; the rows' tap strips tie
# well and substrate. The resistor keeps its ring, strapped on met1 on its
# left side.
#
# A near device has its gate contact at the channel end, on li1 only, so
# the source and drain drops on met1 can pass over it. Its gate leaves
# sideways on li1 to a via stack beside the device. A bare device keeps
# its source and drain on li1, to avoid the coupling of two met1 columns
# along the whole gate; the drops meet them at the channel end.
set devices [dict create]

proc device {kind w l {near 0} {bare 0}} {
    global devices
    set name [string map {. p} "vcdl_${kind}_w${w}_l${l}"]
    if {$near} { append name _near }
    if {$bare} { append name _bare }
    if {[dict exists $devices $name]} { return $name }
    load $name
    box values 0 0 0 0
    switch $kind {
        n {
            set generator sky130::sky130_fd_pr__nfet_01v8
            set pad_offset 0.275
            set gate_layer nfet
        }
        p {
            set generator sky130::sky130_fd_pr__pfet_01v8
            set pad_offset 0.32
            set gate_layer pfet
        }
        r {
            set generator sky130::sky130_fd_pr__res_high_po_0p35
        }
    }

    if {$kind eq "r"} {
        # 16 legs of 10.05 um extract from the GDS as one 160 um resistor
        ${generator}_draw [dict merge [${generator}_defaults] \
            [list w $w l $l nx 16 snake 1 viagl 100]]
        lassign [property FIXED_BBOX] rx0 ry0 rx1 ry1
        lassign [list [magic::i2u $rx0] [magic::i2u $ry0] [magic::i2u $rx1] [magic::i2u $ry1]] rx0 ry0 rx1 ry1

        # met1 on both end contacts, which the generator leaves on li
        box values [grid $rx0]um [grid $ry0]um [grid $rx1]um [grid [expr {$ry0 + 3.0}]]um
        select area xpc
        lassign [bbox_um] cx0 cy0 cx1 cy1
        select clear
        set left  [expr {$cx0 + 0.175}]
        set right [expr {$cx1 - 0.175}]
        foreach x [list $left $right] {
            rect mcon [expr {$x - 0.085}] [expr {$cy0 + 0.10}] [expr {$x + 0.085}] [expr {$cy1 - 0.10}]
            rect m1   [expr {$x - 0.115}] [expr {$cy0 + 0.04}] [expr {$x + 0.115}] [expr {$cy1 - 0.04}]
        }
        set centre [expr {($rx0 + $rx1) / 2.0}]
        dict set devices $name [dict create kind r left $left right $right \
            low $cy0 top [expr {$ry1 + 0.085}] base [expr {$ry0 - 0.085}] \
            x0 [expr {$rx0 - 0.085}] x1 [expr {$rx1 + 0.085}] ring $rx0 gate $centre]
        return $name
    }

    if {$near} {
        set contacts [list botc 1 topc 0 viagate 0]
    } else {
        set contacts [list botc 0 topc 1]
    }
    if {$bare} {
        lappend contacts full_metal 0 viasrc 0 viadrn 0
    }
    ${generator}_draw [dict merge [${generator}_defaults] \
        [list w $w l $l nf 1 m 1 guard 0] $contacts]
    box values -20um -20um 20um 20um
    select area $gate_layer
    lassign [bbox_um] gx0 gy0 gx1 gy1
    select clear
    set centre [expr {($gx0 + $gx1) / 2.0}]
    set offset [expr {$l / 2.0 + 0.145}]
    set half   [expr {$l / 2.0 + 0.29}]
    if {$near} {
        box values -20um -20um 20um 20um
        select area pc
        lassign [bbox_um] px0 py0 px1 py1
        select clear
        set pad [expr {($py0 + $py1) / 2.0}]
        set top [expr {$gy1 + 0.30}]
    } else {
        set pad [expr {$gy1 + $pad_offset}]
        set top [expr {$pad + 0.25}]
    }
    dict set devices $name [dict create kind $kind gate $centre near $near bare $bare \
        left [expr {$centre - $offset}] right [expr {$centre + $offset}] \
        low $gy0 base $gy0 high $gy1 top $top pad $pad \
        x0 [expr {$centre - $half}] x1 [expr {$centre + $half}]]
    return $name
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

set cells [dict create]

# Wires of one placed device as {layer net x track_y end_y ...}: met1
# drops from sources, drains, ties and tap strips, met3 drops of signal
# gates (with the gate's x and pad), met1 rises of bias gates to tracks
# outside the rows. upper is 1 for the PMOS row, 0 for the NMOS row.
proc device_wires {geometry ox oy upper left gate right tracks outer column} {
    set wires {}
    set side [expr {$upper ? 1 : -1}]
    set world [list apply {{oy side y} { expr {$oy + $side * $y} }} $oy $side]
    set inner [{*}$world [dict get $geometry low]]
    set bare [expr {[dict exists $geometry bare] && [dict get $geometry bare]}]
    foreach {net x} [list $left [expr {$ox + [dict get $geometry left]}] \
                          $right [expr {$ox + [dict get $geometry right]}]] {
        if {$bare} {
            set contact [expr {$inner + $side * 0.145}]
            lappend wires [list m1 $net $x [dict get $tracks $net] [expr {$inner + $side * 0.29}] $contact]
        } else {
            lappend wires [list m1 $net $x [dict get $tracks $net] [expr {$inner + $side * 0.10}]]
        }
    }
    if {[dict get $geometry kind] eq "r"} {
        set x [expr {$ox + [dict get $geometry ring]}]
        set tie [{*}$world [expr {[dict get $geometry base] + 0.085 + 0.30}]]
        lappend wires [list m1 vss $x [dict get $tracks vss] $tie]
        return $wires
    }
    set gate_x [expr {$ox + [dict get $geometry gate]}]
    set pad [{*}$world [dict get $geometry pad]]
    if {[dict exists $outer $gate]} {
        lappend wires [list rise $gate $gate_x [dict get $outer $gate] $pad]
    } elseif {[dict get $geometry near]} {
        lappend wires [list m3 $gate $column [dict get $tracks $gate] $pad $gate_x $pad near]
    } else {
        set jog [expr {$pad + $side * 0.50}]
        lappend wires [list m3 $gate $column [dict get $tracks $gate] $jog $gate_x $pad far]
    }
    return $wires
}

# cells drawn with near and bare devices
set near_cells {vcdl_tap}
set near_gates 0

proc is_near {kind gate bias_nets} {
    global near_gates
    if {!$near_gates || $kind eq "r"} { return 0 }
    return [expr {$gate ni [concat $bias_nets {vdd vss ""}]}]
}

proc is_bare {kind} {
    global near_gates
    return [expr {$near_gates && $kind ne "r"}]
}

# tap strip and its met1 tie to the row's supply track
proc tap_wires {x upper base tracks} {
    set top [expr {$upper ? $base + 1.0 : $base - 1.0}]
    set tie [expr {$upper ? $base + 0.3 : $base - 0.3}]
    set net [expr {$upper ? "vdd" : "vss"}]
    return [list [list m1 $net $x [dict get $tracks $net] $tie] [list tap $net $x $base $top]]
}

# Two wires clash when their pads come nearer than the metal's spacing
# with their spans in y overlapping; wires of one net on one line merge.
proc clash {a b} {
    lassign $a layer_a net_a xa ya0 ya1
    lassign $b layer_b net_b xb yb0 yb1
    if {$layer_a eq "tap"} { set layer_a m1 }
    if {$layer_b eq "tap"} { set layer_b m1 }
    if {$layer_a ne $layer_b || $layer_a eq "rise"} { return 0 }
    if {$net_a eq $net_b && abs($xa - $xb) < 0.005} { return 0 }
    set reach [expr {$layer_a eq "m1" ? 0.42 : 0.70}]
    if {abs($xa - $xb) >= $reach} { return 0 }
    set a0 [expr {min($ya0, $ya1) - 0.5}]
    set a1 [expr {max($ya0, $ya1) + 0.5}]
    return [expr {max($yb0, $yb1) > $a0 && min($yb0, $yb1) < $a1}]
}

proc clear_of {own avoid} {
    foreach a $own {
        foreach b $avoid { if {[clash $a $b] || [clash $b $a]} { return 0 } }
    }
    return 1
}

# Places one row left to right, with a tap strip at each end and wherever
# devices run longer than tap_every. A device that names a partner of the
# row placed before (anchors: label to gate x) starts no further left than
# its partner's gate, and every device moves right until its wires clear
# that row's (avoid). Returns placements, wires, the row's right end and
# its gates' x.
proc place_row {items upper base tracks outer avoid {anchors {}}} {
    global devices diff_gap tap_every margin near_column near_clear
    set placements {}
    set wires {}
    set gates [dict create]
    set cursor $margin
    set last_tap -100
    set count [llength $items]
    for {set i 0} {$i <= $count} {incr i} {
        if {$i == $count || $cursor - $last_tap > $tap_every} {
            set x [expr {$cursor + 0.205}]
            while 1 {
                set own [tap_wires $x $upper $base $tracks]
                if {[clear_of $own $avoid]} break
                set x [expr {$x + 0.05}]
            }
            lappend placements [list tap $x]
            set wires [concat $wires $own]
            set last_tap $x
            set cursor [expr {$x + 0.205 + $diff_gap}]
        }
        if {$i == $count} break
        lassign [lindex $items $i] label kind w l left gate right partner
        set near [is_near $kind $gate [dict keys $outer]]
        set device [device $kind $w $l $near [is_bare $kind]]
        set geometry [dict get $devices $device]
        if {$partner ne ""} {
            set half [expr {[dict get $geometry gate] - [dict get $geometry x0]}]
            set cursor [expr {max($cursor, [dict get $anchors $partner] - $half)}]
        }
        while 1 {
            set ox [expr {$cursor - [dict get $geometry x0]}]
            set oy [expr {$upper ? $base - [dict get $geometry base] : $base + [dict get $geometry base]}]
            if {$near} {
                set column [expr {$ox + [dict get $geometry right] + $near_column}]
            } else {
                set column [expr {$ox + [dict get $geometry x1] + $diff_gap / 2.0}]
            }
            set own [device_wires $geometry $ox $oy $upper $left $gate $right $tracks $outer $column]
            if {[clear_of $own $avoid]} break
            set cursor [expr {$cursor + 0.05}]
        }
        lappend placements [list $label $device $ox $oy]
        dict set gates $label [expr {$ox + [dict get $geometry gate]}]
        set wires [concat $wires $own]
        if {$near} {
            set cursor [expr {$column + $near_clear}]
        } else {
            set cursor [expr {$ox + [dict get $geometry x1] + $diff_gap}]
        }
    }
    return [list $placements $wires [expr {$cursor - $diff_gap + 0.205}] $gates]
}

# name: the cell; order: channel nets from the top track down, a/b for two
# nets sharing a track end to end; spans: nets reaching the left (L),
# right (R) or both (LR) cell edges; links: {net side} for met4 links to
# other rows; upper and lower: devices as {label kind w l left gate
# right}, left to right; outer_upper and outer_lower: bias nets on tracks
# outside the rows, from the row outward, or {net y} pairs to meet such
# tracks of a neighbour at the right edge (bridges).
proc cell {name order spans links upper lower {outer_upper {}} {outer_lower {}} {bridges {}} {chain {}} {met3_nets {}}} {
    global pitch track_w row_offset margin link_room ext_inset cells devices

    set tracks [dict create]
    set nets {}
    set index 0
    foreach entry $order {
        foreach net [split $entry /] {
            dict set tracks $net [expr {-$index * $pitch}]
            lappend nets $net
        }
        incr index
    }
    set bottom_track [expr {-($index - 1) * $pitch}]
    set upper_base [expr {$row_offset + 0.4}]
    set lower_base [expr {$bottom_track - $row_offset - 0.4}]

    global near_cells near_gates
    set near_gates [expr {$name in $near_cells}]
    set bias_nets [concat $outer_upper $outer_lower]

    # bias tracks above and below, clear of the gate jogs
    set upper_top $upper_base
    foreach item $upper {
        lassign $item label kind w l left gate
        set device [device $kind $w $l [is_near $kind $gate $bias_nets] [is_bare $kind]]
        set geometry [dict get $::devices $device]
        set upper_top [expr {max($upper_top, $upper_base - [dict get $geometry base] + [dict get $geometry top])}]
    }
    set lower_bottom $lower_base
    foreach item $lower {
        lassign $item label kind w l left gate
        set device [device $kind $w $l [is_near $kind $gate $bias_nets] [is_bare $kind]]
        set geometry [dict get $::devices $device]
        set lower_bottom [expr {min($lower_bottom, $lower_base + [dict get $geometry base] - [dict get $geometry top])}]
    }
    set outer [dict create]
    set outer_nets {}
    set k 0
    foreach net $outer_upper {
        dict set outer $net [expr {$upper_top + 0.8 + $k * $pitch}]
        lappend outer_nets $net
        incr k
    }
    set k 0
    foreach net $outer_lower {
        dict set outer $net [expr {$lower_bottom - 0.8 - $k * $pitch}]
        lappend outer_nets $net
        incr k
    }

    load $name
    lassign [place_row $lower 0 $lower_base $tracks $outer {}] lower_placed lower_wires lower_end anchors
    lassign [place_row $upper 1 $upper_base $tracks $outer $lower_wires $anchors] upper_placed upper_wires upper_end
    set wires [concat $upper_wires $lower_wires]
    set devices_end [expr {max($upper_end, $lower_end)}]

    # bridges from channel tracks to a neighbour's bias tracks
    set bridge_x [expr {$devices_end + 0.6}]
    set bridge_points {}
    foreach bridge $bridges {
        lassign $bridge net y
        lappend bridge_points [list $net $bridge_x $y]
        set bridge_x [expr {$bridge_x + 0.8}]
    }
    set width [expr {$bridge_x - 0.6 + $margin}]
    foreach link $links {
        if {[lindex $link 1] eq "R"} { set width [expr {$width + $link_room}]; break }
    }

    # devices
    foreach row [list $upper_placed $lower_placed] orientation {N V} {
        foreach item $row {
            lassign $item label device ox oy
            if {$label eq "tap"} continue
            box values 0 0 0 0
            if {$orientation eq "N"} {
                getcell $device child 0 0 parent [grid $ox]um [grid $oy]um
            } else {
                getcell $device v child 0 0 parent [grid $ox]um [grid $oy]um
            }
            identify $label
            select clear
        }
    }

    # wires
    set reach [dict create]
    foreach wire $wires {
        lassign $wire layer net x ty y gate_x pad
        switch $layer {
            m1 {
                dict lappend reach $net $x
                rect m1 [expr {$x - 0.115}] $ty [expr {$x + 0.115}] $y
                via1 $x $ty
                set contact [lindex $wire 5]
                if {$contact ne ""} {
                    rect mcon [expr {$x - 0.085}] [expr {$contact - 0.085}] [expr {$x + 0.085}] [expr {$contact + 0.085}]
                }
            }
            m3 {
                dict lappend reach $net $x
                if {[lindex $wire 7] eq "near"} {
                    rect li   $gate_x [expr {$y - 0.085}] [expr {$x + 0.10}] [expr {$y + 0.085}]
                    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
                    via1 $x $y
                } else {
                    rect m1 [expr {$gate_x - 0.115}] $pad [expr {$gate_x + 0.115}] $y
                    via1 $gate_x $y
                    rect m2 $gate_x [expr {$y - 0.13}] $x [expr {$y + 0.13}]
                }
                via2 $x $y
                rect m3 [expr {$x - 0.17}] $ty [expr {$x + 0.17}] $y
                if {$net ni $met3_nets} { via2 $x $ty }
            }
            rise {
                rect m1 [expr {$x - 0.115}] $ty [expr {$x + 0.115}] $y
                via1 $x $ty
            }
            tap {
                set diffusion [expr {$net eq "vdd" ? "nsd" : "psd"}]
                set contact   [expr {$net eq "vdd" ? "nsc" : "psc"}]
                set y0 [expr {min($ty, $y)}]
                set y1 [expr {max($ty, $y)}]
                rect $diffusion [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
                rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
                rect li   [expr {$x - 0.085}] [expr {$y0 + 0.04}] [expr {$x + 0.085}] [expr {$y1 - 0.04}]
                rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.20}] [expr {$x + 0.085}] [expr {$y1 - 0.20}]
                rect m1   [expr {$x - 0.115}] [expr {$y0 + 0.14}] [expr {$x + 0.115}] [expr {$y1 - 0.14}]
            }
        }
    }
    foreach point $bridge_points {
        lassign $point net x y
        set ty [dict get $tracks $net]
        dict lappend reach $net $x
        rect m3 [expr {$x - 0.17}] $ty [expr {$x + 0.17}] $y
        via2 $x $ty
        via2 $x $y
        rect m2 $x [expr {$y - $track_w / 2}] $width [expr {$y + $track_w / 2}]
    }

    # the previous cell's output track, brought up onto this cell's input
    if {[llength $chain]} {
        lassign $chain input output
        set y [dict get $tracks $output]
        rect m2 0 [expr {$y - $track_w / 2}] 0.5 [expr {$y + $track_w / 2}]
        via2 0.3 $y
        dict lappend reach $input 0.3
    }

    # links to other rows
    set link_points [dict create]
    foreach link $links {
        lassign $link net side
        set x [expr {$side eq "L" ? $ext_inset : $width - $ext_inset}]
        set ty [dict get $tracks $net]
        via23 $x $ty
        dict lappend reach $net $x
        dict set link_points $net [list $x $ty]
    }

    # channel tracks
    foreach net $nets {
        set ty [dict get $tracks $net]
        set xs [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
        set span [expr {[dict exists $spans $net] ? [dict get $spans $net] : ""}]
        if {[llength $xs] == 0 && $span eq ""} { error "$name: net $net has no track use" }
        set x0 [expr {[llength $xs] ? [tcl::mathfunc::min {*}$xs] - 0.2 : 0}]
        set x1 [expr {[llength $xs] ? [tcl::mathfunc::max {*}$xs] + 0.2 : $width}]
        if {[string match *L* $span]} { set x0 0 }
        if {[string match *R* $span]} { set x1 $width }
        if {$net in $met3_nets} {
            rect m3 $x0 [expr {$ty - 0.17}] $x1 [expr {$ty + 0.17}]
        } else {
            rect m2 $x0 [expr {$ty - $track_w / 2}] $x1 [expr {$ty + $track_w / 2}]
        }
    }

    # bias tracks, the full width so that neighbours meet
    foreach net $outer_nets {
        set y [dict get $outer $net]
        rect m2 0 [expr {$y - $track_w / 2}] $width [expr {$y + $track_w / 2}]
    }

    # one well over the PMOS row
    set top [expr {$upper_top + 0.6}]
    if {[llength $outer_upper]} { set top [expr {[dict get $outer [lindex $outer_upper end]] + 0.4}] }
    set bottom [expr {$lower_bottom - 0.6}]
    if {[llength $outer_lower]} { set bottom [expr {[dict get $outer [lindex $outer_lower end]] - 0.4}] }
    if {[llength $upper]} {
        rect nwell 0 [expr {$upper_base - 0.55}] $width [expr {$upper_top - 0.05}]
    }

    dict set cells $name [dict create width $width top $top bottom $bottom \
        tracks $tracks links $link_points outer $outer]
    return $name
}

# ----------------------------------------------------------------------------
# Subcircuits
# ----------------------------------------------------------------------------

# Dummy buffer on the line's input nin; every stage cell holds its own.
# Input a runs between the supply tracks, away from mid.
cell vcdl_tap {vdd a vss mid y} {vdd LR vss LR} {{a L} {y R}} {
        {xm1p p 0.84 0.15 mid a   vdd}
        {xm2p p 2.52 0.15 y   mid vdd}
    } {
        {xm1n n 0.42 0.15 mid a   vss}
        {xm2n n 1.26 0.15 y   mid vss}
    }

# stand-in loads on the taps: PFD input and pulse generator input
cell vcdl_dumpfd {vdd vss a o o2} {vdd LR vss LR} {{a L}} {
        {xmp  p 2    0.15 vdd a o}
        {xmlp p 11.2 0.15 vdd o o2}
    } {
        {xmn  n 1    0.15 vss a o}
        {xmln n 2.8  0.15 vss o o2}
    }

cell vcdl_dumpulse {vdd vss a d1 d2 pb mid o} {vdd LR vss LR} {{a L}} {
        {xmdp  p 1    0.3  vdd a   d1}
        {xmd2p p 1    0.3  vdd d1  d2}
        {xmgpa p 2.4  0.15 vdd a   pb}
        {xmgpb p 2.4  0.15 vdd vdd pb}
        {xmlp  p 6.4  0.15 vdd pb  o}
    } {
        {xmdn  n 0.42 0.3  vss a   d1}
        {xmd2n n 0.42 0.3  vss d1  d2}
        {xmgna n 2    0.15 mid a   pb}
        {xmgnb n 2    0.15 vss vdd mid}
        {xmln  n 2.8  0.15 vss pb  o}
    }

# ----------------------------------------------------------------------------
# Delay stage
# ----------------------------------------------------------------------------

# One cell holds a stage and the buffer on its output, in four rows: the
# starving PMOS, the signal PMOS, the signal NMOS and the starving NMOS.
# The signal rows face each other across a gap of 0.95 um, each PMOS over
# its NMOS partner, gates joined there on li1 and drains on met1. st, m,
# mid and the buffer's input leave each drain strap on one li1 link, level
# with the met2 line that carries the stage output to the next cell.
# Between each signal row and its starving row run three met2 lanes: the
# signal row's supply, the starved node and the starving row's supply. Bias
# gates rise outward to their tracks and stay out of the gap.
#
# A stand-in load sits under every second stage, so the stage pitch is
# held to half the widest load and the well spacing beside it.

set column      1.10     ;# gate to gate in the signal rows
set gap         0.95     ;# PMOS to NMOS diffusion across the gap
set lane_gap    0.50     ;# row to lane and lane to lane
set starved_gap 1.00     ;# supply lane to starved lane
set clearance   0.40     ;# least distance between drops from two rows
set strip_x     0.40     ;# well and substrate tap strips

# signal columns: PMOS, width, left and right nets, then its NMOS partner;
# the gates are a, st, m, m, yb and mid
set stage_columns {
    {xmpsw     2.8  ps  st  xmnsw     1.2  ns  st }
    {xmtp      2.5  vdd m   xmtn      1.05 vss m  }
    {xmkp      0.84 vdd ps  xmkn      0.84 vss ns }
    {xmop      5    vdd yb  xmon      2.1  vss yb }
    {xbuf_xm1p 0.84 vdd mid xbuf_xm1n 0.42 vss mid}
    {xbuf_xm2p 2.52 vdd y   xbuf_xm2n 1.26 vss y  }
}
# starving devices: name, width, length, gate, left and right nets; each
# pair turns its starved columns to each other
set starving_upper {
    {xmps  2.76  0.35 vbp    vdd ps }
    {xmpsb 3.312 0.35 vbpb   ps  vdd}
}
set starving_lower {
    {xmns  0.84  0.55 vctrl  vss ns }
    {xmnf  1.1   1    vbf    ns  vss}
    {xmnsb 1.008 0.55 vctrlb vss ns }
    {xmnfb 1.44  1    vbfb   ns  vss}
}

proc place_device {device label x y flip} {
    box values 0 0 0 0
    if {$flip} {
        getcell $device v child 0 0 parent [grid $x]um [grid $y]um
    } else {
        getcell $device child 0 0 parent [grid $x]um [grid $y]um
    }
    identify $label
    select clear
}

proc mcon_at {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# met1 from a source or drain contact to a lane
proc drop {x contact lane {net ""}} {
    global reach
    if {$net ne ""} { dict lappend reach $net $x }
    mcon_at $x $contact
    set side [expr {$lane > $contact ? 1 : -1}]
    rect m1 [expr {$x - 0.115}] [expr {$contact - $side * 0.145}] [expr {$x + 0.115}] $lane
    via1 $x $lane
}

proc tap_strip {net x y0 y1} {
    set diffusion [expr {$net eq "vdd" ? "nsd" : "psd"}]
    set contact   [expr {$net eq "vdd" ? "nsc" : "psc"}]
    rect $diffusion [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
    rect li   [expr {$x - 0.085}] [expr {$y0 + 0.04}] [expr {$x + 0.085}] [expr {$y1 - 0.04}]
    rect mcon [expr {$x - 0.085}] [expr {$y0 + 0.20}] [expr {$x + 0.085}] [expr {$y1 - 0.20}]
    rect m1   [expr {$x - 0.115}] [expr {$y0 + 0.14}] [expr {$x + 0.115}] [expr {$y1 - 0.14}]
}

# Places a starving row left to right from the tap strip. Each device moves
# right until its drops to the starved node either land on the signal
# row's drops to that lane or clear their via pads, and its supply drops
# clear them. Magic closes implant
# gaps under 0.37 um in its GDS and the kit's deck asks for 0.38 um, so
# diffusions 0.615 to 0.635 um apart are stepped over.
proc starving_row {items kind y flip avoid} {
    global devices diff_gap strip_x clearance
    set placed {}
    set last_edge [expr {$strip_x + 0.205}]
    set cursor [expr {$last_edge + $diff_gap}]
    foreach item $items {
        lassign $item label w l gate left right
        set device [device $kind $w $l 0 1]
        set geometry [dict get $devices $device]
        while 1 {
            set ox [expr {$cursor - [dict get $geometry x0]}]
            set clear 1
            foreach x [list [expr {$ox + [dict get $geometry left]}] [expr {$ox + [dict get $geometry right]}]] \
                    net [list $left $right] {
                set land [expr {$net in {ps ns} ? 0.001 : -1}]
                foreach other $avoid {
                    set apart [expr {abs($x - $other)}]
                    if {$apart > $land && $apart < $clearance} { set clear 0 }
                }
            }
            set spacing [expr {$cursor - $last_edge}]
            if {$spacing >= 0.615 && $spacing < 0.635} { set clear 0 }
            if {$clear} break
            set cursor [expr {$cursor + 0.005}]
        }
        set oy [expr {$flip ? $y + [dict get $geometry base] : $y - [dict get $geometry base]}]
        lappend placed [list $label $device $ox $oy $gate $left $right]
        set last_edge [expr {$ox + [dict get $geometry x1]}]
        set cursor [expr {$last_edge + $diff_gap}]
    }
    return [list $placed $cursor]
}

set well_space 1.27
set stage_min_w [expr {ceil(([dict get $cells vcdl_dumpulse width] + $well_space) * 100.0) / 200.0}]

# device cells first, since drawing one leaves it loaded
foreach entry $stage_columns {
    device p [lindex $entry 1] 0.15 1 1
    device n [lindex $entry 5] 0.15 1 1
}
foreach item $starving_upper { device p [lindex $item 1] [lindex $item 2] 0 1 }
foreach item $starving_lower { device n [lindex $item 1] [lindex $item 2] 0 1 }
load vcdl_stage

# signal rows
set p_base  0.0
set n_top   [expr {-$gap}]
set link_y  [expr {-$gap / 2.0}]
set gate_x  [grid [expr {$strip_x + 0.205 + $diff_gap + 0.365}]]
set p_height 0
set n_height 0
set signal {}
set starved_drops {}
foreach entry $stage_columns {
    lassign $entry p_label p_w p_left p_right n_label n_w n_left n_right
    set p_device [device p $p_w 0.15 1 1]
    set n_device [device n $n_w 0.15 1 1]
    set p_geometry [dict get $devices $p_device]
    set n_geometry [dict get $devices $n_device]
    set p_oy [expr {$p_base - [dict get $p_geometry base]}]
    set n_oy [expr {$n_top + [dict get $n_geometry base]}]
    place_device $p_device $p_label $gate_x $p_oy 0
    place_device $n_device $n_label $gate_x $n_oy 1
    lappend signal [dict create x $gate_x label $p_label \
        p_left $p_left p_right $p_right n_left $n_left n_right $n_right \
        p_pad [expr {$p_oy + [dict get $p_geometry pad]}] \
        n_pad [expr {$n_oy - [dict get $n_geometry pad]}] \
        p_end [expr {$p_oy + [dict get $p_geometry high]}] \
        n_end [expr {$n_oy - [dict get $n_geometry high]}]]
    set p_height [expr {max($p_height, $p_w)}]
    set n_height [expr {max($n_height, $n_w)}]
    if {$p_label eq "xmpsw"} { lappend starved_drops [expr {$gate_x - 0.22}] }
    set gate_x [expr {$gate_x + $column}]
}
set signal_end [expr {$gate_x - $column + 0.365}]

# Lanes beyond the signal rows: a supply lane for each row with the starved
# node between them, so that no drop passes a lane it does not meet. The
# starved lanes keep 1 um from the supply lanes, since their wiring to the
# own supply shortens the long ends by charge sharing with st.
set signal_lanes [dict create \
    vdd [expr {$p_base + $p_height + $lane_gap}] \
    vss [expr {$n_top - $n_height - $lane_gap - 0.4}]]
dict set signal_lanes ps [expr {[dict get $signal_lanes vdd] + $starved_gap}]
dict set signal_lanes ns [expr {[dict get $signal_lanes vss] - $starved_gap}]
set starving_lanes [dict create \
    ps  [dict get $signal_lanes ps] \
    ns  [dict get $signal_lanes ns] \
    vdd [expr {[dict get $signal_lanes ps] + $starved_gap}] \
    vss [expr {[dict get $signal_lanes ns] - $starved_gap}]]
set upper_base [expr {[dict get $starving_lanes vdd] + $lane_gap}]
set lower_top  [expr {[dict get $starving_lanes vss] - $lane_gap}]
set reach [dict create]

# starving rows
lassign [starving_row $starving_upper p $upper_base 0 $starved_drops] upper_placed upper_end
lassign [starving_row $starving_lower n $lower_top 1 $starved_drops] lower_placed lower_end
set stage_w [expr {max($signal_end, $upper_end, $lower_end) + $margin}]
set stage_w [grid [expr {max($stage_w, $stage_min_w)}]]

# gate straps and drain straps across the gap
foreach entry $signal {
    set x [dict get $entry x]
    rect li [expr {$x - 0.165}] [dict get $entry n_pad] [expr {$x + 0.165}] [dict get $entry p_pad]
    rect poly [expr {$x - 0.165}] [expr {[dict get $entry n_pad] + 0.085}] [expr {$x + 0.165}] [expr {[dict get $entry p_pad] - 0.085}]
    if {[dict get $entry p_right] in {st m yb mid y}} {
        set drain [expr {$x + 0.22}]
        mcon_at $drain [expr {$p_base + 0.145}]
        mcon_at $drain [expr {$n_top - 0.145}]
        rect m1 [expr {$drain - 0.115}] [expr {$n_top - 0.29}] [expr {$drain + 0.115}] [expr {$p_base + 0.29}]
    }
}

# links from a drain strap to the next gates; m passes the keeper gates
# on its way to the output inverter
foreach {from to} {0 1 1 3 3 4 4 5} {
    set drain [expr {[dict get [lindex $signal $from] x] + 0.22}]
    set gate  [dict get [lindex $signal $to] x]
    rect m1 [expr {$drain - 0.115}] [expr {$link_y - 0.145}] [expr {$drain + 0.345}] [expr {$link_y + 0.145}]
    mcon_at [expr {$drain + 0.2}] $link_y
    rect li [expr {$drain + 0.115}] [expr {$link_y - 0.085}] [expr {$gate + 0.085}] [expr {$link_y + 0.085}]
}

# stage input from the left edge, stage output to the right edge
set switch_x [dict get [lindex $signal 0] x]
set input_x  [expr {$switch_x - 0.45}]
rect m2 0 [expr {$link_y - $track_w / 2}] $input_x [expr {$link_y + $track_w / 2}]
via1 $input_x $link_y
mcon_at $input_x $link_y
rect li [expr {$input_x - 0.085}] [expr {$link_y - 0.085}] $switch_x [expr {$link_y + 0.085}]
set output_x [expr {[dict get [lindex $signal 3] x] + 0.22}]
via1 $output_x $link_y
rect m2 $output_x [expr {$link_y - $track_w / 2}] $stage_w [expr {$link_y + $track_w / 2}]

# buffer output, down from its NMOS drain to a via stack for met4
set buffer [lindex $signal 5]
set buffer_x [expr {[dict get [lindex $signal 4] x] - 0.6}]
set buffer_out_x [expr {[dict get $buffer x] + 0.22}]
set buffer_out_y [expr {([dict get $buffer n_end] + [dict get $signal_lanes vss]) / 2.0}]
drop $buffer_out_x [expr {[dict get $buffer n_end] + 0.145}] $buffer_out_y
via23 $buffer_out_x $buffer_out_y

# signal rows to their lanes
foreach entry $signal {
    set x [dict get $entry x]
    set keeper [expr {[dict get $entry label] eq "xmkp"}]
    foreach side {left right} offset {-0.22 0.22} {
        set p_net [dict get $entry p_$side]
        set n_net [dict get $entry n_$side]
        if {$keeper && $p_net in {ps ns}} continue
        if {[dict exists $signal_lanes $p_net]} {
            drop [expr {$x + $offset}] [expr {[dict get $entry p_end] - 0.145}] [dict get $signal_lanes $p_net] $p_net
        }
        if {[dict exists $signal_lanes $n_net]} {
            drop [expr {$x + $offset}] [expr {[dict get $entry n_end] + 0.145}] [dict get $signal_lanes $n_net] $n_net
        }
    }
}

# Each keeper meets its switch on a short met2 jumper inside the row
# rather than on its own drop to the lane, which would add 2 to 5 um of
# met1 beside the supply drops to the starved node.
set keeper_x [dict get [lindex $signal 2] x]
foreach y [list [expr {$p_base + 0.42}] [expr {$n_top - 0.42}]] {
    foreach x [list [expr {$switch_x - 0.22}] [expr {$keeper_x + 0.22}]] {
        mcon_at $x $y
        via1 $x $y
    }
    rect m2 [expr {$switch_x - 0.22}] [expr {$y - $track_w / 2}] [expr {$keeper_x + 0.22}] [expr {$y + $track_w / 2}]
}

# starving rows, drops to the lanes and gates to the bias tracks
set upper_top $upper_base
set lower_bottom $lower_top
foreach row [list $upper_placed $lower_placed] flip {0 1} {
    foreach item $row {
        lassign $item label device ox oy
        set geometry [dict get $devices $device]
        set side [expr {$flip ? -1 : 1}]
        set top [expr {$oy + $side * [dict get $geometry top]}]
        if {$flip} {
            set lower_bottom [expr {min($lower_bottom, $top)}]
        } else {
            set upper_top [expr {max($upper_top, $top)}]
        }
    }
}
set bias [dict create]
foreach net {vbp vbpb} k {0 1} {
    dict set bias $net [expr {$upper_top + 0.8 + $k * $pitch}]
}
foreach net {vctrl vbf vctrlb vbfb} k {0 1 2 3} {
    dict set bias $net [expr {$lower_bottom - 0.8 - $k * $pitch}]
}
foreach row [list $upper_placed $lower_placed] flip {0 1} inner [list $upper_base $lower_top] {
    set side [expr {$flip ? -1 : 1}]
    set paired {}
    foreach item $row {
        lassign $item label device ox oy gate left right
        set geometry [dict get $devices $device]
        place_device $device $label $ox $oy $flip
        set contact [expr {$inner + $side * 0.145}]
        foreach net [list $left $right] offset [list [dict get $geometry left] [dict get $geometry right]] {
            set x [expr {$ox + $offset}]
            if {$net in {ps ns} && $net eq [lindex $paired 0]} {
                rect li [expr {[lindex $paired 1] - 0.085}] [expr {$contact - 0.085}] [expr {$x + 0.085}] [expr {$contact + 0.085}]
            } else {
                drop $x $contact [dict get $starving_lanes $net] $net
            }
            set paired [list $net $x]
        }
        set gate_x [expr {$ox + [dict get $geometry gate]}]
        set pad [expr {$oy + $side * [dict get $geometry pad]}]
        rect m1 [expr {$gate_x - 0.115}] [dict get $bias $gate] [expr {$gate_x + 0.115}] $pad
        via1 $gate_x [dict get $bias $gate]
    }
}

# tap strips through both rows of each well
set upper_w 0
foreach item $starving_upper { set upper_w [expr {max($upper_w, [lindex $item 1])}] }
set lower_w 0
foreach item $starving_lower { set lower_w [expr {max($lower_w, [lindex $item 1])}] }
tap_strip vdd $strip_x $p_base [expr {$upper_base + $upper_w}]
tap_strip vss $strip_x [expr {$lower_top - $lower_w}] $n_top
foreach lanes [list $signal_lanes $starving_lanes] {
    via1 $strip_x [dict get $lanes vdd]
    via1 $strip_x [dict get $lanes vss]
}

# lanes and bias tracks
foreach lanes [list $signal_lanes $starving_lanes] {
    foreach net {vdd vss} {
        set y [dict get $lanes $net]
        rect m2 0 [expr {$y - $track_w / 2}] $stage_w [expr {$y + $track_w / 2}]
    }
}
foreach net {ps ns} {
    set y [dict get $signal_lanes $net]
    set xs [dict get $reach $net]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - $track_w / 2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + $track_w / 2}]
}
dict for {net y} $bias {
    rect m2 0 [expr {$y - $track_w / 2}] $stage_w [expr {$y + $track_w / 2}]
}

# one well over both PMOS rows
rect nwell 0 [expr {$p_base - 0.55}] $stage_w [expr {$upper_top - 0.05}]

dict set cells vcdl_stage [dict create width $stage_w \
    top [expr {[dict get $bias vbpb] + 0.4}] bottom [expr {[dict get $bias vbfb] - 0.4}] \
    tracks [dict merge $signal_lanes [dict create yb $link_y a $link_y]] outer $bias \
    buffer_x $buffer_x buffer_w [expr {$buffer_out_x + $ext_inset - $buffer_x}] \
    buffer_out [list $buffer_out_x $buffer_out_y] \
    shield [list [dict get $starving_lanes vss] [expr {[dict get $bias vbfb] - 0.4}]]]

# ----------------------------------------------------------------------------
# Head
# ----------------------------------------------------------------------------

# Control inverters, preset switch, bias, the rate pass gates with their
# decoupling, and the input inverter. The head sits head_y above the stages
# so that its nin track meets the stage input line; supplies and bias nets
# climb to the stage's lanes and bias tracks at the right edge.
set head_y [expr {[dict get $cells vcdl_stage tracks a] + 1.38}]
set head_bridges {}
dict for {net y} [dict merge [dict get $cells vcdl_stage outer] [dict get $cells vcdl_stage tracks]] {
    if {$net in {vdd vss vbp vbpb vctrl vbf vctrlb vbfb}} {
        lappend head_bridges [list $net [expr {$y - $head_y}]]
    }
}
cell vcdl_head {vdd vctrl vbf nin vbp vctrlb vss vbfb vbpb in rate rateb preset presetb pmid} \
    {vdd LR vss LR vctrl L nin R in L rate L preset L} \
    {{nin R}} {
        {xrinv_xmp   p 0.84 0.15 vdd    rate    rateb}
        {xpinv_xmp   p 0.84 0.15 vdd    preset  presetb}
        {xmpre1      p 8    0.15 vdd    presetb pmid}
        {xmpre2      p 8    0.15 pmid   presetb vctrl}
        {xbias_xmrp  p 2.5  0.35 vdd    vbp     vbp}
        {xbias_xmcbp p 8    5    vdd    vbp     vdd}
        {xbias_xmcbp p 8    5    vdd    vbp     vdd}
        {xbias_xmcbp p 8    5    vdd    vbp     vdd}
        {xmgcp       p 3    0.15 vctrl  rateb   vctrlb}
        {xmgfp       p 3    0.15 vbf    rateb   vbfb}
        {xmgpp       p 3    0.15 vbp    rateb   vbpb}
        {xmgpo       p 0.42 0.15 vdd    rate    vbpb}
        {xmcbpb      p 6    5    vdd    vbpb    vdd}
        {xmleadp     p 5    0.15 vdd    in      nin}
    } {
        {xrinv_xmn   n 0.42 0.15 vss    rate    rateb}
        {xpinv_xmn   n 0.42 0.15 vss    preset  presetb}
        {xbias_xrref r 0.35 10.05 vdd   ""      vbf}
        {xbias_xmref n 1    1    vss    vbf     vbf}
        {xbias_xmcbf n 8    5    vss    vbf     vss}
        {xbias_xmcbf n 8    5    vss    vbf     vss}
        {xbias_xmcbf n 8    5    vss    vbf     vss}
        {xbias_xmrn  n 0.84 0.55 vss    vctrl   vbp}
        {xbias_xmrf  n 1.1  1    vss    vbf     vbp}
        {xmgcn       n 1.5  0.15 vctrl  rate    vctrlb}
        {xmgco       n 0.42 0.15 vss    rateb   vctrlb}
        {xmccb       n 5    5    vss    vctrlb  vss}
        {xmgfn       n 1.5  0.15 vbf    rate    vbfb}
        {xmgfo       n 0.42 0.15 vss    rateb   vbfb}
        {xmcbfb      n 6    5    vss    vbfb    vss}
        {xmgpn       n 1.5  0.15 vbp    rate    vbpb}
        {xmleadn     n 2.1  0.15 vss    in      nin}
    } {} {} $head_bridges

# ----------------------------------------------------------------------------
# Delay line
# ----------------------------------------------------------------------------

# Ten equal stages abut in one row: the input stage, the eight stages and
# the ninth stage's load. Each stage cell carries the buffer on its output,
# real on even outputs and dummy on odd ones; under each real tap sits its
# stand-in load. Taps leave on met4 at the bottom edge, away from vctrl,
# which runs along the starving NMOS with three bias tracks below it.
load vcdl

set head_w  [dict get $cells vcdl_head width]
set stage_w [dict get $cells vcdl_stage width]

proc place {cell x y name} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    select clear
}

proc track {cell net} {
    global cells
    return [dict get $cells $cell tracks $net]
}

proc m4_line {x y0 y1} {
    rect m4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# stage row
place vcdl_head 0 $head_y xhead
for {set i 0} {$i < 10} {incr i} {
    place vcdl_stage [expr {$head_w + $i * $stage_w}] 0 xs$i
}
set stage_row_bottom [dict get $cells vcdl_stage bottom]
set stage_row_top [expr {max([dict get $cells vcdl_head top] + $head_y, [dict get $cells vcdl_stage top])}]
set right_end [expr {$head_w + 10 * $stage_w}]

# Buffers: the dummy on nin in its own cell under the head's right end,
# then the one in each stage, whose output stands ext_inset inside the
# right edge of its span.
set dumin_x [expr {$head_w - 2 * $ext_inset}]
set tap_y [expr {$stage_row_bottom - $row_gap - [dict get $cells vcdl_tap top]}]
place vcdl_tap $dumin_x $tap_y xdumin
m4_line [expr {$head_w - $ext_inset}] [expr {$tap_y + [track vcdl_tap a]}] [expr {[track vcdl_head nin] + $head_y}]
set tap_row_bottom [expr {$tap_y + [dict get $cells vcdl_tap bottom]}]
set tap_w [dict get $cells vcdl_stage buffer_w]
set tap_x [list $dumin_x]
for {set i 0} {$i < 10} {incr i} {
    lappend tap_x [expr {$head_w + $i * $stage_w + [dict get $cells vcdl_stage buffer_x]}]
}
set tap_out_y [lindex [dict get $cells vcdl_stage buffer_out] 1]

# stand-in load row
set load_top [expr {max([dict get $cells vcdl_dumpfd top], [dict get $cells vcdl_dumpulse top])}]
set load_y [expr {$tap_row_bottom - $row_gap - $load_top}]
set load_bottom [expr {$load_y + min([dict get $cells vcdl_dumpfd bottom], [dict get $cells vcdl_dumpulse bottom])}]
set bottom_edge [expr {$load_bottom - 1.0}]
set loads {vcdl_dumpulse xdpul0 vcdl_dumpfd xdpfd1 vcdl_dumpfd xdpfd2 vcdl_dumpfd xdpfd3 "" ""}
set load_end 0
foreach {cell name} $loads k {0 1 2 3 4} {
    set out_x [expr {[lindex $tap_x [expr {2 * $k + 1}]] + $tap_w - $ext_inset}]
    if {$cell ne ""} {
        set x [expr {$out_x - $ext_inset}]
        place $cell $x $load_y $name
        set load_end [expr {max($load_end, $x + [dict get $cells $cell width])}]
    }
    m4_line $out_x $tap_out_y $bottom_edge
    port_label tap$k m4 $out_x [expr {$bottom_edge + 0.3}] [expr {4 + $k}]
}

# Each tap line crosses the bias tracks over a met3 strip tied to the
# starving row's vss lane, which keeps its edges off vctrl.
lassign [dict get $cells vcdl_stage shield] shield_top shield_bottom
for {set k 0} {$k < 5} {incr k} {
    set x [expr {[lindex $tap_x [expr {2 * $k + 1}]] + $tap_w - $ext_inset}]
    rect m3 [expr {$x - 0.4}] $shield_bottom [expr {$x + 0.4}] [expr {$shield_top + 0.19}]
    via2 $x $shield_top
}

# Supplies: a met2 line along each row to two met4 straps at the right
# edge. The straps stand right of the line so that the tap and load rows'
# lines pass under stages only, never under the head's deep bias devices.
set tap_end [expr {$dumin_x + [dict get $cells vcdl_tap width]}]
set vdd_x [expr {max($right_end, $tap_end, $load_end) + 1.5}]
set vss_x [expr {$vdd_x + 1.4}]
foreach {row_y row_start row_end row_cell} [list 0 $head_w $right_end vcdl_stage \
        $tap_y $dumin_x $tap_end vcdl_tap \
        $load_y [expr {[lindex $tap_x 1] + $tap_w - 2 * $ext_inset}] $load_end vcdl_dumpfd] {
    set y_vdd [expr {$row_y + [track $row_cell vdd]}]
    set y_vss [expr {$row_y + [track $row_cell vss]}]
    rect m2 $row_start [expr {$y_vdd - $track_w / 2}] [expr {$vdd_x + 0.3}] [expr {$y_vdd + $track_w / 2}]
    rect m2 $row_start [expr {$y_vss - $track_w / 2}] [expr {$vss_x + 0.3}] [expr {$y_vss + $track_w / 2}]
    via23 $vdd_x $y_vdd
    via23 $vss_x $y_vss
}
rect m4 [expr {$vdd_x - 0.5}] $bottom_edge [expr {$vdd_x + 0.5}] $stage_row_top
rect m4 [expr {$vss_x - 0.5}] $bottom_edge [expr {$vss_x + 0.5}] $stage_row_top
port_label vdd m4 $vdd_x [expr {$stage_row_top - 0.5}] 9
port_label vss m4 $vss_x [expr {$stage_row_top - 0.5}] 10

# control inputs on met2 stubs at the left edge
foreach net {in rate vctrl preset} index {0 1 2 3} {
    set y [expr {[track vcdl_head $net] + $head_y}]
    rect m2 -5.0 [expr {$y - $track_w / 2}] 0.5 [expr {$y + $track_w / 2}]
    port_label $net m2 -4.7 $y $index
}

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

select top cell
puts "vcdl: [lrange [bbox_um] 0 end] um"
writeall force
gds write vcdl.gds
quit -noprompt
