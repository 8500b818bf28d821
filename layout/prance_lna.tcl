# ----------------------------------------------------------------------
# prance_lna.tcl  --  Prance LNA core layout, Magic batch script
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/prance_lna.tcl

# ======================================================================
#  Drawing primitives
# ======================================================================

# Coordinates are um, rounded to the 5 nm grid.
proc grid_um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid_um [expr {min($x1, $x2)}]] [grid_um [expr {min($y1, $y2)}]] \
        [grid_um [expr {max($x1, $x2)}]] [grid_um [expr {max($y1, $y2)}]]
    paint $layer
}

# Wires of the given width centred on x (vertical) or on y (horizontal)
proc vwire {layer x width y1 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc hwire {layer y width x1 x2} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Label without a port
proc tag {name layer x1 y1 x2 y2} {
    box [grid_um $x1] [grid_um $y1] [grid_um $x2] [grid_um $y2]
    label $name FreeSans 0.4um 0 0 0 c $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    tag $name $layer $x1 $y1 $x2 $y2
    port make
}

# Metals and cuts from li up, for the via stacks
set metal_stack {locali viali metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5}
set default_cut {viali 0.17 via1 0.26 via2 0.4 via3 0.4 via4 0.8}

# Stack of vias from metal LOWER up to metal UPPER centred on (x, y).
# PAD and CUT are a width, or a width and a height, and CUT defaults to
# the usual size of each cut layer. Every metal gets PAD except UPPER,
# which gets TOP_PAD when given.
proc via {lower upper x y {pad 0.7} {cut ""} {top_pad ""}} {
    global metal_stack default_cut
    set first [lsearch $metal_stack $lower]
    set last  [lsearch $metal_stack $upper]
    if {$first < 0 || $last <= $first} {error "no via stack from $lower to $upper"}
    for {set index $first} {$index <= $last} {incr index 2} {
        set size $pad
        if {$index == $last && $top_pad ne ""} {set size $top_pad}
        centred_rect [lindex $metal_stack $index] $x $y $size
    }
    for {set index [expr {$first + 1}]} {$index < $last} {incr index 2} {
        set layer [lindex $metal_stack $index]
        set size $cut
        if {$size eq ""} {set size [dict get $default_cut $layer]}
        centred_rect $layer $x $y $size
    }
}

# Rectangle of SIZE (a width, or a width and a height) centred on (x, y)
proc centred_rect {layer x y size} {
    set half_w [expr {[lindex $size 0] / 2.0}]
    set half_h [expr {[lindex $size end] / 2.0}]
    rect $layer [expr {$x - $half_w}] [expr {$y - $half_h}] \
        [expr {$x + $half_w}] [expr {$y + $half_h}]
}

# Metals LOWER to UPPER over a rectangle, with the cuts inset by INSET
proc via_array {lower upper x1 y1 x2 y2 {inset 0.1}} {
    global metal_stack
    set first [lsearch $metal_stack $lower]
    set last  [lsearch $metal_stack $upper]
    if {$first < 0 || $last <= $first} {error "no via stack from $lower to $upper"}
    for {set index $first} {$index <= $last} {incr index 2} {
        rect [lindex $metal_stack $index] $x1 $y1 $x2 $y2
    }
    for {set index [expr {$first + 1}]} {$index < $last} {incr index 2} {
        rect [lindex $metal_stack $index] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
}

# x of strip I (0 to NF) of an NF-finger device centred on x
proc strip_x {x nf pitch i} {
    return [expr {$x + ($i - $nf / 2.0) * $pitch}]
}

# metal1 to metal2 vias on every second strip from strip FIRST (0 for
# one terminal, 1 for the other), at height y. ARGS go to via.
proc strip_vias {x nf pitch first y args} {
    for {set i $first} {$i <= $nf} {incr i 2} {
        via metal1 metal2 [strip_x $x $nf $pitch $i] $y {*}$args
    }
}

# Finger straps of an nfet centred on (x, y) with fingers W wide. Even
# strips go to the lower metal2 bar, odd strips to the upper one. The kit
# alternates gate contacts between the two ends, so both gate bars must be
# joined by at least one side strap (WEST, EAST).
proc finger_straps {x y nf w {west 1} {east 1} {pitch 0.48}} {
    set half [expr {$nf * $pitch / 2.0}]
    set h    [expr {$w / 2.0}]
    set side [expr {$half + 0.655}]

    # source and drain bars
    set bar [expr {$h - 0.3}]
    set left  [expr {$x - $half - 0.2}]
    set right [expr {$x + $half + 0.2}]
    foreach first {0 1} bar_y [list [expr {$y - $h / 2.0}] [expr {$y + $h / 2.0}]] {
        hwire metal2 $bar_y $bar $left $right
        strip_vias $x $nf $pitch $first $bar_y [list 0.26 $bar] [list 0.26 $bar]
    }

    # gate bars and side straps
    set gleft  [expr {$west ? $x - $side - 0.6 : $x - $half}]
    set gright [expr {$east ? $x + $side + 0.6 : $x + $half}]
    rect metal1 $gleft [expr {$y + $h + 0.16}] $gright [expr {$y + $h + 0.48}]
    rect metal1 $gleft [expr {$y - $h - 0.48}] $gright [expr {$y - $h - 0.16}]
    if {$west} {
        rect metal1 [expr {$x - $side - 0.6}] [expr {$y - $h - 0.48}] \
            [expr {$x - $side - 0.3}] [expr {$y + $h + 0.48}]
    }
    if {$east} {
        rect metal1 [expr {$x + $side + 0.3}] [expr {$y - $h - 0.48}] \
            [expr {$x + $side + 0.6}] [expr {$y + $h + 0.48}]
    }
}

# Kit device NAME of TYPE (sky130_fd_pr__TYPE) with PARAMS, its bounding
# box centred on (x, y). Options: -flip mirrors it east to west, -rotate
# turns it by the given degrees, -corner puts the lower left corner of the
# box on (x, y) instead.
proc device {name type x y params args} {
    set flip     0
    set rotation 0
    set corner   0
    for {set index 0} {$index < [llength $args]} {incr index} {
        switch -- [lindex $args $index] {
            -flip   {set flip 1}
            -corner {set corner 1}
            -rotate {set rotation [lindex $args [incr index]]}
            default {error "device $name: unknown option [lindex $args $index]"}
        }
    }
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$params
    select cell $name
    if {$rotation != 0} {rotate $rotation}
    if {$flip} {sideways}
    select clear
    select cell $name
    if {$corner} {
        move to [grid_um $x] [grid_um $y]
    } else {
        # Every kit device used here is symmetric about the centre of its
        # bounding box, so centring the box puts the device origin on (x, y).
        lassign [box values] llx lly urx ury
        set half_w [expr {($urx - $llx) * 0.0025}]
        set half_h [expr {($ury - $lly) * 0.0025}]
        move to [grid_um [expr {$x - $half_w}]] [grid_um [expr {$y - $half_h}]]
    }
    select clear
}

# Instance NAME of CELL with its lower left corner at (x, y). ORIENT is
# a getcell orientation (v flips top to bottom, h east to west).
proc place_block {cell name x y {orient ""}} {
    box [grid_um $x] [grid_um $y] [grid_um $x] [grid_um $y]
    if {$orient eq ""} {getcell $cell} else {getcell $cell $orient}
    identify $name
    select clear
}

# Floorplan values of BLOCK, as local variables of the caller
proc use_floorplan {block} {
    global floorplan
    foreach {name value} $floorplan($block) {
        upvar 1 $name local
        set local $value
    }
}

proc floorplan_value {block name} {
    global floorplan
    return [dict get $floorplan($block) $name]
}

# ======================================================================
#  Gain stages with their replicas
# ======================================================================

# p-tap ring, 0.5 um wide, around the rectangle given as its inner edge
proc ptap_ring {x1 y1 x2 y2} {
    set ox1 [expr {$x1 - 0.5}]
    set oy1 [expr {$y1 - 0.5}]
    set ox2 [expr {$x2 + 0.5}]
    set oy2 [expr {$y2 + 0.5}]
    foreach {a b c d} [list $ox1 $oy1 $ox2 $y1  $ox1 $y2 $ox2 $oy2 \
            $ox1 $oy1 $x1 $oy2  $x2 $oy1 $ox2 $oy2] {
        rect psubdiff $a $b $c $d
        rect locali   $a $b $c $d
    }
    set m1 [expr {$ox1 + 0.165}]
    set n1 [expr {$oy1 + 0.165}]
    set m2 [expr {$ox2 - 0.165}]
    set n2 [expr {$oy2 - 0.165}]
    foreach {a b c d} [list $m1 $n1 $m2 [expr {$n1 + 0.17}] \
            $m1 [expr {$n2 - 0.17}] $m2 $n2 \
            $m1 $n1 [expr {$m1 + 0.17}] $n2 \
            [expr {$m2 - 0.17}] $n1 $m2 $n2] {
        rect psubdiffcont $a $b $c $d
    }
}

# Row of guard-less nfet units of fingers W wide and L = 0.15, centred on
# (xc, y), one slot PITCH apart for each letter of ORDER. X marks a
# dummy, which sits 0.3 um further out and has every terminal on the row
# ring. Each unit has its gate bars joined by a strap on its east side,
# its even strips on a lower metal2 bar (one bar for the whole row) and
# its odd strips on an upper bar of its own, or on one shared bar when
# SHARED is set. Returns the letter and x of every slot.
proc unit_row {prefix xc y w nf pitch order {shared 0}} {
    set count [llength $order]
    set half  [expr {$nf * 0.48 / 2.0}]
    set h     [expr {$w / 2.0}]
    set box_w [expr {$nf * 0.48 + 0.29}]
    set box_h [expr {$w + 0.88}]
    set bar   [expr {$h - 0.3}]

    set slots {}
    set index 0
    foreach letter $order {
        set x [expr {$xc + ($index - ($count - 1) / 2.0) * $pitch}]
        if {$index == 0} {set x [expr {$x - 0.3}]}
        if {$index == $count - 1} {set x [expr {$x + 0.3}]}
        lappend slots $letter $x
        device ${prefix}[incr index] nfet_01v8 $x $y [list w $w l 0.15 nf $nf guard 0]
    }

    set first [lindex $slots 3]
    set last  [lindex $slots end-2]
    set ring_x1 [expr {[lindex $slots 1] - $box_w / 2.0 - 0.6}]
    set ring_x2 [expr {[lindex $slots end] + $box_w / 2.0 + 0.6}]
    set ring_y1 [expr {$y - $box_h / 2.0 - 0.45}]
    set ring_y2 [expr {$y + $box_h / 2.0 + 0.45}]
    ptap_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2

    # shared bars
    hwire metal2 [expr {$y - $h / 2.0}] $bar [expr {$first - $half - 0.2}] \
        [expr {$last + $half + 0.2}]
    if {$shared} {
        hwire metal2 [expr {$y + $h / 2.0}] $bar [expr {$first - $half - 0.2}] \
            [expr {$last + $half + 0.2}]
    }

    foreach {letter x} $slots {
        if {$letter eq "X"} {
            # dummy: one metal1 slab over the device, out to the ring
            if {$x < $xc} {
                set x1 [expr {$ring_x1 - 0.5}]
                set x2 [expr {$x + $box_w / 2.0}]
                set cx [expr {$ring_x1 - 0.25}]
            } else {
                set x1 [expr {$x - $box_w / 2.0}]
                set x2 [expr {$ring_x2 + 0.5}]
                set cx [expr {$ring_x2 + 0.25}]
            }
            rect metal1 $x1 [expr {$y - $box_h / 2.0}] $x2 [expr {$y + $box_h / 2.0}]
            rect viali [expr {$cx - 0.085}] [expr {$y - $box_h / 2.0 + 0.2}] \
                [expr {$cx + 0.085}] [expr {$y + $box_h / 2.0 - 0.2}]
            continue
        }
        foreach first_strip {0 1} bar_y [list [expr {$y - $h / 2.0}] [expr {$y + $h / 2.0}]] {
            strip_vias $x $nf 0.48 $first_strip $bar_y [list 0.26 $bar] [list 0.26 $bar]
        }
        if {!$shared} {
            hwire metal2 [expr {$y + $h / 2.0}] $bar [expr {$x - $half - 0.2}] \
                [expr {$x + $half + 0.2}]
        }
        set right [expr {$x + $half + 0.67}]
        rect metal1 [expr {$x - $half}] [expr {$y + $h + 0.16}] $right [expr {$y + $h + 0.48}]
        rect metal1 [expr {$x - $half}] [expr {$y - $h - 0.48}] $right [expr {$y - $h - 0.16}]
        rect metal1 [expr {$right - 0.28}] [expr {$y - $h - 0.48}] $right [expr {$y + $h + 0.48}]
    }
    return $slots
}

# Gate and drain stubs of the units of a steered row up to their metal3
# lines. GATES and DRAINS map a slot letter to the y of its line, and a
# letter missing from DRAINS keeps its drain on its own bar.
proc row_stubs {slots y w nf gates drains} {
    set half [expr {$nf * 0.48 / 2.0}]
    set h    [expr {$w / 2.0}]
    foreach {letter x} $slots {
        if {$letter eq "X"} continue
        set gate_x [expr {$x + $half + 0.53}]
        set gate_y [expr {$y + $h + 0.32}]
        set line_y [dict get $gates $letter]
        via metal1 metal2 $gate_x $gate_y 0.32
        vwire metal2 $gate_x 0.32 $gate_y $line_y
        via metal2 metal3 $gate_x $line_y 0.5 0.32
        if {[dict exists $drains $letter]} {
            set line_y [dict get $drains $letter]
            vwire metal2 $x 0.4 [expr {$y + $h / 2.0}] $line_y
            via metal2 metal3 $x $line_y 0.5 0.32
        }
    }
}

# Rows from the south edge: input devices, CS gate lines, cascodes, the
# cascode gate lines (vbcas, vbsw, vbdump), the dump rail and the output
# buses. The east runs carry the bias lines out to the pins above them.
# Two rows of MIMs follow, then the load row. Caps are placed by the
# lower left corner of their box.
set floorplan(gain_core) {
    width     184.0    height    104.2    rail      3.0
    y1        7.2      y2        16.9
    nga_y     11.35    ngb_y     12.55
    vbcas_y   21.0     vbsw_y    22.2     vbdump_y  23.4
    dump_y    25.0     out_y     27.6
    nbcs_y    28.4     nbcas_y   29.6     nbcg_y    30.8
    vbcg_y    32.0     biasa_y   33.2     biasb_y   34.4
    strap_y   36.5     cap_a     37.5     cap_b     59.4
    cg_x      58.0     cgr_x     82.5     rr_x      90.5     aux_x     96.0
    cs_x      119.5    csr_x     144.5    r14_x     150.0    r15_x     152.0
    out_cg_x  58.0     out_cs_x  149.0
    cgcap_x   16.0     cgcap_y   {19.2 46.2 68.1}
    vss_x     33.5     lane_vbcg 35.0     lane_vbcas 36.0    lane_vbsw 37.0
    row_x     62.0     row_y     92.2     unit      3.33
    bus_cg    81.3     bus_cs    82.7
    pad_w     8.1      pad_l     8.1      pad_west  125.58
}

proc draw_gain_core {} {
    use_floorplan gain_core
    load gain_core
    box 0 0 0 0

    set cg_units {2 5 9 12 15}
    set lines [dict create A $vbcas_y S $vbsw_y D $vbdump_y]

    # ----------------------------------------------------------------
    #  Input devices and replicas
    # ----------------------------------------------------------------
    device xcg_XM1 nfet_01v8 $cg_x  $y1 {w 3 l 0.15 nf 30 viagb 100}
    device XMN8    nfet_01v8 $cgr_x $y1 {w 3 l 0.15 nf 5 viagb 100}
    device XMN7    nfet_01v8 $cgr_x $y2 {w 3 l 0.15 nf 5}
    device XRR     res_generic_po $rr_x 12.05 {w 5 l 2.18}
    device XMN1    nfet_01v8 $csr_x $y1 {w 4 l 0.15 nf 4 viagb 100}
    device XMN2    nfet_01v8 $csr_x $y2 {w 4 l 0.15 nf 4}
    finger_straps $cg_x  $y1 30 3
    finger_straps $cgr_x $y1 5  3 1 0
    finger_straps $cgr_x $y2 5  3 0 1
    finger_straps $csr_x $y1 4  4 0 1
    finger_straps $csr_x $y2 4  4 1 0

    # ----------------------------------------------------------------
    #  Steered rows
    # ----------------------------------------------------------------
    # Each cascode unit is two halves placed symmetrically about the row
    # centre, so that the always-on (A), switched (S) and dump (D) groups
    # share one centroid. The CS device units alternate between group A
    # (nga) and group B (ngb) the same way.
    set cs_slots  [unit_row xcs_MA $cs_x $y1 4 5 3.4 {X B A B A B X} 1]
    set cg_slots  [unit_row xcg_MC $cg_x $y2 3 3 2.4 \
        {X S D S D S D A A D S D S D S X}]
    set csc_slots [unit_row xcs_MC $cs_x $y2 4 2 2.0 \
        {X S D A S D A S D A A D S A D S A D S X}]
    set outs [dict create A $out_y S $out_y D $dump_y]
    row_stubs $cs_slots  $y1 4 5 [dict create A $nga_y B $ngb_y] {}
    row_stubs $cg_slots  $y2 3 3 $lines $outs
    row_stubs $csc_slots $y2 4 2 $lines $outs

    # ----------------------------------------------------------------
    #  Supply rails
    # ----------------------------------------------------------------
    rect metal1 0 0 $width $rail
    via_array metal1 metal2 0 [expr {$height - $rail}] $width $height 0.5

    # rfin and aux pass through gaps in the metal2 rail
    set gaps [list [expr {$cg_x - 1.5}] [expr {$cg_x + 1.5}] \
                   [expr {$aux_x - 1.5}] [expr {$aux_x + 1.5}]]
    foreach {x1 x2} [list 0 {*}$gaps $width] {
        via_array metal1 metal2 $x1 0 $x2 $rail 0.5
    }

    # ring taps of the guarded devices
    foreach {x half top} [list $cg_x 6.0 4.9 $cgr_x 0.8 4.9 $csr_x 0.8 4.45] {
        rect metal1 [expr {$x - $half}] 2.9 [expr {$x - $half + 0.6}] $top
        rect metal1 [expr {$x + $half - 0.6}] 2.9 [expr {$x + $half}] $top
    }
    # The steered rows' rings reach the rail through the CS device ring.
    rect metal1 [expr {$cs_x - 10.0}] 2.9 [expr {$cs_x + 10.0}] 4.3
    rect viali  [expr {$cs_x - 9.8}] 3.975 [expr {$cs_x + 9.8}] 4.145

    # Upper replica rings reach vss through the lower ones by short local
    # interconnect bridges.
    foreach {x margin} [list $cgr_x 2.2 $csr_x 2.7] {
        rect locali [expr {$x - 0.8}] [expr {$y1 + $margin}] [expr {$x + 0.8}] [expr {$y2 - $margin}]
    }

    # ----------------------------------------------------------------
    #  CG input device
    # ----------------------------------------------------------------
    set cg_gate_west [expr {$cg_x - 8.455}]

    # rfin to the south edge
    vwire metal2 $cg_x 1.0 0 [expr {$y1 - 0.5}]

    # ncg up to the cascode row
    foreach dx {-5.0 -2.0 2.0 5.0} {
        vwire metal2 [expr {$cg_x + $dx}] 0.8 [expr {$y1 + 0.5}] [expr {$y2 - 0.5}]
    }

    # vbcg from the lane to the gate, C1 and the east run
    set gate_y [expr {$y1 - 1.0}]
    via metal1 metal2 [expr {$cg_gate_west + 0.15}] $gate_y 0.32
    hwire metal2 $gate_y 0.5 $lane_vbcg [expr {$cg_gate_west + 0.3}]
    via metal2 metal4 $lane_vbcg $gate_y 0.6 0.32
    vwire metal4 $lane_vbcg 0.5 $gate_y $vbcg_y
    via metal2 metal4 $lane_vbcg $vbcg_y 0.6 0.32
    hwire metal4 $gate_y 0.6 [expr {$cgcap_x + 13.0}] $lane_vbcg
    hwire metal2 $vbcg_y 0.6 $lane_vbcg $width

    # ----------------------------------------------------------------
    #  Cascode gate lines, dump rail and output buses
    # ----------------------------------------------------------------
    set cg_west [expr {$cg_x - 20.0}]
    hwire metal3 $vbcas_y  0.6 [expr {$lane_vbcas - 0.3}] [expr {$width - 0.5}]
    hwire metal3 $vbsw_y   0.6 [expr {$lane_vbsw - 0.3}]  [expr {$width - 0.5}]
    hwire metal3 $vbdump_y 0.6 $cg_west [expr {$width - 0.5}]
    foreach y [list $vbcas_y $vbsw_y $vbdump_y] {
        via metal2 metal3 [expr {$width - 1.0}] $y 0.5 0.32
        hwire metal2 $y 0.5 [expr {$width - 1.25}] $width
    }
    hwire metal3 $dump_y 1.0 $cg_west 162.5
    tag dump metal3 [expr {$cs_x - 0.5}] [expr {$dump_y - 0.5}] [expr {$cs_x + 0.5}] [expr {$dump_y + 0.5}]
    # The output buses end at their outermost drains and keep 1.6 um
    # from the dump bus, whose coupling adds to each output node.
    hwire metal3 $out_y 0.8 [expr {$cg_x - 16.2}] [expr {$cg_x + 16.2}]
    hwire metal3 $out_y 0.8 [expr {$cs_x - 17.6}] [expr {$out_cs_x + 0.5}]

    # CG caps for vbcas and vbsw on the west lanes
    foreach {lane line_y cap_y} [list $lane_vbcas $vbcas_y [lindex $cgcap_y 1] \
            $lane_vbsw $vbsw_y [lindex $cgcap_y 2]] {
        via metal3 metal4 $lane $line_y 0.5 0.32
        vwire metal4 $lane 0.5 [expr {$line_y - 0.25}] [expr {$cap_y + 0.3}]
        hwire metal4 $cap_y 0.6 [expr {$cgcap_x + 8.0}] [expr {$lane + 0.25}]
    }

    # outputs up to the north edge
    foreach {x bus} [list $out_cg_x $bus_cg $out_cs_x $bus_cs] {
        vwire metal3 $x 1.0 [expr {$out_y - 0.6}] $height
        via metal2 metal3 $x $bus 0.5 0.32
    }

    # ----------------------------------------------------------------
    #  CG replica
    # ----------------------------------------------------------------
    set nbcg_x  [expr {$cgr_x - 2.305}]
    set nbcas_x [expr {$cgr_x - 0.5}]

    # n7 between the replica devices
    vwire metal2 [expr {$cgr_x - 0.65}] 0.6 [expr {$y1 + 0.5}] [expr {$y2 - 0.5}]

    # n8 from the XMN8 source to XRR, whose far end drops to the rail
    hwire metal2 [expr {$y1 - 0.9}] 0.6 [expr {$cgr_x + 0.8}] [expr {$rr_x - 1.2}]
    vwire metal2 [expr {$rr_x - 1.5}] 0.6 [expr {$y1 - 1.2}] 10.0
    via metal1 metal2 [expr {$rr_x - 1.5}] 9.86 0.5
    via metal1 metal2 [expr {$rr_x + 1.5}] 14.24 0.5
    vwire metal2 [expr {$rr_x + 1.5}] 0.6 0 14.7

    # nbcg from the XMN8 gate strap to the XMN7 drain and the east run
    via metal1 metal2 $nbcg_x [expr {$y1 + 1.0}] 0.32
    vwire metal2 $nbcg_x 0.4 [expr {$y1 + 0.8}] [expr {$nbcg_y + 0.3}]
    hwire metal2 [expr {$y2 + 0.75}] 1.2 $nbcg_x [expr {$cgr_x - 1.0}]
    hwire metal2 $nbcg_y 0.6 [expr {$nbcg_x - 0.2}] $width

    # nbcas from the XMN7 gate bar to the east run
    via metal1 metal2 $nbcas_x [expr {$y2 + 1.82}] 0.32
    vwire metal2 $nbcas_x 0.32 [expr {$y2 + 1.7}] [expr {$nbcas_y + 0.3}]
    hwire metal2 $nbcas_y 0.6 [expr {$nbcas_x - 0.16}] $width

    # ----------------------------------------------------------------
    #  CS device, gate resistors and coupling caps
    # ----------------------------------------------------------------
    # sources down to the rail, ncs up to the cascode row
    foreach {letter x} $cs_slots {
        if {$letter eq "X"} continue
        vwire metal2 $x 0.8 0 [expr {$y1 - 0.5}]
        vwire metal2 $x 0.8 [expr {$y1 + 0.5}] [expr {$y2 - 0.5}]
    }

    # gate lines from the units to R14 and R15
    hwire metal3 $nga_y 0.6 [expr {$cs_x - 10.5}] [expr {$r14_x + 0.5}]
    hwire metal3 $ngb_y 0.6 [expr {$cs_x - 8.5}] [expr {$r15_x + 0.5}]
    tag nga metal3 $r14_x $nga_y $r14_x $nga_y
    tag ngb metal3 $r15_x $ngb_y $r15_x $ngb_y

    # R14 (biasa to nga) and R15 (biasb to ngb), both ends on metal2
    set r14_low [expr {$biasa_y - 28.08}]
    set r15_low [expr {$biasb_y - 20.08}]
    device xcs_R14 res_high_po_0p35 [expr {$r14_x - 0.175}] $r14_low {w 0.35 l 25 guard 0} -corner
    device xcs_R15 res_high_po_0p35 [expr {$r15_x - 0.175}] $r15_low {w 0.35 l 17 guard 0} -corner
    foreach {x low line_y top_y} [list $r14_x $r14_low $nga_y $biasa_y \
            $r15_x $r15_low $ngb_y $biasb_y] {
        set low_y [expr {$low + 1.08}]
        via metal1 metal2 $x $low_y {0.32 0.5}
        vwire metal2 $x 0.4 [expr {$low_y - 0.25}] [expr {$line_y + 0.25}]
        via metal2 metal3 $x $line_y 0.5 0.32
        via metal1 metal2 $x $top_y {0.32 0.5}
        hwire metal2 $top_y 0.6 [expr {$x - 0.2}] $width
    }

    # Caps are mirrored so that the bottom-plate strap of the kit cell
    # faces west. C1 (nga) and C2 (ngb) share their aux bottom plate,
    # which drops to the south pin on metal4.
    set c2_x [expr {$cs_x - 22.0 + 20.86}]
    device xcs_C1 cap_mim_m3_1 [expr {$cs_x - 22.0}] $cap_a {w 19 l 19} -flip -corner
    device xcs_C2 cap_mim_m3_1 $c2_x $cap_a {w 27 l 20} -flip -corner
    foreach {x line_y} [list [expr {$cs_x - 9.5}] $nga_y [expr {$c2_x + 7.0}] $ngb_y] {
        vwire metal4 $x 0.6 [expr {$line_y - 0.3}] [expr {$cap_a + 1.0}]
        via metal3 metal4 $x $line_y 0.5 0.32
    }
    hwire metal4 [expr {$cap_a + 3.0}] 0.8 [expr {$aux_x - 0.3}] [expr {$cs_x - 21.7}]
    vwire metal4 $aux_x 0.6 3.4 [expr {$cap_a + 3.4}]
    via metal2 metal4 $aux_x 3.7 0.6 0.32
    vwire metal2 $aux_x 1.0 0 4.0

    # ----------------------------------------------------------------
    #  CS replica
    # ----------------------------------------------------------------
    set nbcas_x [expr {$csr_x - 2.065}]
    set nbcs_x  [expr {$csr_x + 2.065}]

    # source to the rail, n1 between the replica devices
    vwire metal2 [expr {$csr_x + 0.65}] 0.6 0 [expr {$y1 - 0.5}]
    vwire metal2 [expr {$csr_x - 0.65}] 0.6 [expr {$y1 + 0.5}] [expr {$y2 - 0.5}]

    # nbcs from the XMN1 gate strap to the XMN2 drain and the east run
    via metal1 metal2 $nbcs_x [expr {$y1 + 1.0}] 0.32
    vwire metal2 $nbcs_x 0.4 [expr {$y1 + 0.8}] [expr {$nbcs_y + 0.3}]
    hwire metal2 [expr {$y2 + 1.0}] 1.7 [expr {$csr_x + 1.0}] $nbcs_x
    hwire metal2 $nbcs_y 0.6 [expr {$nbcs_x - 0.2}] $width

    # nbcas from the XMN2 gate strap to its east run
    via metal1 metal2 $nbcas_x [expr {$y2 + 1.0}] 0.32
    vwire metal2 $nbcas_x 0.4 [expr {$y2 + 0.8}] [expr {$nbcas_y + 0.3}]

    # ----------------------------------------------------------------
    #  Gate line caps
    # ----------------------------------------------------------------
    # CG C1 to C3 stand in the west column, the CG vbdump cap C4 above
    # the CG cascode row, and the CS line caps C4 to C6 with the output
    # padding C3 in the second cap row. Their drops reach the lines
    # through the gap between the rows of caps.
    set cgcap_w {30 20 20}
    foreach name {xcg_C1 xcg_C2 xcg_C3} size $cgcap_w y $cgcap_y {
        device $name cap_mim_m3_1 $cgcap_x $y [list w $size l $size] -flip
    }
    device xcg_C4 cap_mim_m3_1 60.0 $cap_a {w 20 l 20} -flip -corner
    vwire metal4 70.0 0.6 [expr {$vbdump_y - 0.3}] [expr {$cap_a + 1.0}]
    via metal3 metal4 70.0 $vbdump_y 0.5 0.32

    # C6 (vbdump) hangs from the CG C4 plate below it, C4 (vbcas) drops
    # straight down and C5 (vbsw) through a tab under the second row.
    device xcs_C6 cap_mim_m3_1 60.0   $cap_b {w 20 l 20} -flip -corner
    device xcs_C4 cap_mim_m3_1 81.86  $cap_b {w 20 l 20} -flip -corner
    device xcs_C5 cap_mim_m3_1 103.72 $cap_b {w 20 l 20} -flip -corner
    vwire metal4 70.0 0.6 [expr {$cap_a + 19.5}] [expr {$cap_b + 1.0}]
    vwire metal4 91.0 0.5 [expr {$vbcas_y - 0.25}] [expr {$cap_b + 1.0}]
    via metal3 metal4 91.0 $vbcas_y 0.5 0.32
    set tab_y [expr {$cap_b - 0.8}]
    vwire metal4 110.0 0.6 [expr {$tab_y - 0.3}] [expr {$cap_b + 1.0}]
    hwire metal4 $tab_y 0.6 94.2 110.3
    vwire metal4 94.5 0.5 [expr {$vbsw_y - 0.25}] $tab_y
    via metal3 metal4 94.5 $vbsw_y 0.5 0.32

    # The output padding C3 is retuned on the extracted netlist. It grows
    # east from a fixed west edge, and up to 19 um still clears the outcs
    # riser.
    set pad_east [expr {$pad_west + $pad_w + 1.86}]
    device xcs_C3 cap_mim_m3_1 $pad_west $cap_b [list w $pad_w l $pad_l] -flip -corner
    set pad_mid [expr {$cap_b + ($pad_l + 0.4) / 2.0}]
    hwire metal4 $pad_mid 1.0 [expr {$pad_east - 2.0}] [expr {$out_cs_x + 0.3}]
    via metal3 metal4 $out_cs_x $pad_mid 0.5 0.32

    # ----------------------------------------------------------------
    #  vss of the cap bottom plates
    # ----------------------------------------------------------------
    rect metal3 [expr {$cgcap_x - 9.0}] 34.3 [expr {$cgcap_x + 9.0}] 36.1
    rect metal3 [expr {$cgcap_x - 9.0}] 56.3 [expr {$cgcap_x + 9.0}] 58.0
    rect metal3 [expr {$cgcap_x - 15.0}] 0.3 [expr {$cgcap_x + 13.0}] 4.1
    rect via2 [expr {$cgcap_x - 14.7}] 0.6 [expr {$cgcap_x + 12.7}] 2.4

    # A metal2 strap under the first cap row carries vss from the west
    # column to every vss plate there, and the second row's plates hang
    # from the CG C4 plate.
    vwire metal2 $vss_x 1.0 0 [expr {$strap_y + 0.5}]
    hwire metal2 $strap_y 1.0 [expr {$vss_x - 0.5}] $width
    foreach {x1 x2} {61.0 80.0  152.0 180.0} {
        rect metal3 $x1 [expr {$strap_y - 0.5}] $x2 [expr {$cap_a + 0.5}]
        rect via2 [expr {$x1 + 0.3}] [expr {$strap_y - 0.3}] [expr {$x2 - 0.3}] [expr {$strap_y + 0.3}]
    }
    rect metal3 62.0 [expr {$cap_a + 20.0}] 74.0 [expr {$cap_b + 0.5}]

    # ----------------------------------------------------------------
    #  Dump rail
    # ----------------------------------------------------------------
    # The dumped current closes through xcdump and the MOS capacitor
    # xmdump beside the cascode rows, and xrdump feeds the DC from vdd.
    set mos_x 150.0
    set mos_y [expr {$cap_a + 31.2}]
    device xcdump cap_mim_m3_1 $mos_x $cap_a {w 30 l 30} -flip -corner
    device xmdump nfet_01v8 $mos_x $mos_y {w 30 l 4 nf 5} -corner
    device xrdump res_generic_po 178.5 96.0 {w 5 l 3.1}

    # xcdump top plate down to the dump bus and up to the xmdump gate
    vwire metal4 161.5 0.8 [expr {$dump_y - 0.4}] [expr {$cap_a + 1.0}]
    via metal3 metal4 161.5 $dump_y 0.6 0.32
    set gate_low [expr {$mos_y + 0.775}]
    rect metal1 [expr {$mos_x + 1.0}] [expr {$gate_low - 0.115}] [expr {$mos_x + 22.12}] \
        [expr {$gate_low + 0.115}]
    vwire metal4 161.5 0.8 [expr {$cap_a + 29.0}] [expr {$gate_low + 0.3}]
    via metal1 metal4 161.5 $gate_low 0.7

    # xmdump channel to vss through the xcdump bottom plate
    set strip_y [expr {$mos_y + 2.5}]
    hwire metal2 $strip_y 0.6 [expr {$mos_x + 0.6}] [expr {$mos_x + 22.5}]
    for {set i 0} {$i <= 5} {incr i} {
        via metal1 metal2 [expr {$mos_x + 0.835 + 4.29 * $i}] $strip_y {0.26 0.5} 0.26
    }
    rect metal3 154.0 [expr {$cap_a + 30.0}] 156.0 [expr {$strip_y + 0.3}]
    via metal2 metal3 155.0 $strip_y 0.6 0.32

    # xrdump from the vdd rail down to the xmdump gate bar, which the
    # via stack above joins to the xcdump plate and the dump bus
    via metal1 metal2 180.2 98.6 0.6
    vwire metal2 180.2 0.6 98.3 [expr {$height - 1.0}]
    via metal1 metal2 178.5 93.4 0.6
    vwire metal2 178.5 0.6 [expr {$gate_low - 0.3}] 93.7
    hwire metal2 $gate_low 0.6 171.8 178.8
    via metal1 metal2 171.8 $gate_low {0.5 0.26} 0.26

    # ----------------------------------------------------------------
    #  Load row
    # ----------------------------------------------------------------
    device xload res_high_po_2p85 $row_x $row_y {l 11 nx 18 viagl 100 viagr 100}
    set low_top [expr {$row_y - 5.475}]
    set high_bottom [expr {$row_y + 5.475}]
    rect metal2 [expr {$row_x - 6.5 * $unit - 0.5}] [expr {$bus_cg - 0.4}] \
        [expr {$row_x + 6.5 * $unit + 0.5}] [expr {$bus_cg + 0.4}]
    rect metal2 [expr {$row_x - 7.5 * $unit - 0.5}] [expr {$bus_cs - 0.4}] \
        [expr {$out_cs_x + 0.5}] [expr {$bus_cs + 0.4}]
    for {set i 1} {$i <= 16} {incr i} {
        set x [expr {$row_x + ($i - 8.5) * $unit}]
        vwire metal1 $x 1.0 [expr {$high_bottom + 0.5}] [expr {$height - 1.0}]
        if {$i in $cg_units} {set bus $bus_cg} else {set bus $bus_cs}
        vwire metal1 $x 1.0 [expr {$bus - 0.4}] [expr {$low_top - 1.0}]
        via metal1 metal2 $x $bus 0.6 0.6
    }

    # Dummy units are tied to the row guard ring at both ends, so every
    # terminal sits on vss and LVS drops them.
    foreach side {-1 1} {
        set x [expr {$row_x + $side * 8.5 * $unit}]
        set x1 [expr {$x + $side * 0.9}]
        set x2 [expr {$x + $side * 2.105}]
        foreach y [list [expr {$row_y - 6.5}] [expr {$row_y + 6.5}]] {
            hwire metal1 $y 1.0 [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]
        }
    }

    # ----------------------------------------------------------------
    #  Ports
    # ----------------------------------------------------------------
    pin rfin  metal2 [expr {$cg_x - 0.5}] 0 [expr {$cg_x + 0.5}] 1.0
    pin aux   metal2 [expr {$aux_x - 0.5}] 0 [expr {$aux_x + 0.5}] 1.0
    pin outcg metal3 [expr {$out_cg_x - 0.5}] [expr {$height - 1.0}] [expr {$out_cg_x + 0.5}] $height
    pin outcs metal3 [expr {$out_cs_x - 0.5}] [expr {$height - 1.0}] [expr {$out_cs_x + 0.5}] $height
    foreach name {vbcas vbsw vbdump nbcs nbcas nbcg vbcg biasa biasb} {
        set y [set ${name}_y]
        pin $name metal2 [expr {$width - 1.0}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
    }
    pin vdd metal1 0 [expr {$height - $rail}] $width $height
    pin vss metal1 0 0 $width $rail
    select clear
}
# ======================================================================
#  Decoupling section
# ======================================================================

set floorplan(decap_section) {
    width     33.5     height    60.0     rail      3.0
    stack_y   33.2     half_y    11.595   res_y     5.5
}

proc draw_decap_section {} {
    use_floorplan decap_section
    load decap_section
    box 0 0 0 0
    set xc [expr {$width / 2.0}]

    # ----------------------------------------------------------------
    #  Devices
    # ----------------------------------------------------------------

    # XM1 is drawn as two five-finger halves with a tap row between them,
    # because 30 um fingers with taps only at their ends break LU.2 (15 um
    # to the nearest p-tap). The extracted devices are the same ten fingers.
    foreach half {XM1A XM1B} offset [list -$half_y $half_y] {
        device $half nfet_01v8 $xc [expr {$stack_y + $offset}] {w 30 l 4 nf 5} -rotate 90
    }
    hwire locali $stack_y 0.77 [expr {$xc - 15.87}] [expr {$xc + 15.87}]

    device XR1 res_generic_po $xc $res_y {w 4.8 l 2.46}
    device XC1 cap_mim_m3_1   $xc $stack_y {w 30 l 30}

    # ----------------------------------------------------------------
    #  Rails
    # ----------------------------------------------------------------
    set top_y [expr {$height - $rail}]
    via_array metal1 metal2 0 0 $width $rail 0.5
    via_array metal1 metal2 0 $top_y $width $height 0.5

    # ----------------------------------------------------------------
    #  vdd
    # ----------------------------------------------------------------

    # gate straps
    set first_gate [expr {$stack_y - $half_y - 10.56}]
    rect metal1 [expr {$xc - 15.55}] $first_gate [expr {$xc - 15.16}] [expr {$top_y + 1}]
    rect metal1 [expr {$xc + 15.16}] $first_gate [expr {$xc + 15.55}] [expr {$top_y + 1}]

    # MIM top plate
    rect metal4 [expr {$xc - 12}] [expr {$stack_y + 14}] [expr {$xc + 10}] [expr {$height - 0.2}]
    rect metal3 [expr {$xc - 12}] [expr {$top_y + 0.2}] [expr {$xc + 10}] [expr {$height - 0.2}]
    rect via2   [expr {$xc - 11.5}] [expr {$top_y + 0.5}] [expr {$xc - 1}] [expr {$height - 0.5}]
    rect via3   [expr {$xc}] [expr {$top_y + 0.5}] [expr {$xc + 9.5}] [expr {$height - 0.5}]

    # ----------------------------------------------------------------
    #  damped
    # ----------------------------------------------------------------
    set columns [list [expr {$xc - 11}] [expr {$xc - 5.5}] $xc [expr {$xc + 5.5}] [expr {$xc + 11}]]
    set lowest  [expr {$stack_y - $half_y - 10.725}]
    set highest [expr {$stack_y + $half_y + 10.725}]

    # Via2 must stay clear of capm (capm.8), so the bottom plate is carried
    # out on metal3 and dropped onto the outer drain and source strips only.
    foreach centre [list [expr {$stack_y - $half_y}] [expr {$stack_y + $half_y}]] {
        for {set k 0} {$k <= 5} {incr k} {
            set strip_y [expr {$centre - 10.725 + 4.29 * $k}]
            hwire metal1 $strip_y 0.4 [expr {$xc - 14.9}] [expr {$xc + 14.9}]
            foreach column $columns {
                via metal1 metal2 $column $strip_y 0.5
                if {abs($strip_y - $stack_y) > 15.8} {
                    via metal2 metal3 $column $strip_y
                }
            }
        }
    }
    rect metal3 [expr {$xc - 12}] [expr {$lowest - 0.5}] [expr {$xc + 12}] [expr {$highest + 0.5}]
    foreach column $columns {
        set bottom [expr {$lowest - 0.4}]
        if {$column == $xc} {set bottom [expr {$res_y + 1.7}]}
        vwire metal2 $column 1.0 $bottom [expr {$highest + 0.4}]
    }
    via metal1 metal2 $xc [expr {$res_y + 2.3}] 0.5

    # ----------------------------------------------------------------
    #  vss
    # ----------------------------------------------------------------
    set ring_y [expr {$stack_y - $half_y - 11.295}]
    foreach x1 [list [expr {$xc - 9}] [expr {$xc + 6}]] {
        rect metal1 $x1 0 [expr {$x1 + 3}] [expr {$ring_y + 0.135}]
        rect viali  $x1 [expr {$ring_y - 0.085}] [expr {$x1 + 3}] [expr {$ring_y + 0.085}]
    }
    rect viali [expr {$xc - 2.4}] [expr {$res_y - 4.03}] [expr {$xc + 2.4}] [expr {$res_y - 3.86}]

    # ----------------------------------------------------------------
    #  Ports
    # ----------------------------------------------------------------
    pin vdd metal2 0 $top_y $width $height
    pin vss metal2 0 0 $width $rail
    select clear
}

# ======================================================================
#  Followers
# ======================================================================

# One half (sf_buffer) and the pair, mirrored about the centre gap. The
# follower's input and output trunk stay at fixed offsets from
# follower_x, because the top cell routes outcg, outcs, outp and outn to
# them, so extra follower fingers grow the device and its well east.
set floorplan(follower_pair) {
    half_width  31.8     height      34.8     rail        3.0
    centre_gap  3.5
    follower_x  5.5      follower_y  25.5     follower_nf 12
    sink_x      21.0     sink_y      7.85
    cap_x       23.17    cap_y       11.0
    nbsf_y      13.4     vbsf_y      16.7
    hold_x      17.0     hold_y      27.0
}

proc draw_sf_buffer {} {
    use_floorplan follower_pair
    load sf_buffer
    box 0 0 0 0
    set top_y [expr {$height - $rail}]
    set half  [expr {$follower_nf * 0.48 / 2.0}]
    set xf    [expr {$follower_x + $half - 2.4}]
    set yf    $follower_y
    set xs    $sink_x
    set ys    $sink_y
    set west  [expr {$xf - $half}]
    set east  [expr {$xf + $half}]
    set trunk_x [expr {$follower_x + 4.2}]
    set strip_via {{0.32 0.5} 0.26 0.4}

    # ----------------------------------------------------------------
    #  Devices
    # ----------------------------------------------------------------
    device XM1 nfet_01v8_lvt $xf $yf [list w 10 l 0.15 nf $follower_nf]
    device XM2 nfet_01v8     $xs $ys {w 8 l 0.5 nf 25}
    device XC1 cap_mim_m3_1  $cap_x $cap_y {w 15 l 15}

    # ----------------------------------------------------------------
    #  Isolated p-well of the follower
    # ----------------------------------------------------------------
    # The p-well inside the n-well ring is (2 half + 2.4) um by 12.8 um,
    # and benches/models/pwell.spice carries its area and perimeter.
    rect dnwell [expr {$west - 2.25}] [expr {$yf - 7.45}] [expr {$east + 2.25}] [expr {$yf + 7.45}]
    rect nwell [expr {$west - 2.65}] [expr {$yf - 7.85}] [expr {$east + 2.65}] [expr {$yf - 6.4}]
    rect nwell [expr {$west - 2.65}] [expr {$yf + 6.4}]  [expr {$east + 2.65}] [expr {$yf + 7.85}]
    rect nwell [expr {$west - 2.65}] [expr {$yf - 7.85}] [expr {$west - 1.2}]  [expr {$yf + 7.85}]
    rect nwell [expr {$east + 1.2}]  [expr {$yf - 7.85}] [expr {$east + 2.65}] [expr {$yf + 7.85}]

    # n-well tap ring, contacted to vdd under the north rail
    foreach {x1 y1 x2 y2} [list \
            [expr {$west - 2.15}] -7.35 [expr {$east + 2.15}] -6.85 \
            [expr {$west - 2.15}] 6.85  [expr {$east + 2.15}] 7.35 \
            [expr {$west - 2.15}] -7.35 [expr {$west - 1.65}] 7.35 \
            [expr {$east + 1.65}] -7.35 [expr {$east + 2.15}] 7.35] {
        rect nsubdiff $x1 [expr {$yf + $y1}] $x2 [expr {$yf + $y2}]
        rect locali   $x1 [expr {$yf + $y1}] $x2 [expr {$yf + $y2}]
    }
    foreach {x1 y1 x2 y2} [list \
            [expr {$west - 1.985}] -7.185 [expr {$east + 1.985}] -7.015 \
            [expr {$west - 1.985}] 7.015  [expr {$east + 1.985}] 7.185 \
            [expr {$west - 1.985}] -7.185 [expr {$west - 1.815}] 7.185 \
            [expr {$east + 1.815}] -7.185 [expr {$east + 1.985}] 7.185] {
        rect nsubdiffcont $x1 [expr {$yf + $y1}] $x2 [expr {$yf + $y2}]
    }
    rect viali [expr {$west - 1.4}] [expr {$yf + 7.015}] [expr {$east + 1.4}] [expr {$yf + 7.185}]

    # ----------------------------------------------------------------
    #  Rails
    # ----------------------------------------------------------------
    via_array metal1 metal2 0 0 $half_width $rail 0.5
    via_array metal1 metal2 0 $top_y $half_width $height 0.5

    # ----------------------------------------------------------------
    #  Follower XM1
    # ----------------------------------------------------------------

    # gate straps and input
    rect metal1 [expr {$west - 0.9}] [expr {$yf - 5.6}] [expr {$east + 0.05}] [expr {$yf - 5.15}]
    rect metal1 [expr {$west - 0.9}] [expr {$yf + 5.15}] [expr {$east + 0.05}] [expr {$yf + 5.6}]
    rect metal1 [expr {$west - 0.9}] [expr {$yf - 5.6}] [expr {$west - 0.35}] [expr {$yf + 5.6}]
    rect via1   [expr {$west - 0.755}] [expr {$yf - 5.505}] [expr {$west - 0.495}] [expr {$yf - 5.245}]
    rect metal2 [expr {$west - 1.55}] [expr {$yf - 5.85}] [expr {$west - 0.35}] [expr {$yf - 5.1}]
    rect via2   [expr {$west - 1.35}] [expr {$yf - 5.7}] [expr {$west - 0.95}] [expr {$yf - 5.3}]
    rect metal3 [expr {$west - 1.45}] 0 [expr {$west - 0.85}] [expr {$yf - 5.1}]
    pin in metal3 [expr {$west - 1.45}] 0.5 [expr {$west - 0.85}] 1.5

    # odd strips to vdd, even strips to out. The out bars reach both the
    # body tap and the trunk, which crosses the east end of the device.
    set body_x [expr {$east + 0.6}]
    set out_east [expr {max($trunk_x + 0.3, $body_x + 0.3)}]
    foreach {bar_y net} [list 3.75 vdd -1.25 vdd 1.25 out -3.75 out] {
        set y [expr {$yf + $bar_y}]
        strip_vias $xf $follower_nf 0.48 [expr {$net eq "vdd"}] $y {*}$strip_via
        if {$net eq "vdd"} {
            hwire metal2 $y 0.4 [expr {$west - 1.8}] [expr {$east - 0.28}]
        } else {
            hwire metal2 $y 0.4 [expr {$west - 0.2}] $out_east
            via metal1 metal2 $body_x $y {0.4 0.5} 0.26 0.4
            via metal2 metal3 $trunk_x $y
        }
    }
    rect metal2 [expr {$west - 1.8}] [expr {$yf - 1.45}] [expr {$west - 1.2}] $top_y

    # body tap ring on the source
    rect metal1 [expr {$east + 0.4}]   [expr {$yf - 5.5}] [expr {$east + 0.8}]   [expr {$yf + 5.5}]
    rect viali  [expr {$east + 0.485}] [expr {$yf - 5.4}] [expr {$east + 0.655}] [expr {$yf + 5.4}]

    # ----------------------------------------------------------------
    #  Output trunk
    # ----------------------------------------------------------------
    vwire metal3 $trunk_x 0.6 [expr {$ys - 1.1}] $height
    pin out metal3 [expr {$trunk_x - 0.3}] [expr {$height - 1.5}] \
        [expr {$trunk_x + 0.3}] [expr {$height - 0.5}]

    # ----------------------------------------------------------------
    #  Sink XM2
    # ----------------------------------------------------------------

    # gate straps, joined at both ends
    rect metal1 [expr {$xs - 10.75}] [expr {$ys - 4.55}] [expr {$xs + 10.75}] [expr {$ys - 4.15}]
    rect metal1 [expr {$xs - 10.75}] [expr {$ys + 4.15}] [expr {$xs + 10.75}] [expr {$ys + 4.55}]
    rect metal1 [expr {$xs - 10.75}] [expr {$ys - 4.55}] [expr {$xs - 10.25}] [expr {$ys + 4.55}]
    rect metal1 [expr {$xs + 10.25}] [expr {$ys - 4.55}] [expr {$xs + 10.75}] [expr {$ys + 4.55}]

    # even strips to vss, odd strips to out
    foreach {bar_y net} [list -2.75 vss 0.75 vss -0.75 out 2.75 out] {
        set y [expr {$ys + $bar_y}]
        strip_vias $xs 25 0.79 [expr {$net eq "out"}] $y {*}$strip_via
        if {$net eq "vss"} {
            hwire metal2 $y 0.4 [expr {$xs - 10.075}] [expr {$xs + 10.7}]
        } else {
            hwire metal2 $y 0.4 [expr {$trunk_x - 0.3}] [expr {$xs + 10.075}]
            via metal2 metal3 $trunk_x $y
        }
    }
    rect metal2 [expr {$xs + 10.3}] 0 [expr {$xs + 10.7}] [expr {$ys + 0.95}]

    # guard ring to the south rail
    rect locali [expr {$xs - 9}] 1.0 [expr {$xs + 9}] [expr {$ys - 4.7}]
    rect viali  [expr {$xs - 8.8}] 1.2 [expr {$xs + 8.8}] 2.6

    # ----------------------------------------------------------------
    #  vbsf to sink gate and C1 top plate
    # ----------------------------------------------------------------
    set bus_x [expr {$cap_x - 11.8}]
    hwire metal2 $vbsf_y 0.7 $bus_x $half_width
    foreach riser_x [list [expr {$xs - 6.5}] $xs [expr {$xs + 7}]] {
        vwire metal1 $riser_x 0.5 [expr {$ys + 4.15}] [expr {$vbsf_y + 0.35}]
        via metal1 metal2 $riser_x $vbsf_y 0.5
    }
    via metal2 metal3 [expr {$bus_x + 0.5}] $vbsf_y
    via metal3 metal4 [expr {$bus_x + 1.5}] $vbsf_y
    hwire metal3 $vbsf_y 0.7 $bus_x [expr {$bus_x + 1.85}]
    hwire metal4 $vbsf_y 1.0 [expr {$bus_x + 1.15}] [expr {$cap_x - 7.5}]
    pin vbsf metal2 [expr {$xs + 2}] [expr {$vbsf_y - 0.35}] [expr {$xs + 3}] [expr {$vbsf_y + 0.35}]

    # ----------------------------------------------------------------
    #  C1 bottom plate to vss
    # ----------------------------------------------------------------
    rect metal3 [expr {$cap_x - 6}] 0.3 [expr {$cap_x + 6}] [expr {$cap_y - 7.6}]
    rect via2   [expr {$cap_x - 5.7}] 0.6 [expr {$cap_x + 5.7}] 2.4

    # ----------------------------------------------------------------
    #  Output hold XMP3
    # ----------------------------------------------------------------
    # Its n-well stays 4.5 um clear of the follower's deep n-well.
    device XMP3 pfet_01v8 $hold_x $hold_y {w 1 l 0.15 nf 1 guard 0} -corner
    set drain_x  [expr {$hold_x + 0.325}]
    set source_x [expr {$hold_x + 0.765}]
    set diff_y   [expr {$hold_y + 1.0}]
    set gate_y   [expr {$hold_y + 0.18}]
    set ena_x    [expr {$hold_x + 1.7}]
    centred_rect metal1 [expr {$hold_x + 0.545}] [expr {$hold_y + 1.82}] {0.4 0.23}
    rect nwell [expr {$hold_x - 1.0}] [expr {$hold_y - 1.0}] [expr {$hold_x + 2.1}] [expr {$hold_y + 4.4}]

    # source and well tap up to the vdd rail, drain to the output trunk
    via metal1 metal2 $source_x $diff_y {0.26 0.4} 0.26
    vwire metal2 $source_x 0.26 $diff_y $top_y
    set tap_y [expr {$hold_y + 3.5}]
    rect nsubdiff     [expr {$hold_x - 0.6}] [expr {$tap_y - 0.25}] [expr {$hold_x + 1.7}] [expr {$tap_y + 0.25}]
    rect locali       [expr {$hold_x - 0.6}] [expr {$tap_y - 0.25}] [expr {$hold_x + 1.7}] [expr {$tap_y + 0.25}]
    rect nsubdiffcont [expr {$hold_x - 0.45}] [expr {$tap_y - 0.085}] [expr {$hold_x + 1.55}] [expr {$tap_y + 0.085}]
    rect viali        [expr {$hold_x - 0.45}] [expr {$tap_y - 0.085}] [expr {$hold_x - 0.05}] [expr {$tap_y + 0.085}]
    rect metal1 [expr {$hold_x - 0.5}] [expr {$tap_y - 0.2}] [expr {$hold_x}] $top_y
    via metal1 metal2 $drain_x $diff_y {0.26 0.4} 0.26
    hwire metal2 $diff_y 0.4 [expr {$trunk_x - 0.3}] [expr {$drain_x + 0.13}]
    via metal2 metal3 $trunk_x $diff_y

    # gate east to the ena line on metal4
    hwire metal1 $gate_y 0.23 [expr {$hold_x + 0.4}] [expr {$ena_x + 0.35}]
    via metal1 metal4 $ena_x $gate_y 0.7
    hwire metal4 $gate_y 0.6 $ena_x $half_width
    pin ena metal4 [expr {$half_width - 1.0}] [expr {$gate_y - 0.3}] $half_width [expr {$gate_y + 0.3}]

    # ----------------------------------------------------------------
    #  Ports
    # ----------------------------------------------------------------
    pin vdd metal2 1 $top_y 3 $height
    pin vss metal2 1 0 3 $rail
    select clear
}

proc draw_follower_pair {} {
    use_floorplan follower_pair
    draw_sf_buffer

    load follower_pair
    box 0 0 0 0
    set width   [expr {2 * $half_width + $centre_gap}]
    set xc      [expr {$width / 2.0}]
    set top_y   [expr {$height - $rail}]
    set trunk_x [expr {$follower_x + 4.2}]
    set input_x [expr {$follower_x - 3.55}]

    # ----------------------------------------------------------------
    #  Follower halves, mirrored about the centre line
    # ----------------------------------------------------------------
    place_block sf_buffer xsfp 0 0
    place_block sf_buffer xsfn [expr {$width - $half_width}] 0 h

    # ----------------------------------------------------------------
    #  Sink replica XMN9
    # ----------------------------------------------------------------
    device XMN9 nfet_01v8 $xc $sink_y {w 8 l 0.5 nf 1}

    # drain tied to the gate contact above it
    rect metal1 [expr {$xc - 0.51}] [expr {$sink_y + 3.9}] [expr {$xc - 0.1}] [expr {$sink_y + 4.4}]
    vwire metal1 $xc 0.5 [expr {$sink_y + 4.15}] [expr {$nbsf_y + 0.3}]
    via metal1 metal2 $xc $nbsf_y 0.5

    # source and guard ring to vss
    via metal1 metal2 [expr {$xc + 0.395}] [expr {$sink_y - 2.0}] {0.32 0.5} 0.26 0.4
    vwire metal2 [expr {$xc + 0.395}] 0.4 0 [expr {$sink_y - 1.8}]
    rect locali [expr {$xc - 0.8}] 1.0 [expr {$xc + 0.8}] [expr {$sink_y - 4.7}]
    rect viali  [expr {$xc - 0.6}] 1.2 [expr {$xc + 0.6}] 2.6

    # ----------------------------------------------------------------
    #  Rails and bias buses
    # ----------------------------------------------------------------
    foreach layer {metal1 metal2} {
        rect $layer $half_width 0 [expr {$width - $half_width}] $rail
        rect $layer $half_width $top_y [expr {$width - $half_width}] $height
    }
    hwire metal2 $vbsf_y 0.7 [expr {$half_width - 1}] $width
    hwire metal2 $nbsf_y 0.6 [expr {$xc - 0.25}] $width
    set ena_y [expr {$hold_y + 0.18}]
    hwire metal4 $ena_y 0.6 [expr {$half_width - 0.5}] [expr {$width - $half_width + 0.5}]
    vwire metal4 $xc 0.6 [expr {$ena_y - 0.3}] $height

    # ----------------------------------------------------------------
    #  Ports
    # ----------------------------------------------------------------
    pin inp  metal3 [expr {$input_x - 0.5}] 0 [expr {$input_x + 0.5}] 1.0
    pin inn  metal3 [expr {$width - $input_x - 0.5}] 0 [expr {$width - $input_x + 0.5}] 1.0
    pin outp metal3 [expr {$trunk_x - 0.5}] [expr {$height - 1}] [expr {$trunk_x + 0.5}] $height
    pin outn metal3 [expr {$width - $trunk_x - 0.5}] [expr {$height - 1}] [expr {$width - $trunk_x + 0.5}] $height
    pin vbsf metal2 [expr {$width - 1}] [expr {$vbsf_y - 0.5}] $width [expr {$vbsf_y + 0.5}]
    pin nbsf metal2 [expr {$width - 1}] [expr {$nbsf_y - 0.5}] $width [expr {$nbsf_y + 0.5}]
    pin ena  metal4 [expr {$xc - 0.3}] [expr {$height - 1}] [expr {$xc + 0.3}] $height
    pin vdd  metal2 $half_width $top_y [expr {$width - $half_width}] $height
    pin vss  metal2 $half_width 0 [expr {$width - $half_width}] $rail
    select clear
}

# ======================================================================
#  Bias network
# ======================================================================

# PMOS mirror row along the top, filter caps along the bottom, filter
# resistors across the middle with the nb tracks above them, and the
# cascode bias and reference pair at the east end. Each device is placed
# by the lower left corner of its box. Filter k has its vb pad at
# filter_y + k * step and its nb track at track_y + k * step.
set floorplan(bias_core) {
    width     169.0    height    77.0
    row_x     2.5      row_y     70.0     pitch     1.29
    cap_x     1.0      cap_y     4.5      cap_step  33.0
    filter_x  3.0      filter_y  37.5     track_y   52.5     step      3.0
    drop_x    148.0    drop_step 1.5
    rc_x      156.5    rc_length 4.0      mirror_y  37.8
    mn6_x     158.0    ref_x     161.3    mn3_y     48.9     iref_y    48.4
    n3_x      166.8    n3_y      58.0
}

# Filter order, which sets each filter's pad and track, and the length
# of each filter resistor
set bias_filters {
    XRF1 nbcg   vbcg    110
    XRF2 nbcas  vbcas   110
    XRF3 nbcs   biasb   1.5
    XRF4 nbsf   vbsf    110
    XRF5 nbcsa  biasa   1.5
}

# Mirror legs that leave for the gain switch, each on a track between
# two nb tracks, counted in steps from track_y
set bias_legs {
    nmb 0.5
    nml 1.5
}

# y of the west pad of bias net NET in the bias cell
proc bias_pad_y {net} {
    global bias_filters bias_legs
    use_floorplan bias_core
    if {[dict exists $bias_legs $net]} {
        return [expr {$track_y + $step * [dict get $bias_legs $net]}]
    }
    set k 0
    foreach {name nb_net vb_net length} $bias_filters {
        if {$net eq $vb_net} {return [expr {$filter_y + $step * $k}]}
        if {$net eq $nb_net} {return [expr {$track_y + $step * $k}]}
        incr k
    }
    error "no bias pad for $net"
}

proc draw_bias_core {} {
    global bias_filters bias_legs bias_np_x
    use_floorplan bias_core
    load bias_core
    drc off
    box 0 0 0 0

    # ----------------------------------------------------------------
    #  Supply rails
    # ----------------------------------------------------------------
    foreach {y1 y2} [list 0 3 [expr {$height - 3}] $height] {
        rect metal1 0 $y1 $width $y2
        rect metal2 0 $y1 $width $y2
        rect via1 0.5 [expr {$y1 + 0.5}] [expr {$width - 0.5}] [expr {$y1 + 0.9}]
        rect via1 0.5 [expr {$y2 - 0.9}] [expr {$width - 0.5}] [expr {$y2 - 0.5}]
    }

    # substrate tap under vss
    rect psubdiff     0.5 1.0 [expr {$width - 0.5}] 2.0
    rect locali       0.6 1.3 [expr {$width - 0.6}] 1.7
    rect psubdiffcont 0.7 1.415 [expr {$width - 0.7}] 1.585
    rect viali        0.7 1.415 [expr {$width - 0.7}] 1.585

    # ----------------------------------------------------------------
    #  PMOS mirror row
    # ----------------------------------------------------------------

    # Split each mirror device into two halves placed symmetrically about
    # XMP0, to cancel a linear gradient along the row in the ratios.
    set row_devices {
        DUMMY_W  1   dummy
        XMP4_W   22  nmb
        XMP1_W   14  nbcg
        XMP3_W   4   nbsf
        XMP2_W   4   nbcas
        XMP5_W   12  nml
        XMP0_W   4   np
        XMP0_E   4   np
        XMP5_E   11  nml
        XMP2_E   4   nbcas
        XMP3_E   4   nbsf
        XMP1_E   14  nbcg
        XMP4_E   21  nmb
        DUMMY_E  1   dummy
    }
    set source_y [expr {$row_y + 1.5}]
    set drain_y  [expr {$row_y - 1.6}]
    set pad      {0.4 0.5}

    set x $row_x
    set leg_taps [dict create]
    set gate_first {}
    set gate_last  {}
    foreach {name fingers net} $row_devices {
        set cell_width [expr {$fingers * $pitch + 0.65}]
        device $name pfet_01v8 $x [expr {$row_y - 3.0}] \
            [list w 5 l 1 nf $fingers guard 0] -corner
        set center [expr {$x + $cell_width / 2.0}]
        set x [expr {$x + $cell_width}]
        set gate_left  [expr {$center - ($fingers - 1) / 2.0 * $pitch - 0.48}]
        set gate_right [expr {$center + ($fingers - 1) / 2.0 * $pitch + 0.48}]

        # dummies tied to vdd, gates kept off the np strap
        if {$net eq "dummy"} {
            for {set i 0} {$i <= $fingers} {incr i} {
                set strip [strip_x $center $fingers $pitch $i]
                via metal1 metal2 $strip $source_y $pad
                rect metal2 [expr {$strip - 0.2}] [expr {$row_y + 1.25}] \
                    [expr {$strip + 0.2}] $height
            }
            rect metal1 $gate_left [expr {$row_y + 2.705}] $gate_right \
                [expr {$height - 2.5}]
            continue
        }

        if {$gate_first eq ""} {
            set gate_first $gate_left
            set np_riser [strip_x $center $fingers $pitch 1]
        }
        set gate_last $gate_right

        # sources up to vdd, drains onto a local bus
        set drains {}
        for {set i 0} {$i <= $fingers} {incr i} {
            set strip [strip_x $center $fingers $pitch $i]
            if {$i % 2 == 0} {
                via metal1 metal2 $strip $source_y $pad
                vwire metal2 $strip 0.4 [expr {$row_y + 1.25}] $height
            } else {
                via metal1 metal2 $strip $drain_y $pad
                lappend drains $strip
            }
        }
        rect metal2 [expr {[lindex $drains 0] - 0.2}] [expr {$row_y - 2.1}] \
            [expr {[lindex $drains end] + 0.2}] [expr {$row_y - 1.1}]

        # drain drops
        if {$net eq "np"} {
            set strip [lindex $drains [expr {[llength $drains] / 2}]]
            vwire metal2 $strip 0.4 [expr {$row_y - 3.3}] [expr {$row_y - 1.1}]
            via metal1 metal2 $strip [expr {$row_y - 3.05}] $pad
            continue
        }
        set net_track_y [bias_pad_y $net]

        # drops stay west of the resistor drops
        set reachable {}
        foreach strip $drains {
            if {$strip < $drop_x - $drop_step} {lappend reachable $strip}
        }
        set count [llength $reachable]
        if {$count > 6} {
            set taps [list [expr {$count / 4}] [expr {3 * $count / 4}]]
        } else {
            set taps [list [expr {$count / 2}]]
        }
        foreach tap $taps {
            set strip [lindex $reachable $tap]
            vwire metal2 $strip 0.6 [expr {$net_track_y - 0.3}] [expr {$row_y - 1.1}]
            via metal2 metal3 $strip $net_track_y 0.6
            if {[dict exists $bias_legs $net]} {dict lappend leg_taps $net $strip}
        }
    }

    # leg tracks and their west pads
    foreach net [dict keys $bias_legs] {
        set y [bias_pad_y $net]
        set east [tcl::mathfunc::max {*}[dict get $leg_taps $net]]
        hwire metal3 $y 1.0 0.5 [expr {$east + 0.4}]
        via metal2 metal3 1.0 $y 0.6
        pin $net metal2 0 [expr {$y - 0.5}] 2.0 [expr {$y + 0.5}]
    }

    # gate straps, both ends
    rect metal1 $gate_first [expr {$row_y + 2.705}] $gate_last [expr {$row_y + 3.4}]
    rect metal1 $gate_first [expr {$row_y - 3.4}] $gate_last [expr {$row_y - 2.705}]

    # np rises on metal4 over a drain strip to the gain switch above
    set bias_np_x $np_riser
    via metal1 metal4 $np_riser [expr {$row_y + 3.05}] 0.7
    vwire metal4 $np_riser 0.6 [expr {$row_y + 3.05}] $height
    tag np metal4 [expr {$np_riser - 0.3}] [expr {$height - 1.0}] [expr {$np_riser + 0.3}] $height

    # n-well and tap to vdd
    rect nwell        [expr {$row_x - 1.0}] [expr {$row_y - 3.0}] [expr {$x + 1.0}] [expr {$row_y + 5.4}]
    rect nsubdiff     [expr {$row_x - 0.5}] [expr {$row_y + 4.3}] [expr {$x + 0.5}] [expr {$row_y + 5.0}]
    rect locali       [expr {$row_x - 0.4}] [expr {$row_y + 4.4}] [expr {$x + 0.4}] [expr {$row_y + 4.9}]
    rect nsubdiffcont [expr {$row_x - 0.3}] [expr {$row_y + 4.565}] [expr {$x + 0.3}] [expr {$row_y + 4.735}]
    rect viali        [expr {$row_x - 0.3}] [expr {$row_y + 4.565}] [expr {$x + 0.3}] [expr {$row_y + 4.735}]

    # ----------------------------------------------------------------
    #  Filter capacitors
    # ----------------------------------------------------------------
    for {set k 0} {$k < [llength $bias_filters] / 4} {incr k} {
        set left [expr {$cap_x + $cap_step * $k}]
        device XCF[expr {$k + 1}] cap_mim_m3_1 $left $cap_y {w 30 l 30} -corner
        set center [expr {$left + 15.93}]

        # bottom plate to vss
        rect metal3 [expr {$center - 10}] 0.3 [expr {$center + 10}] 4.6
        rect via2   [expr {$center - 9.5}] 0.6 [expr {$center + 9.5}] 2.4
    }

    # ----------------------------------------------------------------
    #  Filter resistors
    # ----------------------------------------------------------------
    set k 0
    foreach {name east_net west_net length} $bias_filters {
        set y [bias_pad_y $west_net]
        device $name res_high_po_0p35 $filter_x [expr {$y - 0.175}] \
            [list w 0.35 l $length guard 0] -rotate 90 -corner

        # west end, vb pad and capacitor top plate
        hwire metal1 $y 0.6 [expr {$filter_x + 0.1}] [expr {$filter_x + 2.1}]
        via metal1 metal2 [expr {$filter_x + 1.1}] $y $pad
        pin $west_net metal2 0 [expr {$y - 0.5}] [expr {$filter_x + 2.1}] [expr {$y + 0.5}]
        via metal2 metal3 [expr {$filter_x + 1.1}] $y 0.6
        via metal3 metal4 [expr {$filter_x + 1.1}] $y
        if {$k == 0} {
            set plate_x 3.2
        } else {
            set plate_x [expr {$cap_x + 0.695 + $cap_step * $k}]
        }
        rect metal4 $plate_x 33.0 [expr {$plate_x + 1.8}] [expr {$y + 0.5}]
        hwire metal4 $y 1.0 3.6 [expr {$plate_x + 1.8}]

        # east end, drop from the nb track
        set net_drop_x  [expr {$drop_x + $drop_step * $k}]
        set net_track_y [bias_pad_y $east_net]
        hwire metal1 $y 0.5 [expr {$filter_x + $length + 2.1}] [expr {$net_drop_x + 0.2}]
        via metal1 metal2 $net_drop_x $y $pad
        rect metal2 [expr {$net_drop_x - 0.3}] [expr {$y - 0.3}] \
            [expr {$net_drop_x + 0.3}] [expr {$net_track_y + 0.3}]
        via metal2 metal3 $net_drop_x $net_track_y 0.6

        # nb track and west pad
        # The nbcas track runs on past the other drops to the top of XRC.
        set track_end [expr {$net_drop_x + 0.4}]
        if {$east_net eq "nbcas"} {set track_end [expr {$rc_x + 0.6}]}
        hwire metal3 $net_track_y 1.0 0.5 $track_end
        via metal2 metal3 1.0 $net_track_y 0.6
        pin $east_net metal2 0 [expr {$net_track_y - 0.5}] 2.0 [expr {$net_track_y + 0.5}]
        incr k
    }

    # ----------------------------------------------------------------
    #  Cascode gate bias
    # ----------------------------------------------------------------
    set rc_head   2.16
    set rc_bottom $mirror_y
    set rc_top    [expr {$rc_bottom + $rc_length + 2 * $rc_head}]
    set rc_center [expr {$rc_x + 0.175}]
    set nbcas_y   [bias_pad_y nbcas]
    device XRC res_high_po_0p35 $rc_x $rc_bottom [list w 0.35 l $rc_length guard 0] -corner

    # nbcas from track 1 down to the top end
    via metal1 metal2 $rc_center [expr {$rc_top - $rc_head / 2}] $pad
    vwire metal2 $rc_center 0.6 [expr {$rc_top - $rc_head / 2 - 0.3}] [expr {$nbcas_y + 0.3}]
    via metal2 metal3 $rc_center $nbcas_y 0.6

    # diode XMN6 on n5
    # At L = 0.15 the generator contacts each gate at one end only, alternating,
    # so both gate pads are tied to the drain strip.
    set mn6_center [expr {$mn6_x + 1.315}]
    set mn6_y [expr {$mirror_y + 3.05}]
    device XMN6 nfet_01v8 $mn6_x $mirror_y {w 4 l 0.15 nf 2} -corner
    vwire metal1 $mn6_center 0.23 [expr {$mn6_y + 1.9}] [expr {$mn6_y + 2.39}]
    vwire metal1 $mn6_center 0.23 [expr {$mn6_y - 2.39}] [expr {$mn6_y - 1.9}]
    foreach side {-1 1} {
        rect locali [expr {$mn6_center + $side * 0.395}] [expr {$mn6_y - 1.0}] \
            [expr {$mn6_center + $side * 1.135}] [expr {$mn6_y + 1.0}]
    }

    # n5 from the bottom end of XRC
    via metal1 metal2 $rc_center [expr {$rc_bottom + $rc_head / 2}] $pad
    via metal1 metal2 $mn6_center $mn6_y $pad
    vwire metal2 $rc_center 0.4 [expr {$rc_bottom + $rc_head / 2 - 0.25}] [expr {$mn6_y + 0.25}]
    rect metal2 [expr {$rc_center - 0.2}] [expr {$mn6_y - 0.25}] \
        [expr {$mn6_center + 0.2}] [expr {$mn6_y + 0.25}]

    # ----------------------------------------------------------------
    #  Reference pair
    # ----------------------------------------------------------------
    set ref_center [expr {$ref_x + 2.125}]
    set mn0_y [expr {$mirror_y + 5.05}]
    set mn3_center_y [expr {$mn3_y + 5.05}]
    device XMN0 nfet_01v8 $ref_x $mirror_y {w 8 l 1 nf 2} -corner
    device XMN3 nfet_01v8 $ref_x $mn3_y    {w 8 l 1 nf 2} -corner

    # guard rings, sources and XMN6 ring tied in li
    foreach y [list $mn0_y $mn3_center_y] {
        foreach side {-1 1} {
            rect locali [expr {$ref_center + $side * 1.205}] [expr {$y - 2.0}] \
                [expr {$ref_center + $side * 1.95}] [expr {$y + 2.0}]
        }
    }
    foreach side {-1 1} {
        rect locali [expr {$ref_center + $side * 1.775}] [expr {$mn0_y + 4.7}] \
            [expr {$ref_center + $side * 1.945}] [expr {$mn3_center_y - 4.7}]
    }
    rect locali [expr {$mn6_center + 0.965}] [expr {$mn6_y - 0.3}] \
        [expr {$ref_center - 1.775}] [expr {$mn6_y + 0.3}]

    # vss feed under the nfets
    set feed_y [expr {$mn0_y - 5.25}]
    set feed_x [expr {$width - 1.0}]
    hwire metal1 $feed_y 0.5 [expr {$mn6_center - 0.8}] $feed_x
    rect metal1 [expr {$feed_x - 2.0}] 0 $feed_x [expr {$feed_y + 0.25}]
    foreach x [list $mn6_center $ref_center] {
        rect locali [expr {$x - 0.8}] [expr {$feed_y - 0.35}] \
            [expr {$x + 0.8}] [expr {$feed_y + 0.55}]
        hwire viali $feed_y 0.2 [expr {$x - 0.6}] [expr {$x + 0.6}]
    }

    # Strap both mirror sources to the feed on metal2, because the li ring
    # alone drops tens of millivolts between them.
    foreach side {-1 1} {
        set strip [expr {$ref_center + $side * 1.29}]
        rect metal2 [expr {$strip - 0.25}] [expr {$feed_y - 0.25}] \
            [expr {$strip + 0.25}] [expr {$mn3_center_y + 3.0}]
        via metal1 metal2 $strip $feed_y $pad
        foreach y [list $mn0_y $mn3_center_y] {
            foreach offset {-2.5 0 2.5} {
                via metal1 metal2 $strip [expr {$y + $offset}] $pad
            }
        }
    }

    # iref gate strap, XMN0 diode and east pad
    rect metal1 [expr {$ref_center - 1.125}] [expr {$mn0_y + 4.16}] \
        [expr {$ref_center + 1.125}] [expr {$mn3_center_y - 4.16}]
    vwire metal1 $ref_center 0.23 [expr {$mn0_y + 3.9}] [expr {$mn0_y + 4.2}]
    hwire metal1 $iref_y 1.0 $ref_center $feed_x
    via metal1 metal2 [expr {$width - 1.3}] $iref_y $pad
    pin iref metal2 [expr {$width - 1.6}] [expr {$iref_y - 0.5}] $width [expr {$iref_y + 0.5}]

    # n3 from the XMN3 drain to its riser, which climbs on metal4 to the
    # enable switch XMN20 in the power control block
    via metal1 metal2 $ref_center [expr {$mn3_center_y + 2.0}] $pad
    rect metal2 [expr {$ref_center - 0.2}] [expr {$mn3_center_y + 1.75}] \
        [expr {$ref_center + 0.2}] [expr {$n3_y + 0.3}]
    hwire metal2 $n3_y 0.6 [expr {$ref_center - 0.2}] [expr {$n3_x + 0.35}]
    via metal2 metal4 $n3_x $n3_y 0.7
    vwire metal4 $n3_x 0.6 $n3_y $height

    # ----------------------------------------------------------------
    #  Supply ports
    # ----------------------------------------------------------------
    pin vdd metal2 0 [expr {$height - 3}] $width $height
    pin vss metal2 0 0 $width 3

    select top cell
}

# ======================================================================
#  Gain switch
# ======================================================================

# One row of small devices over a bank of metal3 tracks, one track a
# net. Every terminal drops to its own net's track on metal2: each gate
# from the west side of its device, the even strips from their bar and
# the odd strips from a bar that leaves on the east side. The block also
# holds the group A replica of the bias network (xbias_MN10,
# xbias_MN11). The gain_low pull-down stack stands in a band above the
# row, fed on metal4 and from the east edge.
set floorplan(gain_switch) {
    width     169.0    height    35.0
    track_y   1.0      track_step 1.0     row_y     22.5
    first_x   10.0     gap       2.4      well_gap  3.0
    band_y    32.3     band_gap  1.6      band_vdd_x 30.0    band_vss_x 27.0
}

# Tracks from the south edge. The first group enters from the west edge.
set switch_tracks {
    vss vdd np gain_low gl glb nsw ndp ndsw nddp n10 nha enb
    vbsw vbdump nbcs nbcsa nmb nml nbcas
}
set bank_tracks(gain_switch) $switch_tracks
set switch_pins {vbsw vbdump nbcs nbcsa nmb nml nbcas}

# name, kind, w, l, nf, even strips, odd strips, gate (for a resistor:
# name, res, -, l, -, low end, high end, -)
set switch_pmos {
    XMP2  pfet 1    0.15 1  vdd     glb     gain_low
    XMP3  pfet 1    0.15 1  vdd     gl      glb
    XMP4  pfet 5    1    8  vdd     nsw     np
    XMP5  pfet 5    0.15 4  nsw     vbsw    gl
    XMP6  pfet 5    1    8  vdd     ndp     np
    XMP7  pfet 5    0.15 4  ndp     vbdump  glb
    XMP10 pfet 4.125 1   13 vdd     nha     np
    XMP11 pfet 5    0.15 4  nha     nbcsa   gl
    XMP9  pfet 5    0.15 8  nml     nbcsa   glb
    XMP8  pfet 5    0.15 16 nmb     nbcs    gl
}
set switch_nmos {
    XMN2  nfet 0.5  0.15 1  vss     glb     gain_low
    XMN3  nfet 0.5  0.15 1  vss     gl      glb
    XMN4  nfet 4    0.15 2  vss     ndsw    ndsw
    XR1   res  -    4    -  ndsw    vbsw    -
    XMN5  nfet 0.42 2    1  vss     vbsw    gl
    XMN6  nfet 4    0.15 2  vss     nddp    nddp
    XR2   res  -    4    -  nddp    vbdump  -
    XMN7  nfet 0.42 2    1  vss     vbdump  glb
    XMN8  nfet 1    0.15 1  vss     nbcs    gl
    xbias_MN10 nfet 4 0.15 4 n10   nbcsa   nbcas
    xbias_MN11 nfet 4 0.15 1 vss   n10     nbcsa
    XMN40 nfet 1    0.15 1  vss     vbsw    enb
    XMN41 nfet 1    0.15 1  vss     vbdump  enb
    XMN42 nfet 1    0.15 1  vss     nsw     enb
    XMN43 nfet 1    0.15 1  vss     ndp     enb
    XMN44 nfet 1    0.15 1  vss     nha     enb
}

# The gain_low pull-down, seven devices in series from the east edge
set pull_down_count  7
set pull_down_length 17

# y of the track of NET in the track bank of BLOCK, whose tracks are
# listed in bank_tracks(BLOCK)
proc bank_track_y {block net} {
    global bank_tracks
    use_floorplan $block
    set k [lsearch $bank_tracks($block) $net]
    if {$k < 0} {error "no $block track for $net"}
    return [expr {$track_y + $track_step * $k}]
}

proc switch_track_y {net} {
    return [bank_track_y gain_switch $net]
}

# Metal2 drop from (x, y) to the track of NET in the bank being drawn
proc track_drop {net x y {width 0.26}} {
    global current_bank
    set track [bank_track_y $current_bank $net]
    vwire metal2 $x $width [expr {$track - 0.25}] $y
    via metal2 metal3 $x $track 0.5 0.32
}

# One guard-less MOS device with its lower left corner at (x0, y0) and
# its drops; returns the x of its east edge. Strip, pad and box offsets
# are those of the kit generator without a guard ring.
proc switch_mos {name kind w l nf even odd gate x0 y0} {
    # a _lvt suffix draws the low-threshold device on the same geometry
    set type [string map {_lvt _01v8_lvt} $kind]
    if {$type eq $kind} {set type ${kind}_01v8}
    set kind [string map {_lvt {}} $kind]
    if {$kind eq "nfet"} {
        set strip0 0.145
        set diff_y 0.44
        set pad_low 0.165
        set pad_high [expr {0.44 + $w + 0.275}]
        set box_w_extra 0.29
    } else {
        set strip0 0.325
        set diff_y 0.5
        set pad_low 0.18
        set pad_high [expr {0.5 + $w + 0.32}]
        set box_w_extra 0.65
    }
    set pitch [expr {$l + 0.29}]
    if {$nf > 1 && $pitch < 0.48} {set pitch 0.48}
    set x1 [expr {$x0 + $nf * $pitch + $box_w_extra}]
    device $name $type $x0 $y0 [list w $w l $l nf $nf guard 0] -corner

    # gate bars, joined on the west side when the pads alternate
    set alternate [expr {$nf > 1 && $l < 0.5}]
    set low {}
    set high {}
    for {set k 1} {$k <= $nf} {incr k} {
        set pad_x [expr {$x0 + $strip0 + $pitch * ($k - 0.5)}]
        if {!$alternate || $k % 2 == 1} {lappend low $pad_x} else {lappend high $pad_x}
    }
    set low_y [expr {$y0 + $pad_low}]
    hwire metal1 $low_y 0.23 [expr {$x0 - 0.75}] [lindex $low end]
    if {$alternate} {
        set high_y [expr {$y0 + $pad_high}]
        hwire metal1 $high_y 0.23 [expr {$x0 - 0.75}] [lindex $high end]
        vwire metal1 [expr {$x0 - 0.6}] 0.3 [expr {$low_y - 0.115}] [expr {$high_y + 0.115}]
    } elseif {$l < 0.5} {
        # the idle top pad alone is under the metal1 minimum area
        centred_rect metal1 [lindex $low 0] [expr {$y0 + $pad_high}] {0.4 0.23}
    }
    via metal1 metal2 [expr {$x0 - 0.6}] $low_y {0.3 0.32} 0.26
    track_drop $gate [expr {$x0 - 0.6}] $low_y

    # strips
    if {$nf == 1} {
        set even_y [expr {$y0 + $diff_y + $w / 2.0}]
        set odd_y  $even_y
    } else {
        set even_y [expr {$y0 + $diff_y + $w / 4.0}]
        set odd_y  [expr {$y0 + $diff_y + 3.0 * $w / 4.0}]
    }
    set pad_h [expr {min(0.4, $w)}]
    set evens {}
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $strip0 + $pitch * $i}]
        if {$i % 2 == 0} {
            via metal1 metal2 $x $even_y [list 0.26 $pad_h] 0.26
            lappend evens $x
        } else {
            via metal1 metal2 $x $odd_y [list 0.26 $pad_h] 0.26
            if {$i == 1} {set odd_first $x}
        }
    }
    if {[llength $evens] > 1} {
        hwire metal2 $even_y 0.4 [expr {[lindex $evens 0] - 0.13}] [expr {[lindex $evens end] + 0.13}]
    }
    track_drop $even [lindex $evens 0] $even_y
    set odd_x [expr {$x1 + 0.8}]
    hwire metal2 $odd_y [expr {min(0.4, $w)}] [expr {$odd_first - 0.13}] [expr {$odd_x + 0.13}]
    track_drop $odd $odd_x $odd_y
    return $x1
}

