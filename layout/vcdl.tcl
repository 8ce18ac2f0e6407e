# ============================================================================
# vcdl.tcl    Magic layout of the current-starved delay line
# ============================================================================

# Every cell is a row of PMOS above a channel of horizontal met2 tracks and
# a row of NMOS below it, the NMOS drawn upside down. Each device carries
# its own guard ring, which ties its well or the substrate. Sources and
# drains drop to their tracks on met1, gates jog aside on met2 and drop on
# met3, and the rows are joined on met4.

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

set pitch      0.66      ;# track pitch
set track_w    0.32      ;# track width
set ring_gap   1.30      ;# guard ring to guard ring, centre lines
set gate_col   0.65      ;# gate drop right of its ring
set margin     2.00      ;# cell edge to the first and last ring
set ext_inset  0.60      ;# row link from the cell edge
set row_gap    2.50      ;# clear space between rows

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

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# One cell for each kind and size, drawn by the kit's generator with the
# gate contact on top only and the ring's left side strapped on met1.
set devices [dict create]

proc bbox_um {} {
    set values {}
    foreach value [select bbox] { lappend values [magic::i2u $value] }
    return $values
}

proc device {kind w l} {
    global devices
    set name [string map {. p} "vcdl_${kind}_w${w}_l${l}"]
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
        set parameters [dict merge [${generator}_defaults] \
            [list w $w l $l nx 16 snake 1 viagl 100]]
    } else {
        set parameters [dict merge [${generator}_defaults] \
            [list w $w l $l nf 1 m 1 botc 0 topc 1 viagl 100]]
    }
    ${generator}_draw $parameters
    lassign [property FIXED_BBOX] rx0 ry0 rx1 ry1
    set ring [list [magic::i2u $rx0] [magic::i2u $ry0] [magic::i2u $rx1] [magic::i2u $ry1]]

    if {$kind eq "r"} {
        # met1 on both end contacts, which the generator leaves on li
        set y0 [lindex $ring 1]
        box values [grid [lindex $ring 0]]um [grid $y0]um [grid [lindex $ring 2]]um [grid [expr {$y0 + 3.0}]]um
        select area xpc
        lassign [bbox_um] cx0 cy0 cx1 cy1
        select clear
        set left  [expr {$cx0 + 0.175}]
        set right [expr {$cx1 - 0.175}]
        foreach x [list $left $right] {
            rect mcon [expr {$x - 0.085}] [expr {$cy0 + 0.10}] [expr {$x + 0.085}] [expr {$cy1 - 0.10}]
            rect m1   [expr {$x - 0.115}] [expr {$cy0 + 0.04}] [expr {$x + 0.115}] [expr {$cy1 - 0.04}]
        }
        dict set devices $name [dict create kind r ring $ring left $left right $right \
            terminal_low $cy0 terminal_high $cy1]
    } else {
        lassign $ring x0 y0 x1 y1
        box values [grid $x0]um [grid $y0]um [grid $x1]um [grid $y1]um
        select area $gate_layer
        lassign [bbox_um] gx0 gy0 gx1 gy1
        select clear
        set centre [expr {($gx0 + $gx1) / 2.0}]
        set offset [expr {$l / 2.0 + 0.145}]
        dict set devices $name [dict create kind $kind ring $ring \
            left [expr {$centre - $offset}] right [expr {$centre + $offset}] gate $centre \
            terminal_low $gy0 terminal_high $gy1 pad [expr {$gy1 + $pad_offset}]]
    }
    return $name
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

set cells [dict create]

