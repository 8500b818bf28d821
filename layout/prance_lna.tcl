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
    box [grid_um $x1] [grid_um $y1] [grid_um $x2] [grid_um $y2]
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

# Device columns with the y of their lower and upper devices, the load
# row, the capacitor columns, the routing lanes and the bias channel.
# The output padding cap C2 is to be retuned on the extracted netlist. It
# grows west from a fixed east edge (pad_east), so up to 8 um still clears
# C3.
set floorplan(gain_core) {
    width     116.0    height    92.9     rail      3.0
    cg_x      42.7     cg_y1     6.2      cg_y2     11.4
    cgr_x     52.1     rr_y      18.5
    cs_x      101.5    cs_y1     6.65     cs_y2     13.25
    csr_x     110.9    r1_x      92.4     r1_y      11.41
    aux_x     74.0     vbcs_y    17.85
    row_x     58.0     row_y     80.9     unit      3.33
    cgcap_x   16.0     cscap_x   74.45    c3_x      69.45
    cap_y1    19.2     cap_y2    46.2
    pad_w     7.0      pad_l     7.0      pad_east  91.8     pad_y     52.7
    lane_a    33.75    lane_b    34.75    lane_cs   93.3     vss_lane  56.95
    ch_vbcg   58.6     ch_vbcas  61.8     ch_nbcg   65.0     ch_nbcas  68.2
    bus_cg    70.0     bus_cs    71.4
}