# Guard-less res_high_po of 0.35 um at (x0, y0); returns its east edge
proc switch_res {name l low high x0 y0} {
    set length [expr {$l + 4.16}]
    device $name res_high_po_0p35 $x0 $y0 [list w 0.35 l $l guard 0] -corner
    set centre [expr {$x0 + 0.175}]
    set low_y  [expr {$y0 + 1.08}]
    set high_y [expr {$y0 + $length - 1.08}]
    via metal1 metal2 $centre $low_y {0.32 0.5} 0.26
    track_drop $low $centre $low_y 0.32
    hwire metal1 $high_y 0.4 [expr {$x0 + 0.05}] [expr {$x0 + 1.06}]
    via metal1 metal2 [expr {$x0 + 0.9}] $high_y {0.32 0.4} 0.26
    track_drop $high [expr {$x0 + 0.9}] $high_y 0.32
    return [expr {$x0 + 0.35}]
}

# The pull-down stack: gates on a metal2 vdd bus below the band, each
# device's west strip joined on metal2 to the east strip of the next.
# Offsets are those of the guard-less nfet generator, as in switch_mos.
proc draw_pull_down {} {
    global pull_down_count pull_down_length
    use_floorplan gain_switch
    set box_w  [expr {$pull_down_length + 0.58}]
    set pitch  [expr {$pull_down_length + 0.29}]
    set east_x 148.0
    set bus_y  [expr {$band_y - 0.5}]
    set mid_y  [expr {$band_y + 0.65}]
    set gate_y [expr {$band_y + 0.165}]

    set last_x 0
    for {set k 0} {$k < $pull_down_count} {incr k} {
        set x0 [expr {$east_x - $k * ($box_w + $band_gap)}]
        device XMNPD$k nfet_01v8 $x0 $band_y \
            [list w 0.42 l $pull_down_length nf 1 guard 0] -corner
        set west_strip [expr {$x0 + 0.145}]
        set east_strip [expr {$west_strip + $pitch}]

        # gate down to the bus
        hwire metal1 $gate_y 0.23 [expr {$x0 - 0.75}] [expr {$west_strip + $pitch / 2.0}]
        vwire metal1 [expr {$x0 - 0.6}] 0.3 [expr {$bus_y - 0.15}] [expr {$gate_y + 0.115}]
        via metal1 metal2 [expr {$x0 - 0.6}] [expr {$bus_y + 0.1}] {0.3 0.32} 0.26

        # strips
        foreach strip [list $west_strip $east_strip] {
            via metal1 metal2 $strip $mid_y {0.26 0.4} 0.26
        }
        if {$k == 0} {
            hwire metal2 $mid_y 0.4 [expr {$east_strip - 0.13}] [expr {$width - 0.3}]
        } else {
            hwire metal2 $mid_y 0.4 [expr {$east_strip - 0.13}] [expr {$last_x + 0.13}]
        }
        set last_x $west_strip
    }

    # vdd bus, from the vdd track on metal4
    hwire metal2 $bus_y 0.4 [expr {$band_vdd_x - 0.35}] [expr {$east_x - 0.45}]
    via metal2 metal4 $band_vdd_x $bus_y 0.7
    vwire metal4 $band_vdd_x 0.6 [switch_track_y vdd] $bus_y
    via metal3 metal4 $band_vdd_x [switch_track_y vdd] 0.5 0.32

    # vss at the west end, on metal4 to the vss track
    hwire metal2 $mid_y 0.4 $band_vss_x [expr {$last_x + 0.13}]
    via metal2 metal4 $band_vss_x $mid_y 0.7
    vwire metal4 $band_vss_x 0.6 [switch_track_y vss] $mid_y
    via metal3 metal4 $band_vss_x [switch_track_y vss] 0.5 0.32

    # substrate tap along the band, tied to the vss end
    set tap_y [expr {$band_y + 1.9}]
    set tap_west [expr {$band_vss_x + 0.6}]
    set tap_east [expr {$east_x + $box_w}]
    rect psubdiff     $tap_west [expr {$tap_y - 0.25}] $tap_east [expr {$tap_y + 0.25}]
    rect locali       $tap_west [expr {$tap_y - 0.25}] $tap_east [expr {$tap_y + 0.25}]
    rect psubdiffcont [expr {$tap_west + 0.15}] [expr {$tap_y - 0.085}] \
        [expr {$tap_east - 0.15}] [expr {$tap_y + 0.085}]
    set tie_x [expr {$tap_west + 0.3}]
    rect viali [expr {$tie_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$tie_x + 0.085}] [expr {$tap_y + 0.085}]
    vwire metal1 $tie_x 0.3 [expr {$mid_y - 0.2}] [expr {$tap_y + 0.2}]
    via metal1 metal2 $tie_x $mid_y {0.3 0.4} 0.26

    # gain_low up the east edge, past the ends of the tracks
    set riser_x [expr {$width - 0.3}]
    vwire metal3 $riser_x 0.6 [switch_track_y gain_low] [expr {$mid_y + 0.35}]
    via metal2 metal3 $riser_x $mid_y 0.6
}