# Drops of a placed device, in the cell, as rectangles {layer x0 y0 x1 y1}
# with their nets; upper is 1 for the PMOS row, 0 for the flipped NMOS row.
proc device_drops {geometry ox oy upper left gate right body tracks} {
    global gate_col
    set drops {}
    lassign [dict get $geometry ring] rx0 ry0 rx1 ry1
    if {$upper} {
        set inner [expr {$oy + [dict get $geometry terminal_low]}]
        set ring_inner [expr {$oy + $ry0}]
        set ring_outer [expr {$oy + $ry1}]
        set side -1
    } else {
        set inner [expr {$oy - [dict get $geometry terminal_low]}]
        set ring_inner [expr {$oy - $ry0}]
        set ring_outer [expr {$oy - $ry1}]
        set side 1
    }
    foreach {net x} [list $left [expr {$ox + [dict get $geometry left]}] \
                          $right [expr {$ox + [dict get $geometry right]}]] {
        set ty [dict get $tracks $net]
        lappend drops [list m1 $net $x $ty [expr {$inner - $side * 0.10}] sd]
    }
    set ty [dict get $tracks $body]
    lappend drops [list m1 $body [expr {$ox + $rx0}] $ty [expr {$ring_inner - $side * 0.30}] body]
    if {$gate ne ""} {
        set ty [dict get $tracks $gate]
        if {$upper} {
            set pad [expr {$oy + [dict get $geometry pad]}]
            set jog [expr {$ring_outer + 0.60}]
        } else {
            set pad [expr {$oy - [dict get $geometry pad]}]
            set jog [expr {$ring_outer - 0.60}]
        }
        set column [expr {$ox + $rx1 + $gate_col}]
        lappend drops [list m3 $gate $column $ty $jog gate [expr {$ox + [dict get $geometry gate]}] $pad]
    }
    return $drops
}

# Two drops clash when their pads and wires come nearer than the metal's
# spacing with their spans in y overlapping.
proc clash {a b} {
    lassign $a layer_a net_a xa ya0 ya1
    lassign $b layer_b net_b xb yb0 yb1
    if {$layer_a ne $layer_b} { return 0 }
    set reach [expr {$layer_a eq "m1" ? 0.42 : 0.75}]
    if {abs($xa - $xb) >= $reach} { return 0 }
    set a0 [expr {min($ya0, $ya1) - 0.5}]
    set a1 [expr {max($ya0, $ya1) + 0.5}]
    set b0 [expr {min($yb0, $yb1)}]
    set b1 [expr {max($yb0, $yb1)}]
    return [expr {$b1 > $a0 && $b0 < $a1}]
}