proc draw_gain_core {} {
    use_floorplan gain_core
    load gain_core
    box 0 0 0 0

    set pad_x   [expr {$pad_east - ($pad_w + 1.86) / 2.0}]
    set nbcs_y  [expr {$cs_y2 + 1.0}]

    # load row: dummies at both ends, RCG units spread about the centre
    set cg_units {2 6 9 13 17}

    # ----------------------------------------------------------------
    #  Devices
    # ----------------------------------------------------------------
    device xcg_XM1 nfet_01v8 $cg_x  $cg_y1 {w 3 l 0.15 nf 24 viagb 100}
    device xcg_XM2 nfet_01v8 $cg_x  $cg_y2 {w 3 l 0.15 nf 24}
    device XMN8    nfet_01v8 $cgr_x $cg_y1 {w 3 l 0.15 nf 4 viagb 100}
    device XMN7    nfet_01v8 $cgr_x $cg_y2 {w 3 l 0.15 nf 4}
    device XRR     res_generic_po $cgr_x $rr_y {w 5 l 2.5}

    device xcs_XM1 nfet_01v8 $cs_x  $cs_y1 {w 4 l 0.15 nf 25 viagb 100}
    device xcs_XM2 nfet_01v8 $cs_x  $cs_y2 {w 4 l 0.15 nf 25}
    device XMN1    nfet_01v8 $csr_x $cs_y1 {w 4 l 0.15 nf 4 viagb 100}
    device XMN2    nfet_01v8 $csr_x $cs_y2 {w 4 l 0.15 nf 4}
    device xcs_R1  res_high_po_0p35 $r1_x $r1_y {l 10 viagb 100}

    device xload res_high_po_2p85 $row_x $row_y {l 11 nx 20 viagl 100 viagr 100}

    # Caps are mirrored so that the bottom-plate strap of the kit cell
    # faces west and the top plates can leave on metal4 to the east.
    device xcg_C1 cap_mim_m3_1 $cgcap_x $cap_y1 {w 30 l 30} -flip
    device xcg_C2 cap_mim_m3_1 $cgcap_x $cap_y2 {w 20 l 20} -flip
    device xcs_C1 cap_mim_m3_1 $cscap_x $cap_y1 {w 30 l 30} -flip
    device xcs_C3 cap_mim_m3_1 $c3_x    $cap_y2 {w 20 l 20} -flip
    device xcs_C2 cap_mim_m3_1 $pad_x   $pad_y  [list w $pad_w l $pad_l] -flip

    # ----------------------------------------------------------------
    #  Finger straps
    # ----------------------------------------------------------------
    finger_straps $cg_x  $cg_y1 24 3
    finger_straps $cg_x  $cg_y2 24 3
    finger_straps $cgr_x $cg_y1 4  3 0 1
    finger_straps $cgr_x $cg_y2 4  3 0 1
    finger_straps $cs_x  $cs_y1 25 4
    finger_straps $cs_x  $cs_y2 25 4
    finger_straps $csr_x $cs_y1 4  4 0 1
    finger_straps $csr_x $cs_y2 4  4 0 1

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

    # ring taps of the lower devices
    foreach {x half} [list $cg_x 6.0 $cgr_x 0.8 $cs_x 6.0 $csr_x 0.8 $r1_x 0.4] {
        rect metal1 [expr {$x - $half}] 2.9 [expr {$x - $half + 0.6}] 3.8
        rect metal1 [expr {$x + $half - 0.6}] 2.9 [expr {$x + $half}] 3.8
    }

    # The upper rings reach vss through the lower ones by short local
    # interconnect bridges.
    foreach {x half y1 y2} [list $cg_x 5.0 $cg_y1 $cg_y2  $cgr_x 0.8 $cg_y1 $cg_y2 \
            $cs_x 5.0 $cs_y1 $cs_y2  $csr_x 0.8 $cs_y1 $cs_y2] {
        set h [expr {($y2 - $y1) > 6.0 ? 2.0 : 1.5}]
        rect locali [expr {$x - $half}] [expr {$y1 + $h + 0.75}] \
            [expr {$x + $half}] [expr {$y2 - $h - 0.75}]
    }
    vwire locali $cgr_x 1.6 [expr {$cg_y2 + 2.25}] [expr {$rr_y - 3.9}]

    # ----------------------------------------------------------------
    #  CG stage
    # ----------------------------------------------------------------
    set cg_gate_west [expr {$cg_x - 7.015}]

    # rfin to the south edge
    vwire metal2 $cg_x 1.0 0 [expr {$cg_y1 - 0.5}]

    # ncg between the two devices
    foreach dx {-5.0 -2.0 2.0 5.0} {
        vwire metal2 [expr {$cg_x + $dx}] 0.8 [expr {$cg_y1 + 0.5}] [expr {$cg_y2 - 0.5}]
    }

    # outcg straight up to the north edge
    vwire metal3 $cg_x 1.0 [expr {$cg_y2 + 0.15}] $height
    rect via2 [expr {$cg_x - 0.35}] [expr {$cg_y2 + 0.3}] [expr {$cg_x + 0.35}] [expr {$cg_y2 + 1.2}]
    via metal2 metal3 $cg_x $bus_cg 0.5 0.32

    # vbcg lane to the CG gate and C1 top plate
    vwire metal3 $lane_a 0.5 5.8 [expr {$ch_vbcg + 0.3}]
    vwire metal3 $lane_a 0.7 5.8 7.0
    rect metal2 [expr {$lane_a - 0.3}] 5.8 $cg_gate_west 6.45
    rect via2 [expr {$lane_a - 0.16}] 5.95 [expr {$lane_a + 0.16}] 6.27
    via metal1 metal2 [expr {$cg_gate_west + 0.15}] 6.12 0.32
    rect metal4 [expr {$cgcap_x + 15.0}] 6.35 [expr {$lane_a + 0.35}] 7.0
    rect via3 [expr {$lane_a - 0.16}] 6.5 [expr {$lane_a + 0.16}] 6.82
    via metal2 metal3 $lane_a $ch_vbcg 0.5 0.32

    # vbcas lane to the CG cascode gate and C2 top plate
    vwire metal3 $lane_b 0.5 [expr {$cg_y2 - 0.3}] [expr {$ch_vbcas + 0.3}]
    rect metal2 [expr {$lane_b - 0.3}] [expr {$cg_y2 - 0.3}] $cg_gate_west [expr {$cg_y2 + 0.3}]
    via metal2 metal3 $lane_b $cg_y2 0.5 0.32
    via metal1 metal2 [expr {$cg_gate_west + 0.15}] $cg_y2 0.32
    rect metal4 [expr {$cgcap_x + 10.0}] 45.0 [expr {$lane_b + 0.3}] 46.0
    via metal3 metal4 $lane_b 45.5 0.5 0.32
    via metal2 metal3 $lane_b $ch_vbcas 0.5 0.32

    # CG caps bottom plates to vss
    rect metal3 [expr {$cgcap_x - 9.0}] 34.3 [expr {$cgcap_x + 9.0}] 36.1
    rect metal3 [expr {$cgcap_x - 15.0}] 0.3 [expr {$cgcap_x + 13.0}] 4.1
    rect via2 [expr {$cgcap_x - 14.7}] 0.6 [expr {$cgcap_x + 12.7}] 2.4

    # ----------------------------------------------------------------
    #  CG replica
    # ----------------------------------------------------------------
    set n8_x    [expr {$cgr_x - 0.85}]
    set nbcg_x  [expr {$cgr_x + 0.7}]
    set nbcas_x [expr {$cgr_x + 2.55}]

    # n7 between the replica devices
    vwire metal2 [expr {$cgr_x - 0.65}] 0.6 [expr {$cg_y1 + 0.5}] [expr {$cg_y2 - 0.5}]

    # n8 from the XMN8 source to XRR
    vwire metal3 $n8_x 0.6 [expr {$cg_y1 - 1.1}] 16.8
    via metal2 metal3 $n8_x [expr {$cg_y1 - 0.75}] 0.5 0.32
    via metal2 metal3 $n8_x 16.4 0.5 0.32
    via metal1 metal2 $n8_x 15.65 0.32
    vwire metal2 $n8_x 0.5 15.4 16.5

    # nbcg from the channel to the XMN7 drain and the XMN8 gate
    vwire metal3 $nbcg_x 0.5 7.9 [expr {$ch_nbcg + 0.3}]
    via metal2 metal3 $nbcg_x [expr {$cg_y2 + 0.75}] 0.5 0.32
    via metal2 metal3 $nbcg_x 8.6 0.5 0.32
    via metal1 metal2 $nbcg_x [expr {$cg_y1 + 1.82}] 0.32
    vwire metal2 $nbcg_x 0.4 7.8 8.7
    via metal2 metal3 $nbcg_x $ch_nbcg 0.5 0.32

    # nbcas from the channel to the XMN7 gate
    rect metal1 [expr {$cgr_x + 0.9}] [expr {$cg_y2 + 1.66}] [expr {$cgr_x + 2.85}] [expr {$cg_y2 + 1.98}]
    vwire metal3 $nbcas_x 0.5 13.4 [expr {$ch_nbcas + 0.3}]
    via metal1 metal2 $nbcas_x [expr {$cg_y2 + 1.82}] 0.32
    via metal2 metal3 $nbcas_x 13.66 0.5 0.32
    vwire metal2 $nbcas_x 0.32 13.0 13.9
    via metal2 metal3 $nbcas_x $ch_nbcas 0.5 0.32

    # XRR low end to the vss lane
    rect metal1 [expr {$cgr_x + 1.9}] 20.3 [expr {$vss_lane - 0.25}] 21.3
    via metal1 metal2 [expr {$vss_lane - 0.55}] 20.8 0.32

    # ----------------------------------------------------------------
    #  CS stage
    # ----------------------------------------------------------------
    set cs_gate_west [expr {$cs_x - 6.955}]

    # source to the vss rail
    foreach dx {-4.5 -1.5 1.5 4.5} {
        vwire metal2 [expr {$cs_x + $dx}] 0.8 0 [expr {$cs_y1 - 0.5}]
    }

    # ncs between the two devices
    foreach dx {-5.0 -2.0 2.0 5.0} {
        vwire metal2 [expr {$cs_x + $dx}] 0.8 [expr {$cs_y1 + 0.5}] [expr {$cs_y2 - 0.5}]
    }

    # outcs straight up to the north edge
    vwire metal3 $cs_x 1.0 [expr {$cs_y2 + 0.3}] $height
    rect via2 [expr {$cs_x - 0.35}] [expr {$cs_y2 + 0.4}] [expr {$cs_x + 0.35}] [expr {$cs_y2 + 1.6}]
    via metal2 metal3 $cs_x $bus_cs 0.5 0.32

    # aux from the C1 bottom plate to the south edge
    vwire metal2 $aux_x 1.0 0 4.0
    vwire metal3 $aux_x 1.0 3.3 4.1
    rect via2 [expr {$aux_x - 0.16}] 3.45 [expr {$aux_x + 0.16}] 3.85

    # ng from the C1 top plate to R1 and the CS gate
    rect metal4 89.5 4.9 92.3 5.9
    rect metal3 91.6 4.9 93.1 5.9
    rect via3 91.75 5.24 92.07 5.56
    rect via2 92.6 5.24 92.92 5.56
    rect metal2 92.45 5.1 93.6 5.7
    rect metal1 92.2 5.0 $cs_gate_west 5.8
    rect via1 93.2 5.27 93.46 5.53

    # vbcas lane to the CS cascode gate and C3 top plate
    vwire metal3 $lane_cs 0.5 [expr {$cs_y2 - 0.3}] [expr {$ch_vbcas + 0.3}]
    rect metal2 [expr {$lane_cs - 0.3}] [expr {$cs_y2 - 0.3}] $cs_gate_west [expr {$cs_y2 + 0.3}]
    via metal2 metal3 $lane_cs $cs_y2 0.5 0.32
    via metal1 metal2 [expr {$cs_gate_west - 0.15}] $cs_y2 0.32
    rect metal4 79.5 40.0 [expr {$lane_cs + 0.3}] 41.0
    via metal3 metal4 $lane_cs 40.5 0.5 0.32
    via metal2 metal3 $lane_cs $ch_vbcas 0.5 0.32

    # vbcs from R1 to its pad
    via metal1 metal2 $r1_x $vbcs_y 0.32
    rect metal2 [expr {$r1_x - 0.2}] [expr {$vbcs_y - 0.3}] $width [expr {$vbcs_y + 0.3}]

    # C2 top plate onto outcs
    rect metal4 [expr {$pad_x + 1.0}] [expr {$pad_y - 0.5}] [expr {$cs_x + 0.3}] [expr {$pad_y + 0.5}]
    via metal3 metal4 $cs_x $pad_y 0.5 0.32

    # C3 and C2 bottom plates to vss through the lane
    vwire metal2 $vss_lane 1.5 0 55.0
    rect metal3 [expr {$vss_lane - 0.75}] 37.0 58.7 55.0
    vwire via2 $vss_lane 0.9 37.5 54.5
    rect metal3 80.2 50.5 [expr {$pad_x + 0.5}] 54.9

    # ----------------------------------------------------------------
    #  CS replica
    # ----------------------------------------------------------------
    set nbcas_x [expr {$csr_x + 0.75}]
    set nbcs_x  [expr {$csr_x + 3.2}]

    # source to the vss rail
    rect metal2 [expr {$csr_x + 0.3}] 0 [expr {$csr_x + 1.0}] [expr {$cs_y1 - 0.5}]

    # n1 between the replica devices
    rect metal2 [expr {$csr_x - 0.9}] [expr {$cs_y1 + 0.5}] [expr {$csr_x - 0.4}] [expr {$cs_y2 - 0.5}]

    # nbcs from the XMN2 drain to its pad and the XMN1 gate
    rect metal2 [expr {$csr_x + 1.0}] [expr {$cs_y2 + 0.15}] $width [expr {$cs_y2 + 1.85}]
    vwire metal2 $nbcs_x 0.6 8.4 [expr {$cs_y2 + 0.5}]
    rect metal1 [expr {$csr_x + 1.9}] 8.5 [expr {$nbcs_x + 0.3}] 9.1
    via metal1 metal2 $nbcs_x 8.8 0.32

    # nbcas from the channel to the XMN2 gate
    vwire metal3 $nbcas_x 0.5 15.6 [expr {$ch_nbcas + 0.3}]
    via metal1 metal2 $nbcas_x [expr {$cs_y2 + 2.32}] 0.32
    vwire metal2 $nbcas_x 0.32 15.4 16.4
    via metal2 metal3 $nbcas_x 16.2 0.5 0.32
    via metal2 metal3 $nbcas_x $ch_nbcas 0.5 0.32

    # ----------------------------------------------------------------
    #  Bias channel
    # ----------------------------------------------------------------
    foreach {y x1} [list $ch_vbcg [expr {$lane_a - 0.3}] $ch_vbcas [expr {$lane_b - 0.3}] \
            $ch_nbcg [expr {$cgr_x + 0.4}] $ch_nbcas [expr {$cgr_x + 2.25}]] {
        hwire metal2 $y 0.6 $x1 $width
    }

    # ----------------------------------------------------------------
    #  Load row
    # ----------------------------------------------------------------
    set low_top [expr {$row_y - 5.475}]
    set high_bottom [expr {$row_y + 5.475}]
    rect metal2 [expr {$row_x - 7.5 * $unit - 0.5}] [expr {$bus_cg - 0.4}] \
        [expr {$row_x + 7.5 * $unit + 0.5}] [expr {$bus_cg + 0.4}]
    rect metal2 [expr {$row_x - 8.5 * $unit - 0.5}] [expr {$bus_cs - 0.4}] \
        [expr {$cs_x + 0.5}] [expr {$bus_cs + 0.4}]
    for {set i 1} {$i <= 18} {incr i} {
        set x [expr {$row_x + ($i - 9.5) * $unit}]
        vwire metal1 $x 1.0 [expr {$high_bottom + 0.5}] [expr {$height - 1.0}]
        if {$i in $cg_units} {set bus $bus_cg} else {set bus $bus_cs}
        vwire metal1 $x 1.0 [expr {$bus - 0.4}] [expr {$low_top - 1.0}]
        via metal1 metal2 $x $bus 0.6 0.6
    }

    # Dummy units are tied to the row guard ring at both ends, so every
    # terminal sits on vss and LVS drops them.
    foreach side {-1 1} {
        set x [expr {$row_x + $side * 9.5 * $unit}]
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
    pin outcg metal3 [expr {$cg_x - 0.5}] [expr {$height - 1.0}] [expr {$cg_x + 0.5}] $height
    pin outcs metal3 [expr {$cs_x - 0.5}] [expr {$height - 1.0}] [expr {$cs_x + 0.5}] $height
    foreach {name y} [list vbcg $ch_vbcg vbcas $ch_vbcas nbcg $ch_nbcg nbcas $ch_nbcas \
            vbcs $vbcs_y nbcs $nbcs_y] {
        pin $name metal2 [expr {$width - 1.2}] [expr {$y - 0.6}] $width [expr {$y + 0.6}]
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

# One half (sf_buffer) and the pair, mirrored about the centre gap
set floorplan(follower_pair) {
    half_width  31.8     height      34.8     rail        3.0
    centre_gap  3.5
    follower_x  5.5      follower_y  25.5
    sink_x      21.0     sink_y      7.85
    cap_x       23.17    cap_y       11.0
    nbsf_y      13.4     vbsf_y      16.7
}

proc draw_sf_buffer {} {
    use_floorplan follower_pair
    load sf_buffer
    box 0 0 0 0
    set top_y [expr {$height - $rail}]
    set xf $follower_x
    set yf $follower_y
    set xs $sink_x
    set ys $sink_y
    set trunk_x [expr {$xf + 4.2}]
    set strip_via {{0.32 0.5} 0.26 0.4}

    # ----------------------------------------------------------------
    #  Devices
    # ----------------------------------------------------------------
    device XM1 nfet_01v8_lvt $xf $yf {w 10 l 0.15 nf 10}
    device XM2 nfet_01v8     $xs $ys {w 8 l 0.5 nf 25}
    device XC1 cap_mim_m3_1  $cap_x $cap_y {w 15 l 15}

    # ----------------------------------------------------------------
    #  Isolated p-well of the follower
    # ----------------------------------------------------------------
    rect dnwell [expr {$xf - 4.65}] [expr {$yf - 7.45}] [expr {$xf + 4.65}] [expr {$yf + 7.45}]
    rect nwell [expr {$xf - 5.05}] [expr {$yf - 7.85}] [expr {$xf + 5.05}] [expr {$yf - 6.4}]
    rect nwell [expr {$xf - 5.05}] [expr {$yf + 6.4}]  [expr {$xf + 5.05}] [expr {$yf + 7.85}]
    rect nwell [expr {$xf - 5.05}] [expr {$yf - 7.85}] [expr {$xf - 3.6}]  [expr {$yf + 7.85}]
    rect nwell [expr {$xf + 3.6}]  [expr {$yf - 7.85}] [expr {$xf + 5.05}] [expr {$yf + 7.85}]

    # n-well tap ring, contacted to vdd under the north rail
    foreach {x1 y1 x2 y2} [list \
            -4.55 -7.35 4.55 -6.85 \
            -4.55 6.85 4.55 7.35 \
            -4.55 -7.35 -4.05 7.35 \
            4.05 -7.35 4.55 7.35] {
        rect nsubdiff [expr {$xf + $x1}] [expr {$yf + $y1}] [expr {$xf + $x2}] [expr {$yf + $y2}]
        rect locali [expr {$xf + $x1}] [expr {$yf + $y1}] [expr {$xf + $x2}] [expr {$yf + $y2}]
    }
    foreach {x1 y1 x2 y2} [list \
            -4.385 -7.185 4.385 -7.015 \
            -4.385 7.015 4.385 7.185 \
            -4.385 -7.185 -4.215 7.185 \
            4.215 -7.185 4.385 7.185] {
        rect nsubdiffcont [expr {$xf + $x1}] [expr {$yf + $y1}] [expr {$xf + $x2}] [expr {$yf + $y2}]
    }
    rect viali [expr {$xf - 3.8}] [expr {$yf + 7.015}] [expr {$xf + 3.8}] [expr {$yf + 7.185}]

    # ----------------------------------------------------------------
    #  Rails
    # ----------------------------------------------------------------
    via_array metal1 metal2 0 0 $half_width $rail 0.5
    via_array metal1 metal2 0 $top_y $half_width $height 0.5

    # ----------------------------------------------------------------
    #  Follower XM1
    # ----------------------------------------------------------------

    # gate straps and input
    rect metal1 [expr {$xf - 3.3}] [expr {$yf - 5.6}] [expr {$xf + 2.45}] [expr {$yf - 5.15}]
    rect metal1 [expr {$xf - 3.3}] [expr {$yf + 5.15}] [expr {$xf + 2.45}] [expr {$yf + 5.6}]
    rect metal1 [expr {$xf - 3.3}] [expr {$yf - 5.6}] [expr {$xf - 2.75}] [expr {$yf + 5.6}]
    rect via1   [expr {$xf - 3.155}] [expr {$yf - 5.505}] [expr {$xf - 2.895}] [expr {$yf - 5.245}]
    rect metal2 [expr {$xf - 3.95}] [expr {$yf - 5.85}] [expr {$xf - 2.75}] [expr {$yf - 5.1}]
    rect via2   [expr {$xf - 3.75}] [expr {$yf - 5.7}] [expr {$xf - 3.35}] [expr {$yf - 5.3}]
    rect metal3 [expr {$xf - 3.85}] 0 [expr {$xf - 3.25}] [expr {$yf - 5.1}]
    pin in metal3 [expr {$xf - 3.85}] 0.5 [expr {$xf - 3.25}] 1.5

    # odd strips to vdd, even strips to out
    foreach {bar_y net} [list 3.75 vdd -1.25 vdd 1.25 out -3.75 out] {
        set y [expr {$yf + $bar_y}]
        strip_vias $xf 10 0.48 [expr {$net eq "vdd"}] $y {*}$strip_via
        if {$net eq "vdd"} {
            hwire metal2 $y 0.4 [expr {$xf - 4.2}] [expr {$xf + 2.12}]
        } else {
            hwire metal2 $y 0.4 [expr {$xf - 2.6}] [expr {$trunk_x + 0.3}]
            via metal1 metal2 [expr {$xf + 3.0}] $y {0.4 0.5} 0.26 0.4
            via metal2 metal3 $trunk_x $y
        }
    }
    rect metal2 [expr {$xf - 4.2}] [expr {$yf - 1.45}] [expr {$xf - 3.6}] $top_y

    # body tap ring on the source
    rect metal1 [expr {$xf + 2.8}] [expr {$yf - 5.5}] [expr {$xf + 3.2}] [expr {$yf + 5.5}]
    rect viali  [expr {$xf + 2.885}] [expr {$yf - 5.4}] [expr {$xf + 3.055}] [expr {$yf + 5.4}]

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

    # ----------------------------------------------------------------
    #  Ports
    # ----------------------------------------------------------------
    pin inp  metal3 [expr {$input_x - 0.5}] 0 [expr {$input_x + 0.5}] 1.0
    pin inn  metal3 [expr {$width - $input_x - 0.5}] 0 [expr {$width - $input_x + 0.5}] 1.0
    pin outp metal3 [expr {$trunk_x - 0.5}] [expr {$height - 1}] [expr {$trunk_x + 0.5}] $height
    pin outn metal3 [expr {$width - $trunk_x - 0.5}] [expr {$height - 1}] [expr {$width - $trunk_x + 0.5}] $height
    pin vbsf metal2 [expr {$width - 1}] [expr {$vbsf_y - 0.5}] $width [expr {$vbsf_y + 0.5}]
    pin nbsf metal2 [expr {$width - 1}] [expr {$nbsf_y - 0.5}] $width [expr {$nbsf_y + 0.5}]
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
    width     137.5    height    71.5
    row_x     2.5      row_y     64.5     pitch     1.29
    cap_x     1.0      cap_y     4.5      cap_step  33.0
    filter_x  3.0      filter_y  37.5     track_y   50.0     step      3.0
    drop_x    118.5    drop_step 1.5
    rc_x      125.0    rc_length 4.0      mirror_y  37.8
    mn6_x     126.5    ref_x     129.8    mn3_y     48.9     iref_y    48.4
}

# Filter order, which sets each filter's pad and track
set bias_filters {
    XRF1 nbcg  vbcg
    XRF2 nbcas vbcas
    XRF3 nbcs  vbcs
    XRF4 nbsf  vbsf
}

# y of the west pad of bias net NET in the bias cell
proc bias_pad_y {net} {
    global bias_filters
    use_floorplan bias_core
    set k 0
    foreach {name nb_net vb_net} $bias_filters {
        if {$net eq $vb_net} {return [expr {$filter_y + $step * $k}]}
        if {$net eq $nb_net} {return [expr {$track_y + $step * $k}]}
        incr k
    }
    error "no bias pad for $net"
}

proc draw_bias_core {} {
    global bias_filters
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
        XMP4_W   20  nbcs
        XMP1_W   14  nbcg
        XMP3_W   4   nbsf
        XMP2_W   4   nbcas
        XMP0_W   4   np
        XMP0_E   4   np
        XMP2_E   4   nbcas
        XMP3_E   4   nbsf
        XMP1_E   14  nbcg
        XMP4_E   19  nbcs
        DUMMY_E  1   dummy
    }
    set source_y [expr {$row_y + 1.5}]
    set drain_y  [expr {$row_y - 1.6}]
    set pad      {0.4 0.5}

    set x $row_x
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

        if {$gate_first eq ""} {set gate_first $gate_left}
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
        }
    }
    set np_x [expr {$gate_last - 0.5}]

    # gate straps, both ends
    rect metal1 $gate_first [expr {$row_y + 2.705}] $gate_last [expr {$row_y + 3.4}]
    rect metal1 $gate_first [expr {$row_y - 3.4}] $gate_last [expr {$row_y - 2.705}]

    # n-well and tap to vdd
    rect nwell        [expr {$row_x - 1.0}] [expr {$row_y - 3.0}] [expr {$x + 1.0}] [expr {$row_y + 5.4}]
    rect nsubdiff     [expr {$row_x - 0.5}] [expr {$row_y + 4.3}] [expr {$x + 0.5}] [expr {$row_y + 5.0}]
    rect locali       [expr {$row_x - 0.4}] [expr {$row_y + 4.4}] [expr {$x + 0.4}] [expr {$row_y + 4.9}]
    rect nsubdiffcont [expr {$row_x - 0.3}] [expr {$row_y + 4.565}] [expr {$x + 0.3}] [expr {$row_y + 4.735}]
    rect viali        [expr {$row_x - 0.3}] [expr {$row_y + 4.565}] [expr {$x + 0.3}] [expr {$row_y + 4.735}]

    # ----------------------------------------------------------------
    #  Filter capacitors
    # ----------------------------------------------------------------
    for {set k 0} {$k < 4} {incr k} {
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
    foreach {name east_net west_net} $bias_filters {
        set y [bias_pad_y $west_net]
        device $name res_high_po_0p35 $filter_x [expr {$y - 0.175}] \
            {w 0.35 l 110 guard 0} -rotate 90 -corner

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
        hwire metal1 $y 0.5 115.1 [expr {$net_drop_x + 0.2}]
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

    # np from the mirror gate strap to the XMN3 drain
    # The jog leaves the strap below the row to clear the east dummy gate pad.
    set np_y [expr {$row_y - 4.05}]
    rect metal1 [expr {$np_x - 0.5}] [expr {$np_y - 0.25}] $np_x [expr {$row_y - 2.705}]
    rect metal1 [expr {$np_x - 0.5}] [expr {$np_y - 0.25}] [expr {$ref_center + 0.2}] [expr {$np_y + 0.25}]
    via metal1 metal2 $ref_center $np_y $pad
    via metal1 metal2 $ref_center [expr {$mn3_center_y + 2.0}] $pad
    rect metal2 [expr {$ref_center - 0.2}] [expr {$mn3_center_y + 1.75}] \
        [expr {$ref_center + 0.2}] [expr {$np_y + 0.25}]

    # ----------------------------------------------------------------
    #  Supply ports
    # ----------------------------------------------------------------
    pin vdd metal2 0 [expr {$height - 3}] $width $height
    pin vss metal2 0 0 $width 3

    select top cell
}

# ======================================================================
#  Top cell
# ======================================================================

# Lower left corners of the blocks and the two supply spines beside the
# decoupling bank. The bias lines cross the channel between the gain and
# bias cells on metal3 tracks from track_x, track_step apart.
set floorplan(prance_lna) {
    gain_x      180.0    gain_y      0.0
    follower_x  218.55   follower_y  97.0
    bias_x      316.0    bias_y      21.4
    columns     5
    vdd_spine   {169.0 173.0}
    vss_spine   {174.5 178.5}
    jog_y       95.0     track_x     298.0    track_step  2.0
}

# One bias line across the channel: metal2 from the west pad to its
# track, metal3 up or down the track, metal2 on to the east pad.
proc channel_net {name west_x west_y track east_x east_y} {
    hwire metal2 $west_y 0.6 $west_x [expr {$track + 0.35}]
    hwire metal2 $east_y 0.6 [expr {$track - 0.35}] $east_x
    vwire metal3 $track 0.6 [expr {min($west_y, $east_y)}] [expr {max($west_y, $east_y)}]
    via metal2 metal3 $track $west_y 0.7 0.5
    via metal2 metal3 $track $east_y 0.7 0.5
    set middle [expr {($west_y + $east_y) / 2.0}]
    tag $name metal3 [expr {$track - 0.3}] $middle [expr {$track + 0.3}] $middle
}

proc draw_prance_lna {} {
    draw_gain_core
    draw_follower_pair
    draw_decap_section
    draw_bias_core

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

    # ---- Blocks ------------------------------------------------------
    # The upper decoupling row is flipped so that both rows share the
    # vdd rail in the middle of the bank.
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$column * $decap_w}]
        place_block decap_section xdecap[expr {$column + 1}] $x 0
        place_block decap_section xdecap[expr {$column + $columns + 1}] $x $decap_h v
    }
    place_block gain_core     xgain     $gain_x     $gain_y
    place_block follower_pair xfollower $follower_x $follower_y
    place_block bias_core     xbias     $bias_x     $bias_y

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
    hwire metal1 $ring_y 1.0 $spine_left [expr {$gain_x + 24.45}]
    via_array metal1 metal3 [expr {$spine_left + 0.2}] [expr {$ring_y - 0.5}] \
        [expr {$spine_right - 0.2}] [expr {$ring_y + 0.5}]

    # The bias cell sits higher, so its vss rail drops to the main rail
    # on a strap at the east side of the channel.
    set strap_left  [expr {$bias_x - 3.0}]
    set strap_right [expr {$bias_x - 1.0}]
    foreach layer {metal1 metal2} {
        rect $layer $gain_right 0 $strap_right 3.0
    }
    rect metal2 $strap_left $bias_y $bias_x [expr {$bias_y + 3.0}]
    rect metal3 $strap_left 0 $strap_right [expr {$bias_y + 3.0}]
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
            outcg [expr {$gain_x + [floorplan_value gain_core cg_x]}] \
                  [expr {$follower_x + $input_x}] \
            outcs [expr {$gain_x + [floorplan_value gain_core cs_x]}] \
                  [expr {$follower_x + $follower_w - $input_x}]] {
        vwire metal3 $from 1.0 [expr {$gain_h - 0.5}] [expr {$jog_y + 0.5}]
        hwire metal3 $jog_y 1.0 [expr {min($from, $to) - 0.5}] [expr {max($from, $to) + 0.5}]
        vwire metal3 $to 1.0 [expr {$jog_y - 0.5}] [expr {$follower_y + 0.5}]
        tag $name metal3 [expr {$to - 0.5}] [expr {$jog_y - 0.5}] \
            [expr {$to + 0.5}] [expr {$jog_y + 0.5}]
    }

    # ---- Bias lines across the channel -------------------------------
    # Tracks run west to east in this order so that no metal2 run of one
    # line overlaps a run of another at the same height.
    set west          [expr {$gain_right - 0.5}]
    set east          [expr {$bias_x + 0.5}]
    set follower_east [expr {$follower_x + $follower_w - 0.5}]
    set lines [list \
        vbcg  $west          [floorplan_value gain_core ch_vbcg] \
        vbcas $west          [floorplan_value gain_core ch_vbcas] \
        nbcg  $west          [floorplan_value gain_core ch_nbcg] \
        nbcas $west          [floorplan_value gain_core ch_nbcas] \
        vbcs  $west          [floorplan_value gain_core vbcs_y] \
        vbsf  $follower_east [expr {$follower_y + [floorplan_value follower_pair vbsf_y]}] \
        nbcs  $west          [expr {[floorplan_value gain_core cs_y2] + 1.0}] \
        nbsf  $follower_east [expr {$follower_y + [floorplan_value follower_pair nbsf_y]}]]
    set track $track_x
    foreach {name west_x west_y} $lines {
        channel_net $name $west_x $west_y $track $east [expr {$bias_y + [bias_pad_y $name]}]
        set track [expr {$track + $track_step}]
    }

    # ---- Ports -------------------------------------------------------
    set rfin_x    [expr {$gain_x + [floorplan_value gain_core cg_x]}]
    set aux_x     [expr {$gain_x + [floorplan_value gain_core aux_x]}]
    set outp_x    [expr {$follower_x + [floorplan_value follower_pair follower_x] + 4.2}]
    set outn_x    [expr {2 * $follower_x + $follower_w - $outp_x}]
    set iref_y    [expr {$bias_y + [floorplan_value bias_core iref_y]}]
    pin rfin metal2 [expr {$rfin_x - 0.5}] 0 [expr {$rfin_x + 0.5}] 1.0
    pin aux  metal2 [expr {$aux_x - 0.5}] 0 [expr {$aux_x + 0.5}] 1.0
    pin outp metal3 [expr {$outp_x - 0.5}] [expr {$follower_top - 1.0}] \
        [expr {$outp_x + 0.5}] $follower_top
    pin outn metal3 [expr {$outn_x - 0.5}] [expr {$follower_top - 1.0}] \
        [expr {$outn_x + 0.5}] $follower_top
    pin iref metal2 [expr {$bias_x + $bias_w - 1.6}] [expr {$iref_y - 0.5}] \
        [expr {$bias_x + $bias_w}] [expr {$iref_y + 0.5}]
    pin vdd  metal2 $spine_left $rail_low $gain_x $gain_h
    pin vss  metal2 $bank_right 0 $gain_x 3.0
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