proc draw_gain_switch {} {
    global switch_tracks switch_pins switch_pmos switch_nmos bias_np_x current_bank
    use_floorplan gain_switch
    set current_bank gain_switch
    load gain_switch
    box 0 0 0 0

    # ----------------------------------------------------------------
    #  Devices
    # ----------------------------------------------------------------
    set x $first_x
    set pmos_west [expr {$x - 2.2}]
    foreach {name kind w l nf even odd gate} $switch_pmos {
        set x [expr {[switch_mos $name $kind $w $l $nf $even $odd $gate $x $row_y] + $gap}]
    }
    set pmos_east [expr {$x - $gap + 1.2}]
    set x [expr {$x + $well_gap}]
    set nmos_west [expr {$x - 2.2}]
    foreach {name kind w l nf even odd gate} $switch_nmos {
        if {$kind eq "res"} {
            set x [expr {[switch_res $name $l $even $odd $x $row_y] + $gap}]
        } else {
            set x [expr {[switch_mos $name $kind $w $l $nf $even $odd $gate $x $row_y] + $gap}]
        }
    }
    set nmos_east [expr {$x - $gap + 1.2}]

    # ----------------------------------------------------------------
    #  Wells and taps
    # ----------------------------------------------------------------
    set tap_y [expr {$row_y - 1.3}]
    rect nwell $pmos_west [expr {$tap_y - 0.6}] $pmos_east [expr {$row_y + 6.8}]
    foreach {diff cont west east net} [list nsubdiff nsubdiffcont $pmos_west $pmos_east vdd \
            psubdiff psubdiffcont $nmos_west $nmos_east vss] {
        set x1 [expr {$west + 0.4}]
        set x2 [expr {$east - 0.4}]
        rect $diff   $x1 [expr {$tap_y - 0.25}] $x2 [expr {$tap_y + 0.25}]
        rect locali  $x1 [expr {$tap_y - 0.25}] $x2 [expr {$tap_y + 0.25}]
        rect $cont   [expr {$x1 + 0.15}] [expr {$tap_y - 0.085}] [expr {$x2 - 0.15}] [expr {$tap_y + 0.085}]
        set tie_x [expr {$west + 0.6}]
        rect viali [expr {$tie_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$tie_x + 0.085}] [expr {$tap_y + 0.085}]
        rect metal1 [expr {$tie_x - 0.2}] [expr {$tap_y - 0.2}] [expr {$tie_x + 0.2}] [expr {$tap_y + 0.2}]
        via metal1 metal2 $tie_x $tap_y 0.4 0.26
        track_drop $net $tie_x $tap_y 0.4
    }

    # ----------------------------------------------------------------
    #  Tracks
    # ----------------------------------------------------------------
    foreach net $switch_tracks {
        set y [switch_track_y $net]
        set west 8.5
        if {$net in $switch_pins || $net eq "vss"} {set west 0}
        if {$net eq "vdd"} {set west 2.5}
        if {$net eq "np"} {set west 5.5}
        set east [expr {$width - 1.0}]
        if {$net eq "gain_low"} {set east $width}
        hwire metal3 $y 0.5 $west $east
    }
    foreach net {gl glb} {
        set y [switch_track_y $net]
        tag $net metal3 9.0 [expr {$y - 0.25}] 9.5 [expr {$y + 0.25}]
    }

    # vdd from the bias rail below, np up from the bias mirror gate
    vwire metal2 3.0 0.5 0 [switch_track_y vdd]
    via metal2 metal3 3.0 [switch_track_y vdd] 0.5 0.32
    vwire metal4 $bias_np_x 0.6 0 [switch_track_y np]
    via metal3 metal4 $bias_np_x [switch_track_y np] 0.5 0.32

    draw_pull_down

    # ----------------------------------------------------------------
    #  Ports
    # ----------------------------------------------------------------
    foreach net $switch_pins {
        set y [switch_track_y $net]
        via metal2 metal3 1.0 $y 0.5 0.32
        pin $net metal2 0 [expr {$y - 0.25}] 1.25 [expr {$y + 0.25}]
    }
    select clear
}