# name: the cell; order: nets from the top track down; spans: nets that
# reach the left (L), right (R) or both (LR) cell edges; links: {net side}
# for met4 links to other rows; upper and lower: devices as
# {label kind w l left gate right}, left to right.
proc cell {name order spans links upper lower {min_width 0}} {
    global pitch track_w ring_gap gate_col margin ext_inset cells devices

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

    foreach row [list $upper $lower] {
        foreach item $row {
            lassign $item label kind w l
            device $kind $w $l
        }
    }
    load $name

    # PMOS row, ring bottoms on one line
    set drops {}
    set placed {}
    set cursor $margin
    set top_extent 0.9
    foreach item $upper {
        lassign $item label kind w l left gate right
        set device [device $kind $w $l]
        set geometry [dict get $devices $device]
        lassign [dict get $geometry ring] rx0 ry0 rx1 ry1
        set ox [expr {$cursor - $rx0}]
        set oy [expr {0.9 - $ry0}]
        lappend placed [list $label $device $ox $oy N]
        set drops [concat $drops [device_drops $geometry $ox $oy 1 $left $gate $right vdd $tracks]]
        set cursor [expr {$ox + $rx1 + $ring_gap}]
        set top_extent [expr {max($top_extent, $oy + $ry1 + 0.9)}]
    }
    set upper_end [expr {$cursor - $ring_gap}]
    set upper_drops $drops

    # NMOS row, flipped, each moved right until its drops clear the PMOS ones
    set cursor $margin
    set bottom_extent [expr {$bottom_track - 0.9}]
    foreach item $lower {
        lassign $item label kind w l left gate right
        set device [device $kind $w $l]
        set geometry [dict get $devices $device]
        lassign [dict get $geometry ring] rx0 ry0 rx1 ry1
        set body vss
        while 1 {
            set ox [expr {$cursor - $rx0}]
            set oy [expr {$bottom_track - 0.9 + $ry0}]
            set own [device_drops $geometry $ox $oy 0 $left $gate $right $body $tracks]
            set free 1
            foreach a $own {
                foreach b $upper_drops {
                    if {[clash $a $b] || [clash $b $a]} { set free 0; break }
                }
                if {!$free} break
            }
            if {$free} break
            set cursor [expr {$cursor + 0.05}]
        }
        lappend placed [list $label $device $ox $oy V]
        set drops [concat $drops $own]
        set cursor [expr {$ox + $rx1 + $ring_gap}]
        set bottom_extent [expr {min($bottom_extent, $oy - $ry1 - 0.9)}]
    }
    set lower_end [expr {$cursor - $ring_gap}]
    set width [expr {max($upper_end, $lower_end) + $margin}]
    set width [expr {max($width, $min_width)}]

    # devices
    foreach item $placed {
        lassign $item label device ox oy orientation
        box values 0 0 0 0
        if {$orientation eq "N"} {
            getcell $device child 0 0 parent [grid $ox]um [grid $oy]um
        } else {
            getcell $device v child 0 0 parent [grid $ox]um [grid $oy]um
        }
        identify $label
        select clear
    }

    # drops and gate jogs
    set reach [dict create]
    foreach drop $drops {
        lassign $drop layer net x ty y kind gate_x pad
        dict lappend reach $net $x
        if {$layer eq "m1"} {
            rect m1 [expr {$x - 0.115}] $ty [expr {$x + 0.115}] $y
            via1 $x $ty
        } else {
            rect m1 [expr {$gate_x - 0.115}] $pad [expr {$gate_x + 0.115}] $y
            via1 $gate_x $y
            rect m2 $gate_x [expr {$y - 0.13}] $x [expr {$y + 0.13}]
            via2 $x $y
            rect m3 [expr {$x - 0.17}] $ty [expr {$x + 0.17}] $y
            via2 $x $ty
        }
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

    # tracks
    foreach net $nets {
        set ty [dict get $tracks $net]
        set xs [expr {[dict exists $reach $net] ? [dict get $reach $net] : {}}]
        set span [expr {[dict exists $spans $net] ? [dict get $spans $net] : ""}]
        if {[llength $xs] == 0 && $span eq ""} { error "$name: net $net has no track use" }
        set x0 [expr {[llength $xs] ? [tcl::mathfunc::min {*}$xs] - 0.2 : 0}]
        set x1 [expr {[llength $xs] ? [tcl::mathfunc::max {*}$xs] + 0.2 : $width}]
        if {[string match *L* $span]} { set x0 0 }
        if {[string match *R* $span]} { set x1 $width }
        rect m2 $x0 [expr {$ty - $track_w / 2}] $x1 [expr {$ty + $track_w / 2}]
    }

    # one well over the PMOS row
    if {[llength $upper]} {
        rect nwell 0 0.55 $width [expr {$top_extent - 0.3}]
    }

    dict set cells $name [dict create width $width top $top_extent bottom $bottom_extent \
        tracks $tracks links $link_points]
    return $name
}

# ----------------------------------------------------------------------------
# Subcircuits
# ----------------------------------------------------------------------------

set supply_tracks {vdd vss}
set bias_tracks   {vctrl vbf vbp vctrlb vbfb vbpb}

# delay stage with its starved inverter; a and yb share one track and meet
# the next stage's at the cell edge
cell vcdl_stage [concat $supply_tracks $bias_tracks {a/yb st ps ns m}] \
    {vdd LR vss LR vctrl LR vbf LR vbp LR vctrlb LR vbfb LR vbpb LR a L yb R} \
    {{yb R}} {
        {xmpsw  p 1.4   0.15 ps  a     st}
        {xmps   p 1.38  0.35 vdd vbp   ps}
        {xmpsb  p 1.656 0.35 vdd vbpb  ps}
        {xmkp   p 0.42  0.15 vdd m     ps}
        {xmtp   p 1     0.15 vdd st    m}
        {xmop   p 2     0.15 vdd m     yb}
    } {
        {xmnsw  n 0.6   0.15 ns  a      st}
        {xmns   n 0.42  0.55 vss vctrl  ns}
        {xmnf   n 0.75  1    vss vbf    ns}
        {xmnsb  n 0.504 0.55 vss vctrlb ns}
        {xmnfb  n 0.9   1    vss vbfb   ns}
        {xmkn   n 0.42  0.15 vss m      ns}
        {xmtn   n 0.42  0.15 vss st     m}
        {xmon   n 0.84  0.15 vss m      yb}
    }

# tap buffer, also the dummy buffer on every other stage output
cell vcdl_tap {vdd vss a mid y} {vdd LR vss LR} {{a L} {y R}} {
        {xm1p p 0.84 0.15 vdd a   mid}
        {xm2p p 2.52 0.15 vdd mid y}
    } {
        {xm1n n 0.42 0.15 vss a   mid}
        {xm2n n 1.26 0.15 vss mid y}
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

# Head of the line: control inverters, preset switch, bias, the rate pass
# gates with their decoupling, and the input inverter. The bias tracks sit
# at the same heights as in the stages and run on through the stage row.
cell vcdl_head [concat $supply_tracks $bias_tracks {nin in rate rateb preset presetb pmid}] \
    {vdd LR vss LR vctrl LR vbf R vbp R vctrlb R vbfb R vbpb R nin R in L rate L preset L} \
    {{nin R}} {
        {xrinv_xmp  p 0.84 0.15 vdd    rate    rateb}
        {xpinv_xmp  p 0.84 0.15 vdd    preset  presetb}
        {xmpre1     p 8    0.15 vdd    presetb pmid}
        {xmpre2     p 8    0.15 pmid   presetb vctrl}
        {xbias_xmrp p 1.25 0.35 vdd    vbp     vbp}
        {xbias_xmcbp p 4   4    vdd    vbp     vdd}
        {xmgcp      p 3    0.15 vctrl  rateb   vctrlb}
        {xmgfp      p 3    0.15 vbf    rateb   vbfb}
        {xmgpp      p 3    0.15 vbp    rateb   vbpb}
        {xmgpo      p 0.42 0.15 vdd    rate    vbpb}
        {xmcbpb     p 6    5    vdd    vbpb    vdd}
        {xmleadp    p 2    0.15 vdd    in      nin}
    } {
        {xrinv_xmn  n 0.42 0.15 vss    rate    rateb}
        {xpinv_xmn  n 0.42 0.15 vss    preset  presetb}
        {xbias_xrref r 0.35 10.05 vdd ""      vbf}
        {xbias_xmref n 1   1    vss    vbf     vbf}
        {xbias_xmcbf n 4   4    vss    vbf     vss}
        {xbias_xmrn n 0.42 0.55 vss    vctrl   vbp}
        {xbias_xmrf n 0.75 1    vss    vbf     vbp}
        {xmgcn      n 1.5  0.15 vctrl  rate    vctrlb}
        {xmgco      n 0.42 0.15 vss    rateb   vctrlb}
        {xmccb      n 5    5    vss    vctrlb  vss}
        {xmgfn      n 1.5  0.15 vbf    rate    vbfb}
        {xmgfo      n 0.42 0.15 vss    rateb   vbfb}
        {xmcbfb     n 6    5    vss    vbfb    vss}
        {xmgpn      n 1.5  0.15 vbp    rate    vbpb}
        {xmleadn    n 0.84 0.15 vss    in      nin}
    }

# ----------------------------------------------------------------------------
# Delay line
# ----------------------------------------------------------------------------

# Ten equal stages abut in one row: the input stage, the eight stages and
# the ninth stage's load. Under each stage output sits its tap buffer, real
# on even outputs and dummy on odd ones, and under each real tap its
# stand-in load. Taps leave on met4 at the bottom edge, away from vctrl,
# which runs in the stage row between vss and vbf.
load vcdl

set head_w  [dict get $cells vcdl_head width]
set stage_w [dict get $cells vcdl_stage width]
set tap_w   [dict get $cells vcdl_tap width]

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

proc link {cell net} {
    global cells
    return [dict get $cells $cell links $net]
}

proc m4_line {x y0 y1} {
    rect m4 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# stage row
place vcdl_head 0 0 xhead
set stage_row_bottom [dict get $cells vcdl_head bottom]
for {set i 0} {$i < 10} {incr i} {
    place vcdl_stage [expr {$head_w + $i * $stage_w}] 0 xs$i
}
set stage_row_bottom [expr {min($stage_row_bottom, [dict get $cells vcdl_stage bottom])}]
set stage_row_top [expr {max([dict get $cells vcdl_head top], [dict get $cells vcdl_stage top])}]
set right_end [expr {$head_w + 10 * $stage_w}]

# tap row
set tap_y [expr {$stage_row_bottom - $row_gap - [dict get $cells vcdl_tap top]}]
set tap_in_y  [expr {$tap_y + [track vcdl_tap a]}]
set tap_out_y [expr {$tap_y + [track vcdl_tap y]}]
set tap_x [list [expr {$head_w - 2 * $ext_inset}]]
for {set i 0} {$i < 10} {incr i} {
    lappend tap_x [expr {$head_w + ($i + 1) * $stage_w - 2 * $ext_inset}]
}
set tap_names {xdumin xbuf0 xdum1 xbuf1 xdum3 xbuf2 xdum5 xbuf3 xdum7 xbuf4 xdumend}
foreach x $tap_x name $tap_names {
    place vcdl_tap $x $tap_y $name
    m4_line [expr {$x + $ext_inset}] $tap_in_y 0
}
m4_line [expr {$head_w - $ext_inset}] $tap_in_y [track vcdl_head nin]
set tap_row_bottom [expr {$tap_y + [dict get $cells vcdl_tap bottom]}]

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

# supplies: a met2 line along each row to two met4 straps at the left edge
set vdd_x -3.2
set vss_x -1.8
foreach {row_y row_end} [list 0 $right_end $tap_y [expr {[lindex $tap_x end] + $tap_w}] $load_y $load_end] {
    set y_vdd [expr {$row_y + [track vcdl_tap vdd]}]
    set y_vss [expr {$row_y + [track vcdl_tap vss]}]
    rect m2 [expr {$vdd_x - 0.3}] [expr {$y_vdd - $track_w / 2}] $row_end [expr {$y_vdd + $track_w / 2}]
    rect m2 [expr {$vss_x - 0.3}] [expr {$y_vss - $track_w / 2}] $row_end [expr {$y_vss + $track_w / 2}]
    via23 $vdd_x $y_vdd
    via23 $vss_x $y_vss
}
rect m4 [expr {$vdd_x - 0.5}] $bottom_edge [expr {$vdd_x + 0.5}] $stage_row_top
rect m4 [expr {$vss_x - 0.5}] $bottom_edge [expr {$vss_x + 0.5}] $stage_row_top
port_label vdd m4 $vdd_x [expr {$stage_row_top - 0.5}] 9
port_label vss m4 $vss_x [expr {$stage_row_top - 0.5}] 10

# control inputs on met2 stubs at the left edge
foreach net {in rate vctrl preset} index {0 1 2 3} {
    set y [track vcdl_head $net]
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