# ======================================================================
#  Power control
# ======================================================================

# The power control block with the power-down devices of the bias
# network: the timer capacitor at the west end, then a bank of metal3
# tracks under one row of small devices as in the gain switch, the timer
# resistor above the row and the enable pull-down stack in two bands at
# the top. The bias lines enter the bank from the channel on metal2
# under the capacitor, and the supplies, np, n3, enable and enb reach it
# on metal4 from the gain switch below.
set floorplan(power_control) {
    width     169.0    height    43.0
    track_y   1.0      track_step 1.0     track_west 44.0
    row_y     22.5     first_x   50.5     gap       2.4      well_gap  3.0
    cap_x     0.0      cap_y     0.0
    res_x     45.0     res_y     29.0
    band_y    32.5     band_step 4.0      band_east 148.0    band_gap  1.6
    vdd_x     87.0     vss_x     147.6
}

set bank_tracks(power_control) {
    vss vdd np n3 enable ena enb tdel chg chgb
    nbcg vbcg nbcas vbcas nbsf vbsf nbcs nbcsa nmb nml
}

# Nets that enter the bank from its west end
set power_west_nets {ena nbcg vbcg nbcas vbcas nbsf vbsf nbcs nbcsa nmb nml}

set power_pmos {
    XMP10 pfet 1    0.15 1  vdd     enb     enable
    XMP11 pfet 1    0.15 1  vdd     ena     enb
    XMP13 pfet 1    0.15 1  vdd     chg     tdel
    XMP14 pfet 1    0.15 1  vdd     chgb    chg
    xbias_MP20 pfet 2 0.15 1 vdd    np      ena
    xbias_MP30 pfet_lvt 4 0.35 1 vbcg  nbcg  chgb
    xbias_MP31 pfet_lvt 4 0.35 1 vbcas nbcas chgb
    xbias_MP32 pfet_lvt 4 0.35 1 vbsf  nbsf  chgb
}
set power_nmos {
    XMN10 nfet 0.5  0.15 1  vss     enb     enable
    XMN11 nfet 0.5  0.15 1  vss     ena     enb
    XMN12 nfet 1    0.15 1  vss     tdel    enb
    XMN13 nfet 0.5  0.15 1  vss     chg     tdel
    XMN14 nfet 0.5  0.15 1  vss     chgb    chg
    xbias_MN20 nfet 4 0.15 2 n3     np      ena
    xbias_MN21 nfet 1 0.15 1 vss    nbcg    enb
    xbias_MN22 nfet 1 0.15 1 vss    nbcas   enb
    xbias_MN23 nfet 1 0.15 1 vss    nbsf    enb
    xbias_MN24 nfet 1 0.15 1 vss    nbcs    enb
    xbias_MN25 nfet 1 0.15 1 vss    nbcsa   enb
    xbias_MN26 nfet 1 0.15 1 vss    nmb     enb
    xbias_MN27 nfet 1 0.15 1 vss    nml     enb
    xbias_MN30 nfet_lvt 2 0.15 1 vbcg  nbcg  chg
    xbias_MN31 nfet_lvt 2 0.15 1 vbcas nbcas chg
    xbias_MN32 nfet_lvt 2 0.15 1 vbsf  nbsf  chg
}

proc power_track_y {net} {
    return [bank_track_y power_control $net]
}

# The enable pull-down: seven devices in series, four in the lower band
# running west from band_east and three in the upper band running back
# east. Gates sit on a metal2 vdd bus under each band, fed on metal4.
proc draw_enable_pull_down {} {
    use_floorplan power_control
    set length 17
    set box_w  [expr {$length + 0.58}]
    set pitch  [expr {$length + 0.29}]
    set places {}
    for {set k 0} {$k < 4} {incr k} {
        lappend places [expr {$band_east - $k * ($box_w + $band_gap)}] $band_y
    }
    set upper_y [expr {$band_y + $band_step}]
    for {set k 3} {$k >= 1} {incr k -1} {
        lappend places [expr {$band_east - $k * ($box_w + $band_gap)}] $upper_y
    }

    # devices, gates down to their band's bus
    set ends {}
    set index 0
    foreach {x0 y0} $places {
        device XMNPE$index nfet_01v8 $x0 $y0 \
            [list w 0.42 l $length nf 1 guard 0] -corner
        set gate_y [expr {$y0 + 0.165}]
        set bus_y  [expr {$y0 - 0.5}]
        set west_strip [expr {$x0 + 0.145}]
        hwire metal1 $gate_y 0.23 [expr {$x0 - 0.75}] [expr {$west_strip + $pitch / 2.0}]
        vwire metal1 [expr {$x0 - 0.6}] 0.3 [expr {$bus_y - 0.15}] [expr {$gate_y + 0.115}]
        via metal1 metal2 [expr {$x0 - 0.6}] [expr {$bus_y + 0.1}] {0.3 0.32} 0.26
        set mid_y [expr {$y0 + 0.65}]
        foreach strip [list $west_strip [expr {$west_strip + $pitch}]] {
            via metal1 metal2 $strip $mid_y {0.26 0.4} 0.26
        }
        lappend ends [list $west_strip [expr {$west_strip + $pitch}] $mid_y]
        incr index
    }

    # chain: enable on the east strip of the first device, each west
    # strip of the lower band to the east strip of the next, the turn
    # between the bands, then east strips to west strips in the upper band
    lassign [lindex $ends 0] west east mid_y
    set enable_x [expr {$east + 0.8}]
    hwire metal2 $mid_y 0.4 [expr {$east - 0.13}] [expr {$enable_x + 0.2}]
    track_drop enable $enable_x $mid_y 0.4
    for {set k 0} {$k < 3} {incr k} {
        set here [lindex $ends $k]
        set next [lindex $ends [expr {$k + 1}]]
        hwire metal2 [lindex $here 2] 0.4 [expr {[lindex $next 1] - 0.13}] [expr {[lindex $here 0] + 0.13}]
    }
    lassign [lindex $ends 3] turn_x - low_y
    lassign [lindex $ends 4] - - high_y
    # The turn crosses the upper vdd bus, so it climbs on metal3.
    via metal2 metal3 $turn_x $low_y 0.5 0.32
    vwire metal3 $turn_x 0.5 $low_y $high_y
    via metal2 metal3 $turn_x $high_y 0.5 0.32
    for {set k 4} {$k < 6} {incr k} {
        set here [lindex $ends $k]
        set next [lindex $ends [expr {$k + 1}]]
        hwire metal2 [lindex $here 2] 0.4 [expr {[lindex $here 1] - 0.13}] [expr {[lindex $next 0] + 0.13}]
    }

    # vss at the east end of the upper band, on metal4 to the vss track
    lassign [lindex $ends 6] - last_east top_mid
    hwire metal2 $top_mid 0.4 [expr {$last_east - 0.13}] [expr {$vss_x + 0.35}]
    via metal2 metal4 $vss_x $top_mid 0.7
    vwire metal4 $vss_x 0.6 [power_track_y vss] $top_mid
    via metal3 metal4 $vss_x [power_track_y vss] 0.5 0.32

    # vdd buses, from the vdd track on metal4
    set bus_west [expr {$vdd_x - 0.35}]
    foreach y0 [list $band_y $upper_y] {
        set bus_y [expr {$y0 - 0.5}]
        hwire metal2 $bus_y 0.4 $bus_west [expr {$band_east - 0.45}]
        via metal2 metal4 $vdd_x $bus_y 0.7
    }
    vwire metal4 $vdd_x 0.6 [power_track_y vdd] [expr {$upper_y - 0.5}]
    via metal3 metal4 $vdd_x [power_track_y vdd] 0.5 0.32

    # substrate taps above each band, tied to the vss riser
    set tap_west [expr {$vdd_x + 1.0}]
    set tap_east [expr {$band_east + $box_w}]
    foreach y0 [list $band_y $upper_y] {
        set tap_y [expr {$y0 + 1.9}]
        rect psubdiff     $tap_west [expr {$tap_y - 0.25}] $tap_east [expr {$tap_y + 0.25}]
        rect locali       $tap_west [expr {$tap_y - 0.25}] $tap_east [expr {$tap_y + 0.25}]
        rect psubdiffcont [expr {$tap_west + 0.15}] [expr {$tap_y - 0.085}] \
            [expr {$tap_east - 0.15}] [expr {$tap_y + 0.085}]
    }
    set tap_y [expr {$band_y + 1.9}]
    rect viali [expr {$vss_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$vss_x + 0.085}] [expr {$tap_y + 0.085}]
    via metal1 metal4 $vss_x $tap_y 0.7 {} 0.6
    set tap_y [expr {$upper_y + 1.9}]
    set tie_x [expr {$vss_x - 0.6}]
    rect viali [expr {$tie_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$tie_x + 0.085}] [expr {$tap_y + 0.085}]
    vwire metal1 $tie_x 0.3 [expr {$top_mid - 0.2}] [expr {$tap_y + 0.2}]
    via metal1 metal2 $tie_x $top_mid {0.3 0.4} 0.26
}

proc draw_power_control {} {
    global power_pmos power_nmos power_west_nets current_bank bank_tracks
    use_floorplan power_control
    load power_control
    box 0 0 0 0
    set current_bank power_control

    # ----------------------------------------------------------------
    #  Row
    # ----------------------------------------------------------------
    set x $first_x
    set pmos_west [expr {$x - 2.2}]
    foreach {name kind w l nf even odd gate} $power_pmos {
        set x [expr {[switch_mos $name $kind $w $l $nf $even $odd $gate $x $row_y] + $gap}]
    }
    set pmos_east [expr {$x - $gap + 1.2}]
    set x [expr {$x + $well_gap}]
    set nmos_west [expr {$x - 2.2}]
    foreach {name kind w l nf even odd gate} $power_nmos {
        set x [expr {[switch_mos $name $kind $w $l $nf $even $odd $gate $x $row_y] + $gap}]
    }
    set nmos_east [expr {$x - $gap + 1.2}]

    # wells and taps
    set tap_y [expr {$row_y - 1.3}]
    rect nwell $pmos_west [expr {$tap_y - 0.6}] $pmos_east [expr {$row_y + 4.5}]
    foreach {diff cont west east net} [list nsubdiff nsubdiffcont $pmos_west $pmos_east vdd \
            psubdiff psubdiffcont $nmos_west $nmos_east vss] {
        set x1 [expr {$west + 0.4}]
        set x2 [expr {$east - 0.4}]
        rect $diff   $x1 [expr {$tap_y - 0.25}] $x2 [expr {$tap_y + 0.25}]
        rect locali  $x1 [expr {$tap_y - 0.25}] $x2 [expr {$tap_y + 0.25}]
        rect $cont   [expr {$x1 + 0.15}] [expr {$tap_y - 0.085}] [expr {$x2 - 0.15}] [expr {$tap_y + 0.085}]
        set tie_x [expr {$west + 0.6}]
        rect viali [expr {$tie_x - 0.085}] [expr {$tap_y - 0.085}] [expr {$tie_x + 0.085}] [expr {$tap_y + 0.085}]
        rect metal1 [expr {$tie_x - 0.2}] [expr {$tap_y - 0.2}] [expr {$tie_x + 0.2}] [expr {$tap_y + 0.2}]
        via metal1 metal2 $tie_x $tap_y 0.4 0.26
        track_drop $net $tie_x $tap_y 0.4
    }

    # ----------------------------------------------------------------
    #  Timer resistor and capacitor
    # ----------------------------------------------------------------
    set res_length 110
    device XRT res_high_po_0p35 $res_x [expr {$res_y - 0.175}] \
        [list w 0.35 l $res_length guard 0] -rotate 90 -corner
    set res_east [expr {$res_x + $res_length + 4.16}]
    foreach {net x1 x2} [list ena [expr {$res_x + 0.1}] [expr {$res_x + 2.1}] \
            tdel [expr {$res_east - 2.1}] [expr {$res_east - 0.1}]] {
        set x [expr {($x1 + $x2) / 2.0}]
        hwire metal1 $res_y 0.6 $x1 $x2
        via metal1 metal2 $x $res_y {0.4 0.5}
        track_drop $net $x $res_y 0.4
    }

    # The generator stops at 30 um unless its limits are raised.
    device XCT cap_mim_m3_1 $cap_x $cap_y {w 40 l 40 wmax 40 lmax 40} -corner
    set cap_east [expr {$cap_x + 41.86}]
    set cap_top  [expr {$cap_y + 40.4}]

    # bottom plate onto the vss track, top plate over the north end of the
    # kit's bottom-plate strap and down to the tdel track
    hwire metal3 [power_track_y vss] 0.5 [expr {$cap_east - 0.3}] $track_west
    set tab_x [expr {$cap_east - 4.0}]
    set tab_y [expr {$cap_top + 0.9}]
    set drop_x [expr {$track_west - 0.4}]
    vwire metal4 $tab_x 1.0 [expr {$cap_top - 0.5}] [expr {$tab_y + 0.3}]
    hwire metal4 $tab_y 0.6 [expr {$tab_x - 0.5}] [expr {$drop_x + 0.3}]
    vwire metal4 $drop_x 0.6 [power_track_y tdel] [expr {$tab_y + 0.3}]
    via metal3 metal4 $drop_x [power_track_y tdel] 0.5 0.32
    hwire metal3 [power_track_y tdel] 0.5 [expr {$drop_x - 0.25}] $track_west

    # ----------------------------------------------------------------
    #  Tracks
    # ----------------------------------------------------------------
    foreach net $bank_tracks(power_control) {
        set y [power_track_y $net]
        set east [expr {$width - 1.0}]
        if {$net eq "enable"} {set east $width}
        hwire metal3 $y 0.5 $track_west $east
    }

    draw_enable_pull_down

    # ----------------------------------------------------------------
    #  Ports
    # ----------------------------------------------------------------
    foreach net $power_west_nets {
        set y [power_track_y $net]
        via metal2 metal3 [expr {$track_west + 0.5}] $y 0.5 0.32
        pin $net metal2 [expr {$track_west - 0.5}] [expr {$y - 0.25}] \
            [expr {$track_west + 0.75}] [expr {$y + 0.25}]
    }
    select clear
}

# ======================================================================
#  Top cell
# ======================================================================

# Lower left corners of the blocks and the two supply spines beside the
# decoupling bank. The follower pair is centred between the two stage
# outputs. The gain switch sits just clear of the bias cell, because
# Magic merges vdd into the substrate where the two cells overlap. The bias lines cross
# the channel between the gain and bias cells on metal3 tracks from
# track_x, track_step apart. Sixteen tracks fill the channel up to the
# vss strap.
set floorplan(prance_lna) {
    gain_x      180.0    gain_y      0.0
    follower_y  108.3
    bias_x      391.5    bias_y      27.2
    switch_y    105.2    power_gap   1.0
    columns     5
    vdd_spine   {169.0 173.0}
    vss_spine   {174.5 178.5}
    jog_y       106.25   track_x     365.5    track_step  1.4
}

# One bias line across the channel: metal2 from each end to its track
# and metal3 along the track. An end west of the track is a west pad.
proc channel_net {name west_x west_y track east_x east_y} {
    foreach {x y} [list $west_x $west_y $east_x $east_y] {
        if {$x < $track} {
            hwire metal2 $y 0.6 $x [expr {$track + 0.35}]
        } else {
            hwire metal2 $y 0.6 [expr {$track - 0.35}] $x
        }
        via metal2 metal3 $track $y 0.7 0.5
    }
    vwire metal3 $track 0.6 [expr {min($west_y, $east_y)}] [expr {max($west_y, $east_y)}]
    set middle [expr {($west_y + $east_y) / 2.0}]
    tag $name metal3 [expr {$track - 0.3}] $middle [expr {$track + 0.3}] $middle
}

proc draw_prance_lna {} {
    draw_gain_core
    draw_follower_pair
    draw_decap_section
    draw_bias_core
    draw_gain_switch
    draw_power_control

    use_floorplan prance_lna
    load prance_lna
    box 0 0 0 0

    set decap_w    [floorplan_value decap_section width]
    set decap_h    [floorplan_value decap_section height]
    set gain_w     [floorplan_value gain_core width]
    set gain_h     [floorplan_value gain_core height]
    set half_w     [floorplan_value follower_pair half_width]
    set follower_w [expr {2 * $half_w + [floorplan_value follower_pair centre_gap]}]
    set follower_h [floorplan_value follower_pair height]
    set bias_w     [floorplan_value bias_core width]
    set out_cg_x   [expr {$gain_x + [floorplan_value gain_core out_cg_x]}]
    set out_cs_x   [expr {$gain_x + [floorplan_value gain_core out_cs_x]}]
    set follower_x [expr {($out_cg_x + $out_cs_x - $follower_w) / 2.0}]

    # ---- Blocks ------------------------------------------------------
    # The upper decoupling row is flipped so that both rows share the
    # vdd rail in the middle of the bank.
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $decap_w}]
        place_block decap_section xdecap[expr {$column + 1}] $x 0
        place_block decap_section xdecap[expr {$column + $columns + 1}] $x $decap_h v
    }
    place_block gain_core     xstages   $gain_x     $gain_y
    place_block follower_pair xfollower $follower_x $follower_y
    place_block bias_core     xbias     $bias_x     $bias_y
    place_block gain_switch   xgain     $bias_x     $switch_y
    set power_y [expr {$switch_y + [floorplan_value gain_switch height] + $power_gap}]
    place_block power_control xpower    $bias_x     $power_y

    # ---- vss ---------------------------------------------------------
    set bank_right [expr {$columns * $decap_w}]
    set gain_right [expr {$gain_x + $gain_w}]
    lassign $vss_spine spine_left spine_right
    foreach layer {metal1 metal2} {
        rect $layer $bank_right 0 $gain_x 3.0
    }
    rect metal3 $spine_left 0 $spine_right [expr {2 * $decap_h}]
    via_array metal2 metal3 $spine_left 0.2 $spine_right 2.8
    rect metal2 $bank_right [expr {2 * $decap_h - 3.0}] $spine_right \
        [expr {2 * $decap_h}]
    via_array metal2 metal3 $spine_left [expr {2 * $decap_h - 2.8}] $spine_right \
        [expr {2 * $decap_h - 0.2}]
    rect metal2 $spine_left $follower_y $follower_x [expr {$follower_y + 3.0}]
    via_array metal2 metal3 $spine_left [expr {$follower_y + 0.2}] $spine_right \
        [expr {$follower_y + 2.8}]

    # The load row's guard ring has no metal path to the gain cell's
    # rail, so its west side is tied to the spine.
    set ring_y [expr {$gain_y + [floorplan_value gain_core row_y]}]
    set ring_x [expr {$gain_x + [floorplan_value gain_core row_x] - 30.22}]
    hwire metal1 $ring_y 1.0 $spine_left $ring_x
    via_array metal1 metal3 [expr {$spine_left + 0.2}] [expr {$ring_y - 0.5}] \
        [expr {$spine_right - 0.2}] [expr {$ring_y + 0.5}]

    # The bias cell sits higher, so its vss rail drops to the main rail
    # on a strap at the east side of the channel. The strap runs on up
    # to the gain switch's vss track.
    set strap_left  [expr {$bias_x - 3.0}]
    set strap_right [expr {$bias_x - 1.0}]
    set switch_vss  [expr {$switch_y + [switch_track_y vss]}]
    foreach layer {metal1 metal2} {
        rect $layer $gain_right 0 $strap_right 3.0
    }
    rect metal2 $strap_left $bias_y $bias_x [expr {$bias_y + 3.0}]
    rect metal3 $strap_left 0 $strap_right [expr {$switch_vss + 0.25}]
    hwire metal3 $switch_vss 0.5 $strap_left [expr {$bias_x + 0.5}]
    via_array metal2 metal3 $strap_left 0.2 $strap_right 2.8
    via_array metal2 metal3 $strap_left [expr {$bias_y + 0.2}] $strap_right \
        [expr {$bias_y + 2.8}]

    # ---- vdd ---------------------------------------------------------
    # The gain and bias cells share one rail height, joined across the
    # channel. A metal3 spine beside the bank joins the bank, that rail
    # and the follower rail.
    lassign $vdd_spine spine_left spine_right
    set rail_low  [expr {$gain_h - 3.0}]
    foreach layer {metal1 metal2} {
        rect $layer $gain_right $rail_low $bias_x $gain_h
    }
    rect metal2 $spine_left $rail_low $gain_x $gain_h
    rect metal2 $bank_right [expr {$decap_h - 3.0}] $spine_right \
        [expr {$decap_h + 3.0}]
    set follower_top [expr {$follower_y + $follower_h}]
    rect metal2 $spine_left [expr {$follower_top - 3.0}] $follower_x \
        $follower_top
    rect metal3 $spine_left [expr {$decap_h - 3.0}] $spine_right $follower_top
    via_array metal2 metal3 $spine_left [expr {$decap_h - 2.8}] $spine_right \
        [expr {$decap_h + 2.8}]
    via_array metal2 metal3 $spine_left [expr {$rail_low + 0.2}] $spine_right \
        [expr {$gain_h - 0.2}]
    via_array metal2 metal3 $spine_left [expr {$follower_top - 2.8}] $spine_right \
        [expr {$follower_top - 0.2}]

    # ---- CG and CS outputs to the followers --------------------------
    # Mirror-image jogs, so both outputs carry the same wiring.
    set input_x [expr {[floorplan_value follower_pair follower_x] - 3.55}]
    foreach {name from to} [list \
            outcg $out_cg_x [expr {$follower_x + $input_x}] \
            outcs $out_cs_x [expr {$follower_x + $follower_w - $input_x}]] {
        vwire metal3 $from 1.0 [expr {$gain_h - 0.5}] [expr {$jog_y + 0.5}]
        hwire metal3 $jog_y 1.0 [expr {min($from, $to) - 0.5}] [expr {max($from, $to) + 0.5}]
        vwire metal3 $to 1.0 [expr {$jog_y - 0.5}] [expr {$follower_y + 0.5}]
        tag $name metal3 [expr {$to - 0.5}] [expr {$jog_y - 0.5}] \
            [expr {$to + 0.5}] [expr {$jog_y + 0.5}]
    }

    # ---- Bias lines across the channel -------------------------------
    # Every line has its own track, and every pad its own height on
    # each side, so no metal2 run meets another.
    set west          [expr {$gain_right - 0.5}]
    set east          [expr {$bias_x + 0.5}]
    set follower_east [expr {$follower_x + $follower_w - 0.5}]
    set lines {}
    foreach {name west_x west_y east_y} [list \
        vbsf   $follower_east [expr {$follower_y + [floorplan_value follower_pair vbsf_y]}] [bias_pad_y vbsf] \
        nbsf   $follower_east [expr {$follower_y + [floorplan_value follower_pair nbsf_y]}] [bias_pad_y nbsf] \
        vbcg   $west [floorplan_value gain_core vbcg_y]  [bias_pad_y vbcg] \
        vbcas  $west [floorplan_value gain_core vbcas_y] [bias_pad_y vbcas] \
        nbcg   $west [floorplan_value gain_core nbcg_y]  [bias_pad_y nbcg] \
        nbcas  $west [floorplan_value gain_core nbcas_y] [bias_pad_y nbcas] \
        nbcs   $west [floorplan_value gain_core nbcs_y]  [bias_pad_y nbcs] \
        biasa  $west [floorplan_value gain_core biasa_y] [bias_pad_y biasa] \
        biasb  $west [floorplan_value gain_core biasb_y] [bias_pad_y biasb]] {
        lappend lines $name $west_x $west_y $east [expr {$bias_y + $east_y}]
    }
    foreach name {vbsw vbdump} {
        lappend lines $name $west [floorplan_value gain_core ${name}_y] \
            $east [expr {$switch_y + [switch_track_y $name]}]
    }
    foreach name {nbcs nbcsa nmb nml nbcas} {
        lappend lines $name $east [expr {$bias_y + [bias_pad_y $name]}] \
            $east [expr {$switch_y + [switch_track_y $name]}]
    }
    set track $track_x
    set track_of [dict create]
    foreach {name west_x west_y east_x east_y} $lines {
        channel_net $name $west_x $west_y $track $east_x $east_y
        dict set track_of $name [list $track [expr {max($west_y, $east_y)}]]
        set track [expr {$track + $track_step}]
    }

    # ---- Bias lines up to the power control --------------------------
    # Each line climbs on its own track and runs east on metal2 under the
    # timer capacitor to the west end of the power control's bank.
    global power_west_nets
    set bank_west [expr {$bias_x + [floorplan_value power_control track_west]}]
    foreach name $power_west_nets {
        if {$name eq "ena"} continue
        lassign [dict get $track_of $name] x top
        set y [expr {$power_y + [power_track_y $name]}]
        vwire metal3 $x 0.6 [expr {$top - 0.25}] [expr {$y + 0.25}]
        via metal2 metal3 $x $y 0.7 0.5
        hwire metal2 $y 0.6 [expr {$x - 0.35}] $bank_west
    }

    # ---- Gain switch feeds from the bias cell below ------------------
    global bias_np_x
    set bias_top [expr {$bias_y + [floorplan_value bias_core height]}]
    vwire metal2 [expr {$bias_x + 3.0}] 0.5 [expr {$bias_top - 1.5}] [expr {$switch_y + 0.5}]
    vwire metal4 [expr {$bias_x + $bias_np_x}] 0.6 [expr {$bias_top - 0.5}] [expr {$switch_y + 0.5}]

    # ---- Power control feeds -----------------------------------------
    # vss, vdd and np climb from the gain switch's tracks, n3 from the
    # bias cell, and enb drops to the gain switch's enb track.
    foreach {net dx} {vss 45.5 vdd 46.7 np 47.9 enb 165.4} {
        set x [expr {$bias_x + $dx}]
        set low  [expr {$switch_y + [switch_track_y $net]}]
        set high [expr {$power_y + [power_track_y $net]}]
        via metal3 metal4 $x $low 0.5 0.32
        vwire metal4 $x 0.6 $low $high
        via metal3 metal4 $x $high 0.5 0.32
    }
    set n3_x [expr {$bias_x + [floorplan_value bias_core n3_x]}]
    set n3_high [expr {$power_y + [power_track_y n3]}]
    vwire metal4 $n3_x 0.6 [expr {$bias_top - 0.5}] $n3_high
    via metal3 metal4 $n3_x $n3_high 0.5 0.32

    # ena from the bank's west end to the followers
    set ena_y [expr {$power_y + [power_track_y ena]}]
    set ena_x [expr {$bias_x - 2.8}]
    set follower_xc [expr {$follower_x + $follower_w / 2.0}]
    hwire metal2 $ena_y 0.6 [expr {$ena_x - 0.35}] $bank_west
    via metal2 metal4 $ena_x $ena_y 0.7
    hwire metal4 $ena_y 0.6 [expr {$follower_xc - 0.3}] [expr {$ena_x + 0.3}]
    vwire metal4 $follower_xc 0.6 [expr {$follower_top - 1.0}] [expr {$ena_y + 0.3}]

    # ---- gain_low down the east edge beside iref ---------------------
    set core_east [expr {$bias_x + $bias_w}]
    set iref_y    [expr {$bias_y + [floorplan_value bias_core iref_y]}]
    set gain_low_y [expr {$iref_y + 2.6}]
    vwire metal3 [expr {$core_east - 0.3}] 0.6 [expr {$gain_low_y - 0.5}] \
        [expr {$switch_y + [switch_track_y gain_low] + 0.25}]

    # ---- enable up the east edge on metal4, beside gain_low ----------
    set enable_y [expr {$gain_low_y + 2.6}]
    set enable_high [expr {$power_y + [power_track_y enable]}]
    vwire metal4 [expr {$core_east - 0.3}] 0.6 [expr {$enable_y - 0.5}] [expr {$enable_high + 0.25}]
    via metal3 metal4 [expr {$core_east - 0.3}] $enable_high 0.5 0.32

    # ---- Ports -------------------------------------------------------
    set rfin_x    [expr {$gain_x + [floorplan_value gain_core cg_x]}]
    set aux_x     [expr {$gain_x + [floorplan_value gain_core aux_x]}]
    set outp_x    [expr {$follower_x + [floorplan_value follower_pair follower_x] + 4.2}]
    set outn_x    [expr {2 * $follower_x + $follower_w - $outp_x}]
    pin rfin metal2 [expr {$rfin_x - 0.5}] 0 [expr {$rfin_x + 0.5}] 1.0
    pin aux  metal2 [expr {$aux_x - 0.5}] 0 [expr {$aux_x + 0.5}] 1.0
    pin outp metal3 [expr {$outp_x - 0.5}] [expr {$follower_top - 1.0}] \
        [expr {$outp_x + 0.5}] $follower_top
    pin outn metal3 [expr {$outn_x - 0.5}] [expr {$follower_top - 1.0}] \
        [expr {$outn_x + 0.5}] $follower_top
    pin iref metal2 [expr {$core_east - 1.6}] [expr {$iref_y - 0.5}] \
        $core_east [expr {$iref_y + 0.5}]
    pin gain_low metal3 [expr {$core_east - 0.6}] [expr {$gain_low_y - 0.5}] \
        $core_east [expr {$gain_low_y + 0.5}]
    pin enable metal4 [expr {$core_east - 0.6}] [expr {$enable_y - 0.5}] \
        $core_east [expr {$enable_y + 0.5}]
    pin vdd  metal2 $spine_left $rail_low $gain_x $gain_h
    pin vss  metal2 $bank_right 0 $gain_x 3.0

    # ---- Labels on nets inside the blocks ----------------------------
    foreach {name layer x y} [list \
            dump metal3 [expr {$gain_x + [floorplan_value gain_core cs_x]}] \
                        [expr {$gain_y + [floorplan_value gain_core dump_y]}] \
            np   metal4 [expr {$bias_x + $bias_np_x}] [expr {$switch_y - 0.25}]] {
        centred_rect $layer $x $y 0.5
        tag $name $layer $x $y $x $y
    }
    select top cell
}

# ======================================================================
#  Batch run
# ======================================================================

drc off
draw_prance_lna
file mkdir build/gds
gds write build/gds/prance_lna.gds
quit -noprompt
