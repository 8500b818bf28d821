# ----------------------------------------------------------------------
# prance_lna.tcl  --  Prance LNA core layout, Magic batch script
# ----------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/prance_lna.tcl

# ======================================================================
#  Shared procs
# ======================================================================

# Coordinates are um, rounded to the 5 nm grid.
proc grid_um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid_um $x1] [grid_um $y1] [grid_um $x2] [grid_um $y2]
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4um 0 0 0 c $layer
    port make
}

# Every kit device used here is symmetric about the centre of its
# bounding box, so centring the box puts the device origin on (x, y).
proc center_on {instance x y {flip 0}} {
    select cell $instance
    if {$flip} {
        sideways
        select clear
        select cell $instance
    }
    lassign [box values] llx lly urx ury
    set halfwidth  [expr {($urx - $llx) * 0.0025}]
    set halfheight [expr {($ury - $lly) * 0.0025}]
    move to [grid_um [expr {$x - $halfwidth}]] [grid_um [expr {$y - $halfheight}]]
    select clear
}

# ======================================================================
#  Gain stages with their replicas
# ======================================================================

proc gain_core_via {type x y} {
    switch $type {
        via1 {set lower metal1; set upper metal2; set cut 0.13; set pad 0.16}
        via2 {set lower metal2; set upper metal3; set cut 0.16; set pad 0.25}
        via3 {set lower metal3; set upper metal4; set cut 0.16; set pad 0.25}
    }
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $type  [expr {$x - $cut}] [expr {$y - $cut}] [expr {$x + $cut}] [expr {$y + $cut}]
}

# Finger straps of one nfet centred on (x, y). Even strips are the source
# (lower metal2 bar), odd strips the drain (upper bar). The kit alternates
# gate contacts between the two ends, so both gate bars must be joined by
# at least one side strap.
proc gain_core_strap {x y nf w west east} {
    set pitch 0.48
    set half  [expr {$nf * $pitch / 2.0}]
    set h     [expr {$w / 2.0}]
    set side  [expr {$half + 0.655}]

    # source and drain bars
    set left  [expr {$x - $half - 0.2}]
    set right [expr {$x + $half + 0.2}]
    rect metal2 $left [expr {$y - $h + 0.15}] $right [expr {$y - 0.15}]
    rect metal2 $left [expr {$y + 0.15}] $right [expr {$y + $h - 0.15}]
    for {set i 0} {$i <= $nf} {incr i} {
        set xs [expr {$x - $half + $i * $pitch}]
        if {$i % 2 == 0} {
            set y1 [expr {$y - $h + 0.15}]; set y2 [expr {$y - 0.15}]
        } else {
            set y1 [expr {$y + 0.15}]; set y2 [expr {$y + $h - 0.15}]
        }
        rect metal1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
        rect via1   [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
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

proc draw_gain_core {} {
    load gain_core
    box 0 0 0 0

    # Output padding cap, to be retuned on the extracted netlist. It grows
    # west from a fixed east edge, so up to 8 um still clears C3.
    set pad_w 7.0
    set pad_l 7.0

    # ----------------------------------------------------------------
    #  Floorplan
    # ----------------------------------------------------------------
    set width    116.0
    set height   92.9
    set rail     3.0
    set cg_x     42.7
    set cs_x     101.5
    set cgr_x    52.1
    set csr_x    110.9
    set cg_y1    6.2
    set cg_y2    11.4
    set cs_y1    6.65
    set cs_y2    13.25
    set row_x    58.0
    set row_y    80.9
    set unit     3.33
    set cgcap_x  16.0
    set cscap_x  74.45
    set c3_x     69.45
    set r1_x     92.4
    set r1_y     11.41
    set rr_y     18.5
    set lane_a   33.75
    set lane_b   34.75
    set lane_cs  93.3
    set out_cg   42.7
    set out_cs   101.5
    set vss_lane 56.95
    set pad_x    [expr {91.8 - ($pad_w + 1.86) / 2.0}]
    set pad_y    52.7

    # bias channel, one metal2 line per net
    set ch_vbcg  58.6
    set ch_vbcas 61.8
    set ch_nbcg  65.0
    set ch_nbcas 68.2
    set bus_cg   70.0
    set bus_cs   71.4

    # load row: dummies at both ends, RCG units spread about the centre
    set cg_units {2 6 9 13 17}

    # ----------------------------------------------------------------
    #  Devices
    # ----------------------------------------------------------------
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 xcg_XM1 w 3 l 0.15 nf 24 viagb 100
    center_on xcg_XM1 $cg_x $cg_y1
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 xcg_XM2 w 3 l 0.15 nf 24
    center_on xcg_XM2 $cg_x $cg_y2
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMN8 w 3 l 0.15 nf 4 viagb 100
    center_on XMN8 $cgr_x $cg_y1
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMN7 w 3 l 0.15 nf 4
    center_on XMN7 $cgr_x $cg_y2
    magic::gencell sky130::sky130_fd_pr__res_generic_po XRR w 5 l 2.5
    center_on XRR $cgr_x $rr_y

    magic::gencell sky130::sky130_fd_pr__nfet_01v8 xcs_XM1 w 4 l 0.15 nf 25 viagb 100
    center_on xcs_XM1 $cs_x $cs_y1
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 xcs_XM2 w 4 l 0.15 nf 25
    center_on xcs_XM2 $cs_x $cs_y2
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMN1 w 4 l 0.15 nf 4 viagb 100
    center_on XMN1 $csr_x $cs_y1
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMN2 w 4 l 0.15 nf 4
    center_on XMN2 $csr_x $cs_y2
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 xcs_R1 l 10 viagb 100
    center_on xcs_R1 $r1_x $r1_y

    magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 xload l 11 nx 20 viagl 100 viagr 100
    center_on xload $row_x $row_y

    # Caps are mirrored so that the bottom-plate strap of the kit cell
    # faces west and the top plates can leave on metal4 to the east.
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcg_C1 w 30 l 30
    center_on xcg_C1 $cgcap_x 19.2 1
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcg_C2 w 20 l 20
    center_on xcg_C2 $cgcap_x 46.2 1
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcs_C1 w 30 l 30
    center_on xcs_C1 $cscap_x 19.2 1
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcs_C3 w 20 l 20
    center_on xcs_C3 $c3_x 46.2 1
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xcs_C2 w $pad_w l $pad_l
    center_on xcs_C2 $pad_x $pad_y 1

    # ----------------------------------------------------------------
    #  Finger straps
    # ----------------------------------------------------------------
    gain_core_strap $cg_x  $cg_y1 24 3 1 1
    gain_core_strap $cg_x  $cg_y2 24 3 1 1
    gain_core_strap $cgr_x $cg_y1 4 3 0 1
    gain_core_strap $cgr_x $cg_y2 4 3 0 1
    gain_core_strap $cs_x  $cs_y1 25 4 1 1
    gain_core_strap $cs_x  $cs_y2 25 4 1 1
    gain_core_strap $csr_x $cs_y1 4 4 0 1
    gain_core_strap $csr_x $cs_y2 4 4 0 1

    # ----------------------------------------------------------------
    #  Supply rails
    # ----------------------------------------------------------------
    rect metal1 0 0 $width $rail
    rect metal1 0 [expr {$height - $rail}] $width $height
    rect metal2 0 [expr {$height - $rail}] $width $height
    rect via1 0.5 [expr {$height - $rail + 0.5}] [expr {$width - 0.5}] [expr {$height - 0.5}]

    # rfin and aux pass through gaps in the metal2 rail
    foreach {x1 x2} {0 41.2  44.2 72.5  75.5 116.0} {
        rect metal2 $x1 0 $x2 $rail
        rect via1 [expr {$x1 + 0.5}] 0.5 [expr {$x2 - 0.5}] 2.5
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
    rect locali [expr {$cgr_x - 0.8}] [expr {$cg_y2 + 2.25}] [expr {$cgr_x + 0.8}] [expr {$rr_y - 3.9}]

    # ----------------------------------------------------------------
    #  CG stage
    # ----------------------------------------------------------------

    # rfin to the south edge
    rect metal2 [expr {$cg_x - 0.5}] 0 [expr {$cg_x + 0.5}] [expr {$cg_y1 - 0.5}]

    # ncg between the two devices
    foreach dx {-5.0 -2.0 2.0 5.0} {
        rect metal2 [expr {$cg_x + $dx - 0.4}] [expr {$cg_y1 + 0.5}] \
            [expr {$cg_x + $dx + 0.4}] [expr {$cg_y2 - 0.5}]
    }

    # outcg straight up to the north edge
    rect metal3 [expr {$out_cg - 0.5}] [expr {$cg_y2 + 0.15}] [expr {$out_cg + 0.5}] $height
    rect via2 [expr {$out_cg - 0.35}] [expr {$cg_y2 + 0.3}] [expr {$out_cg + 0.35}] [expr {$cg_y2 + 1.2}]
    gain_core_via via2 $out_cg $bus_cg

    # vbcg lane to the CG gate and C1 top plate
    rect metal3 [expr {$lane_a - 0.25}] 5.8 [expr {$lane_a + 0.25}] [expr {$ch_vbcg + 0.3}]
    rect metal3 [expr {$lane_a - 0.35}] 5.8 [expr {$lane_a + 0.35}] 7.0
    rect metal2 [expr {$lane_a - 0.3}] 5.8 [expr {$cg_x - 7.015}] 6.45
    rect via2 [expr {$lane_a - 0.16}] 5.95 [expr {$lane_a + 0.16}] 6.27
    gain_core_via via1 [expr {$cg_x - 7.015 + 0.15}] 6.12
    rect metal4 [expr {$cgcap_x + 15.0}] 6.35 [expr {$lane_a + 0.35}] 7.0
    rect via3 [expr {$lane_a - 0.16}] 6.5 [expr {$lane_a + 0.16}] 6.82
    gain_core_via via2 $lane_a $ch_vbcg

    # vbcas lane to the CG cascode gate and C2 top plate
    rect metal3 [expr {$lane_b - 0.25}] [expr {$cg_y2 - 0.3}] [expr {$lane_b + 0.25}] [expr {$ch_vbcas + 0.3}]
    rect metal2 [expr {$lane_b - 0.3}] [expr {$cg_y2 - 0.3}] [expr {$cg_x - 7.015}] [expr {$cg_y2 + 0.3}]
    gain_core_via via2 $lane_b $cg_y2
    gain_core_via via1 [expr {$cg_x - 7.015 + 0.15}] $cg_y2
    rect metal4 [expr {$cgcap_x + 10.0}] 45.0 [expr {$lane_b + 0.3}] 46.0
    gain_core_via via3 $lane_b 45.5
    gain_core_via via2 $lane_b $ch_vbcas

    # CG caps bottom plates to vss
    rect metal3 [expr {$cgcap_x - 9.0}] 34.3 [expr {$cgcap_x + 9.0}] 36.1
    rect metal3 [expr {$cgcap_x - 15.0}] 0.3 [expr {$cgcap_x + 13.0}] 4.1
    rect via2 [expr {$cgcap_x - 14.7}] 0.6 [expr {$cgcap_x + 12.7}] 2.4

    # ----------------------------------------------------------------
    #  CG replica
    # ----------------------------------------------------------------

    # n7 between the replica devices
    rect metal2 51.15 [expr {$cg_y1 + 0.5}] 51.75 [expr {$cg_y2 - 0.5}]

    # n8 from the XMN8 source to XRR
    rect metal3 50.95 [expr {$cg_y1 - 1.1}] 51.55 16.8
    gain_core_via via2 51.25 [expr {$cg_y1 - 0.75}]
    gain_core_via via2 51.25 16.4
    gain_core_via via1 51.25 15.65
    rect metal2 51.0 15.4 51.5 16.5

    # nbcg from the channel to the XMN7 drain and the XMN8 gate
    rect metal3 52.55 7.9 53.05 [expr {$ch_nbcg + 0.3}]
    gain_core_via via2 52.8 [expr {$cg_y2 + 0.75}]
    gain_core_via via2 52.8 8.6
    gain_core_via via1 52.8 [expr {$cg_y1 + 1.82}]
    rect metal2 52.6 7.8 53.0 8.7
    gain_core_via via2 52.8 $ch_nbcg

    # nbcas from the channel to the XMN7 gate
    rect metal1 53.0 [expr {$cg_y2 + 1.66}] 54.95 [expr {$cg_y2 + 1.98}]
    rect metal3 54.4 13.4 54.9 [expr {$ch_nbcas + 0.3}]
    gain_core_via via1 54.65 [expr {$cg_y2 + 1.82}]
    gain_core_via via2 54.65 13.66
    rect metal2 54.49 13.0 54.81 13.9
    gain_core_via via2 54.65 $ch_nbcas

    # XRR low end to the vss lane
    rect metal1 54.0 20.3 56.7 21.3
    gain_core_via via1 56.4 20.8

    # ----------------------------------------------------------------
    #  CS stage
    # ----------------------------------------------------------------

    # source to the vss rail
    foreach dx {-4.5 -1.5 1.5 4.5} {
        rect metal2 [expr {$cs_x + $dx - 0.4}] 0 [expr {$cs_x + $dx + 0.4}] [expr {$cs_y1 - 0.5}]
    }

    # ncs between the two devices
    foreach dx {-5.0 -2.0 2.0 5.0} {
        rect metal2 [expr {$cs_x + $dx - 0.4}] [expr {$cs_y1 + 0.5}] \
            [expr {$cs_x + $dx + 0.4}] [expr {$cs_y2 - 0.5}]
    }

    # outcs straight up to the north edge
    rect metal3 [expr {$out_cs - 0.5}] [expr {$cs_y2 + 0.3}] [expr {$out_cs + 0.5}] $height
    rect via2 [expr {$out_cs - 0.35}] [expr {$cs_y2 + 0.4}] [expr {$out_cs + 0.35}] [expr {$cs_y2 + 1.6}]
    gain_core_via via2 $out_cs $bus_cs

    # aux from the C1 bottom plate to the south edge
    rect metal2 73.5 0 74.5 4.0
    rect metal3 73.5 3.3 74.5 4.1
    rect via2 73.84 3.45 74.16 3.85

    # ng from the C1 top plate to R1 and the CS gate
    rect metal4 89.5 4.9 92.3 5.9
    rect metal3 91.6 4.9 93.1 5.9
    rect via3 91.75 5.24 92.07 5.56
    rect via2 92.6 5.24 92.92 5.56
    rect metal2 92.45 5.1 93.6 5.7
    rect metal1 92.2 5.0 [expr {$cs_x - 6.955}] 5.8
    rect via1 93.2 5.27 93.46 5.53

    # vbcas lane to the CS cascode gate and C3 top plate
    rect metal3 [expr {$lane_cs - 0.25}] [expr {$cs_y2 - 0.3}] [expr {$lane_cs + 0.25}] [expr {$ch_vbcas + 0.3}]
    rect metal2 [expr {$lane_cs - 0.3}] [expr {$cs_y2 - 0.3}] [expr {$cs_x - 6.955}] [expr {$cs_y2 + 0.3}]
    gain_core_via via2 $lane_cs $cs_y2
    gain_core_via via1 [expr {$cs_x - 6.955 - 0.15}] $cs_y2
    rect metal4 79.5 40.0 [expr {$lane_cs + 0.3}] 41.0
    gain_core_via via3 $lane_cs 40.5
    gain_core_via via2 $lane_cs $ch_vbcas

    # vbcs from R1 to its pad
    gain_core_via via1 $r1_x 17.85
    rect metal2 [expr {$r1_x - 0.2}] 17.55 $width 18.15

    # C2 top plate onto outcs
    rect metal4 [expr {$pad_x + 1.0}] [expr {$pad_y - 0.5}] [expr {$out_cs + 0.3}] [expr {$pad_y + 0.5}]
    gain_core_via via3 $out_cs $pad_y

    # C3 and C2 bottom plates to vss through the lane
    rect metal2 [expr {$vss_lane - 0.75}] 0 [expr {$vss_lane + 0.75}] 55.0
    rect metal3 [expr {$vss_lane - 0.75}] 37.0 58.7 55.0
    rect via2 [expr {$vss_lane - 0.45}] 37.5 [expr {$vss_lane + 0.45}] 54.5
    rect metal3 80.2 50.5 [expr {$pad_x + 0.5}] 54.9

    # ----------------------------------------------------------------
    #  CS replica
    # ----------------------------------------------------------------

    # source to the vss rail
    rect metal2 111.2 0 111.9 [expr {$cs_y1 - 0.5}]

    # n1 between the replica devices
    rect metal2 110.0 [expr {$cs_y1 + 0.5}] 110.5 [expr {$cs_y2 - 0.5}]

    # nbcs from the XMN2 drain to its pad and the XMN1 gate
    rect metal2 [expr {$csr_x + 1.0}] [expr {$cs_y2 + 0.15}] $width [expr {$cs_y2 + 1.85}]
    rect metal2 113.8 8.4 114.4 [expr {$cs_y2 + 0.5}]
    rect metal1 [expr {$csr_x + 1.9}] 8.5 114.4 9.1
    gain_core_via via1 114.1 8.8

    # nbcas from the channel to the XMN2 gate
    rect metal3 111.4 15.6 111.9 [expr {$ch_nbcas + 0.3}]
    gain_core_via via1 111.65 [expr {$cs_y2 + 2.32}]
    rect metal2 111.49 15.4 111.81 16.4
    gain_core_via via2 111.65 16.2
    gain_core_via via2 111.65 $ch_nbcas

    # ----------------------------------------------------------------
    #  Bias channel
    # ----------------------------------------------------------------
    foreach {y x1} [list $ch_vbcg [expr {$lane_a - 0.3}] $ch_vbcas [expr {$lane_b - 0.3}] \
            $ch_nbcg 52.5 $ch_nbcas 54.35] {
        rect metal2 $x1 [expr {$y - 0.3}] $width [expr {$y + 0.3}]
    }

    # ----------------------------------------------------------------
    #  Load row
    # ----------------------------------------------------------------
    set low_top [expr {$row_y - 5.475}]
    set high_bottom [expr {$row_y + 5.475}]
    rect metal2 [expr {$row_x - 7.5 * $unit - 0.5}] [expr {$bus_cg - 0.4}] \
        [expr {$row_x + 7.5 * $unit + 0.5}] [expr {$bus_cg + 0.4}]
    rect metal2 [expr {$row_x - 8.5 * $unit - 0.5}] [expr {$bus_cs - 0.4}] \
        [expr {$out_cs + 0.5}] [expr {$bus_cs + 0.4}]
    for {set i 1} {$i <= 18} {incr i} {
        set x [expr {$row_x + ($i - 9.5) * $unit}]
        rect metal1 [expr {$x - 0.5}] [expr {$high_bottom + 0.5}] [expr {$x + 0.5}] [expr {$height - 1.0}]
        if {$i in $cg_units} {set bus $bus_cg} else {set bus $bus_cs}
        rect metal1 [expr {$x - 0.5}] [expr {$bus - 0.4}] [expr {$x + 0.5}] [expr {$low_top - 1.0}]
        rect via1 [expr {$x - 0.3}] [expr {$bus - 0.3}] [expr {$x + 0.3}] [expr {$bus + 0.3}]
    }

    # Dummy units are tied to the row guard ring at both ends, so every
    # terminal sits on vss and LVS drops them.
    foreach side {-1 1} {
        set x [expr {$row_x + $side * 9.5 * $unit}]
        set x1 [expr {$x + $side * 0.9}]
        set x2 [expr {$x + $side * 2.105}]
        foreach y [list [expr {$row_y - 6.5}] [expr {$row_y + 6.5}]] {
            rect metal1 [expr {min($x1, $x2)}] [expr {$y - 0.5}] [expr {max($x1, $x2)}] [expr {$y + 0.5}]
        }
    }

    # ----------------------------------------------------------------
    #  Ports
    # ----------------------------------------------------------------
    pin rfin  metal2 [expr {$cg_x - 0.5}] 0 [expr {$cg_x + 0.5}] 1.0
    pin aux   metal2 73.5 0 74.5 1.0
    pin outcg metal3 [expr {$out_cg - 0.5}] [expr {$height - 1.0}] [expr {$out_cg + 0.5}] $height
    pin outcs metal3 [expr {$out_cs - 0.5}] [expr {$height - 1.0}] [expr {$out_cs + 0.5}] $height
    foreach {name y} [list vbcg $ch_vbcg vbcas $ch_vbcas nbcg $ch_nbcg nbcas $ch_nbcas \
            vbcs 17.85 nbcs [expr {$cs_y2 + 1.0}]] {
        pin $name metal2 [expr {$width - 1.2}] [expr {$y - 0.6}] $width [expr {$y + 0.6}]
    }
    pin vdd metal1 0 [expr {$height - $rail}] $width $height
    pin vss metal1 0 0 $width $rail
    select clear
}

# ======================================================================
#  Followers and decoupling sections
# ======================================================================

proc follower_pair_via1 {x y {m1w 0.5} {m1h 0.5} {m2w 0.5} {m2h 0.5}} {
    rect metal1 [expr {$x - $m1w / 2.0}] [expr {$y - $m1h / 2.0}] [expr {$x + $m1w / 2.0}] [expr {$y + $m1h / 2.0}]
    rect metal2 [expr {$x - $m2w / 2.0}] [expr {$y - $m2h / 2.0}] [expr {$x + $m2w / 2.0}] [expr {$y + $m2h / 2.0}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc follower_pair_via2 {x y} {
    rect metal2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via2   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

proc follower_pair_via3 {x y} {
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect metal4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via3   [expr {$x - 0.2}]  [expr {$y - 0.2}]  [expr {$x + 0.2}]  [expr {$y + 0.2}]
}

proc draw_decap_section {} {
    load decap_section
    box 0 0 0 0

    set width   33.5
    set height  60.0
    set xc      [expr {$width / 2.0}]
    set rail    3.0
    set stack_y 33.2
    set half_y  11.595

    # ----------------------------------------------------------------
    #  Devices
    # ----------------------------------------------------------------

    # XM1 is drawn as two five-finger halves with a tap row between them,
    # because 30 um fingers with taps only at their ends break LU.2 (15 um
    # to the nearest p-tap). The extracted devices are the same ten fingers.
    foreach half {XM1A XM1B} offset [list -$half_y $half_y] {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $half w 30 l 4 nf 5
        select cell $half
        rotate 90
        center_on $half $xc [expr {$stack_y + $offset}]
    }
    rect locali [expr {$xc - 15.87}] [expr {$stack_y - 0.385}] \
        [expr {$xc + 15.87}] [expr {$stack_y + 0.385}]

    set res_y 5.5
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_generic_po XR1 w 4.8 l 2.46
    center_on XR1 $xc $res_y

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC1 w 30 l 30
    center_on XC1 $xc $stack_y

    # ----------------------------------------------------------------
    #  Rails
    # ----------------------------------------------------------------
    set top_y [expr {$height - $rail}]
    foreach layer {metal1 metal2} {
        rect $layer 0 0 $width $rail
        rect $layer 0 $top_y $width $height
    }
    rect via1 0.5 0.5 [expr {$width - 0.5}] [expr {$rail - 0.5}]
    rect via1 0.5 [expr {$top_y + 0.5}] [expr {$width - 0.5}] [expr {$height - 0.5}]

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
            rect metal1 [expr {$xc - 14.9}] [expr {$strip_y - 0.2}] [expr {$xc + 14.9}] [expr {$strip_y + 0.2}]
            foreach column $columns {
                follower_pair_via1 $column $strip_y
                if {abs($strip_y - $stack_y) > 15.8} {
                    follower_pair_via2 $column $strip_y
                }
            }
        }
    }
    rect metal3 [expr {$xc - 12}] [expr {$lowest - 0.5}] [expr {$xc + 12}] [expr {$highest + 0.5}]
    foreach column $columns {
        set bottom [expr {$lowest - 0.4}]
        if {$column == $xc} {set bottom [expr {$res_y + 1.7}]}
        rect metal2 [expr {$column - 0.5}] $bottom [expr {$column + 0.5}] [expr {$highest + 0.4}]
    }
    follower_pair_via1 $xc [expr {$res_y + 2.3}]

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

# ========================================================================
#  sf_buffer and follower_pair
# ========================================================================

# floorplan of one half
proc follower_pair_geometry {} {
    return {
        half_width  31.8
        height      34.8
        rail        3.0
        centre_gap  3.5
        sink_x      21.0
        sink_y      7.85
        follower_x  5.5
        follower_y  25.5
        cap_x       23.17
        cap_y       11.0
        nbsf_y      13.4
        vbsf_y      16.7
    }
}

proc follower_pair_draw_sf_buffer {} {
    set geometry [follower_pair_geometry]
    dict with geometry {}
    load sf_buffer
    box 0 0 0 0
    set top_y [expr {$height - $rail}]
    set xf $follower_x
    set yf $follower_y
    set xs $sink_x
    set ys $sink_y
    set trunk_x [expr {$xf + 4.2}]

    # ----------------------------------------------------------------
    #  Devices
    # ----------------------------------------------------------------
    magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt XM1 w 10 l 0.15 nf 10
    center_on XM1 $xf $yf

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XM2 w 8 l 0.5 nf 25
    center_on XM2 $xs $ys

    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC1 w 15 l 15
    center_on XC1 $cap_x $cap_y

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
    foreach layer {metal1 metal2} {
        rect $layer 0 0 $half_width $rail
        rect $layer 0 $top_y $half_width $height
    }
    rect via1 0.5 0.5 [expr {$half_width - 0.5}] [expr {$rail - 0.5}]
    rect via1 0.5 [expr {$top_y + 0.5}] [expr {$half_width - 0.5}] [expr {$height - 0.5}]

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
    box [format %.3fum [expr {$xf - 3.85}]] 0.5um [format %.3fum [expr {$xf - 3.25}]] 1.5um
    label in FreeSans 0.4um 0 0 0 c metal3
    port make

    # odd strips to vdd, even strips to out
    foreach {bar_y net} [list 3.75 vdd -1.25 vdd 1.25 out -3.75 out] {
        set y [expr {$yf + $bar_y}]
        for {set k 0} {$k <= 10} {incr k} {
            if {($k % 2 == 1) == ($net eq "vdd")} {
                follower_pair_via1 [expr {$xf - 2.4 + 0.48 * $k}] $y 0.32 0.5 0.4 0.4
            }
        }
        if {$net eq "vdd"} {
            rect metal2 [expr {$xf - 4.2}] [expr {$y - 0.2}] [expr {$xf + 2.12}] [expr {$y + 0.2}]
        } else {
            rect metal2 [expr {$xf - 2.6}] [expr {$y - 0.2}] [expr {$trunk_x + 0.3}] [expr {$y + 0.2}]
            follower_pair_via1 [expr {$xf + 3.0}] $y 0.4 0.5 0.4 0.4
            follower_pair_via2 $trunk_x $y
        }
    }
    rect metal2 [expr {$xf - 4.2}] [expr {$yf - 1.45}] [expr {$xf - 3.6}] $top_y

    # body tap ring on the source
    rect metal1 [expr {$xf + 2.8}] [expr {$yf - 5.5}] [expr {$xf + 3.2}] [expr {$yf + 5.5}]
    rect viali  [expr {$xf + 2.885}] [expr {$yf - 5.4}] [expr {$xf + 3.055}] [expr {$yf + 5.4}]

    # ----------------------------------------------------------------
    #  Output trunk
    # ----------------------------------------------------------------
    rect metal3 [expr {$trunk_x - 0.3}] [expr {$ys - 1.1}] [expr {$trunk_x + 0.3}] $height
    box [format %.3fum [expr {$trunk_x - 0.3}]] [format %.3fum [expr {$height - 1.5}]] \
        [format %.3fum [expr {$trunk_x + 0.3}]] [format %.3fum [expr {$height - 0.5}]]
    label out FreeSans 0.4um 0 0 0 c metal3
    port make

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
        for {set k 0} {$k <= 25} {incr k} {
            if {($k % 2 == 1) == ($net eq "out")} {
                follower_pair_via1 [expr {$xs - 9.875 + 0.79 * $k}] $y 0.32 0.5 0.4 0.4
            }
        }
        if {$net eq "vss"} {
            rect metal2 [expr {$xs - 10.075}] [expr {$y - 0.2}] [expr {$xs + 10.7}] [expr {$y + 0.2}]
        } else {
            rect metal2 [expr {$trunk_x - 0.3}] [expr {$y - 0.2}] [expr {$xs + 10.075}] [expr {$y + 0.2}]
            follower_pair_via2 $trunk_x $y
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
    rect metal2 $bus_x [expr {$vbsf_y - 0.35}] $half_width [expr {$vbsf_y + 0.35}]
    foreach riser_x [list [expr {$xs - 6.5}] $xs [expr {$xs + 7}]] {
        rect metal1 [expr {$riser_x - 0.25}] [expr {$ys + 4.15}] [expr {$riser_x + 0.25}] [expr {$vbsf_y + 0.35}]
        follower_pair_via1 $riser_x $vbsf_y 0.5 0.5 0.5 0.5
    }
    follower_pair_via2 [expr {$bus_x + 0.5}] $vbsf_y
    follower_pair_via3 [expr {$bus_x + 1.5}] $vbsf_y
    rect metal3 $bus_x [expr {$vbsf_y - 0.35}] [expr {$bus_x + 1.85}] [expr {$vbsf_y + 0.35}]
    rect metal4 [expr {$bus_x + 1.15}] [expr {$vbsf_y - 0.5}] [expr {$cap_x - 7.5}] [expr {$vbsf_y + 0.5}]
    box [format %.3fum [expr {$xs + 2}]] [format %.3fum [expr {$vbsf_y - 0.35}]] \
        [format %.3fum [expr {$xs + 3}]] [format %.3fum [expr {$vbsf_y + 0.35}]]
    label vbsf FreeSans 0.4um 0 0 0 c metal2
    port make

    # ----------------------------------------------------------------
    #  C1 bottom plate to vss
    # ----------------------------------------------------------------
    rect metal3 [expr {$cap_x - 6}] 0.3 [expr {$cap_x + 6}] [expr {$cap_y - 7.6}]
    rect via2   [expr {$cap_x - 5.7}] 0.6 [expr {$cap_x + 5.7}] 2.4

    # ----------------------------------------------------------------
    #  Ports
    # ----------------------------------------------------------------
    box 1um [format %.3fum $top_y] 3um [format %.3fum $height]
    label vdd FreeSans 0.4um 0 0 0 c metal2
    port make
    box 1um 0 3um [format %.3fum $rail]
    label vss FreeSans 0.4um 0 0 0 c metal2
    port make
    select clear
}

proc draw_follower_pair {} {
    set geometry [follower_pair_geometry]
    dict with geometry {}
    follower_pair_draw_sf_buffer

    load follower_pair
    box 0 0 0 0
    set width [expr {2 * $half_width + $centre_gap}]
    set xc    [expr {$width / 2.0}]
    set top_y [expr {$height - $rail}]
    set trunk_x [expr {$follower_x + 4.2}]
    set input_x [expr {$follower_x - 3.55}]

    # ----------------------------------------------------------------
    #  Follower halves, mirrored about the centre line
    # ----------------------------------------------------------------
    getcell sf_buffer
    identify xsfp
    set east_x [format %.3fum [expr {$width - $half_width}]]
    box $east_x 0 $east_x 0
    getcell sf_buffer
    identify xsfn
    sideways
    move to $east_x 0
    select clear

    # ----------------------------------------------------------------
    #  Sink replica XMN9
    # ----------------------------------------------------------------
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMN9 w 8 l 0.5 nf 1
    center_on XMN9 $xc $sink_y

    # drain tied to the gate contact above it
    rect metal1 [expr {$xc - 0.51}] [expr {$sink_y + 3.9}] [expr {$xc - 0.1}] [expr {$sink_y + 4.4}]
    rect metal1 [expr {$xc - 0.25}] [expr {$sink_y + 4.15}] [expr {$xc + 0.25}] [expr {$nbsf_y + 0.3}]
    follower_pair_via1 $xc $nbsf_y 0.5 0.5 0.5 0.5

    # source and guard ring to vss
    follower_pair_via1 [expr {$xc + 0.395}] [expr {$sink_y - 2.0}] 0.32 0.5 0.4 0.4
    rect metal2 [expr {$xc + 0.195}] 0 [expr {$xc + 0.595}] [expr {$sink_y - 1.8}]
    rect locali [expr {$xc - 0.8}] 1.0 [expr {$xc + 0.8}] [expr {$sink_y - 4.7}]
    rect viali  [expr {$xc - 0.6}] 1.2 [expr {$xc + 0.6}] 2.6

    # ----------------------------------------------------------------
    #  Rails and bias buses
    # ----------------------------------------------------------------
    foreach layer {metal1 metal2} {
        rect $layer $half_width 0 [expr {$width - $half_width}] $rail
        rect $layer $half_width $top_y [expr {$width - $half_width}] $height
    }
    rect metal2 [expr {$half_width - 1}] [expr {$vbsf_y - 0.35}] $width [expr {$vbsf_y + 0.35}]
    rect metal2 [expr {$xc - 0.25}] [expr {$nbsf_y - 0.3}] $width [expr {$nbsf_y + 0.3}]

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

proc bias_core_via1 {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc bias_core_via2 {x y} {
    rect metal2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via2   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

proc bias_core_via3 {x y} {
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect metal4 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via3   [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# kit device by its lower left corner
proc bias_core_place {name device x y params {rotation 0}} {
    box 0 0 0 0
    magic::gencell sky130::$device $name {*}$params
    select cell $name
    if {$rotation != 0} {rotate $rotation}
    move to [grid_um $x] [grid_um $y]
    select clear
}

proc draw_bias_core {} {
    set rc_length  4.0

    set width      137.5
    set height     71.5
    set row_y      64.5
    set pitch      1.29

    load bias_core
    drc off
    box 0 0 0 0

    # ------------------------------------------------------------------------
    #  Supply rails
    # ------------------------------------------------------------------------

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

    # ------------------------------------------------------------------------
    #  PMOS mirror row
    # ------------------------------------------------------------------------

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
    set track_index {nbcg 0 nbcas 1 nbcs 2 nbsf 3}

    set x 2.5
    set gate_first {}
    set gate_last  {}
    foreach {name fingers net} $row_devices {
        set cell_width [expr {$fingers * $pitch + 0.65}]
        bias_core_place $name sky130_fd_pr__pfet_01v8 $x [expr {$row_y - 3.0}] \
            [list w 5 l 1 nf $fingers guard 0]
        set center [expr {$x + $cell_width / 2.0}]
        set x [expr {$x + $cell_width}]

        set strips {}
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend strips [expr {$center + ($i - $fingers / 2.0) * $pitch}]
        }
        set gate_left  [expr {$center - ($fingers - 1) / 2.0 * $pitch - 0.48}]
        set gate_right [expr {$center + ($fingers - 1) / 2.0 * $pitch + 0.48}]

        # dummies tied to vdd, gates kept off the np strap
        if {$net eq "dummy"} {
            foreach strip $strips {
                bias_core_via1 $strip [expr {$row_y + 1.5}]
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
            set strip [lindex $strips $i]
            if {$i % 2 == 0} {
                bias_core_via1 $strip [expr {$row_y + 1.5}]
                rect metal2 [expr {$strip - 0.2}] [expr {$row_y + 1.25}] \
                    [expr {$strip + 0.2}] $height
            } else {
                bias_core_via1 $strip [expr {$row_y - 1.6}]
                lappend drains $strip
            }
        }
        rect metal2 [expr {[lindex $drains 0] - 0.2}] [expr {$row_y - 2.1}] \
            [expr {[lindex $drains end] + 0.2}] [expr {$row_y - 1.1}]

        # drain drops
        if {$net eq "np"} {
            set strip [lindex $drains [expr {[llength $drains] / 2}]]
            rect metal2 [expr {$strip - 0.2}] [expr {$row_y - 3.3}] \
                [expr {$strip + 0.2}] [expr {$row_y - 1.1}]
            bias_core_via1 $strip [expr {$row_y - 3.05}]
            continue
        }
        set track_y [expr {50.0 + 3.0 * [dict get $track_index $net]}]
        # drops stay west of the resistor drops
        set reachable {}
        foreach strip $drains {
            if {$strip < 117.0} {lappend reachable $strip}
        }
        set count [llength $reachable]
        if {$count > 6} {
            set taps [list [expr {$count / 4}] [expr {3 * $count / 4}]]
        } else {
            set taps [list [expr {$count / 2}]]
        }
        foreach tap $taps {
            set strip [lindex $reachable $tap]
            rect metal2 [expr {$strip - 0.3}] [expr {$track_y - 0.3}] \
                [expr {$strip + 0.3}] [expr {$row_y - 1.1}]
            bias_core_via2 $strip $track_y
        }
    }
    set np_x [expr {$gate_last - 0.5}]

    # gate straps, both ends
    rect metal1 $gate_first [expr {$row_y + 2.705}] $gate_last [expr {$row_y + 3.4}]
    rect metal1 $gate_first [expr {$row_y - 3.4}] $gate_last [expr {$row_y - 2.705}]

    # n-well and tap to vdd
    rect nwell        1.5 [expr {$row_y - 3.0}] [expr {$x + 1.0}] [expr {$row_y + 5.4}]
    rect nsubdiff     2.0 [expr {$row_y + 4.3}] [expr {$x + 0.5}] [expr {$row_y + 5.0}]
    rect locali       2.1 [expr {$row_y + 4.4}] [expr {$x + 0.4}] [expr {$row_y + 4.9}]
    rect nsubdiffcont 2.2 [expr {$row_y + 4.565}] [expr {$x + 0.3}] [expr {$row_y + 4.735}]
    rect viali        2.2 [expr {$row_y + 4.565}] [expr {$x + 0.3}] [expr {$row_y + 4.735}]

    # ------------------------------------------------------------------------
    #  Filter capacitors
    # ------------------------------------------------------------------------

    for {set k 0} {$k < 4} {incr k} {
        set left [expr {1.0 + 33.0 * $k}]
        bias_core_place XCF[expr {$k + 1}] sky130_fd_pr__cap_mim_m3_1 $left 4.5 {w 30 l 30}
        set center [expr {$left + 15.93}]

        # bottom plate to vss
        rect metal3 [expr {$center - 10}] 0.3 [expr {$center + 10}] 4.6
        rect via2   [expr {$center - 9.5}] 0.6 [expr {$center + 9.5}] 2.4
    }

    # ------------------------------------------------------------------------
    #  Filter resistors
    # ------------------------------------------------------------------------

    set filters {
        XRF1 nbcg  vbcg
        XRF2 nbcas vbcas
        XRF3 nbcs  vbcs
        XRF4 nbsf  vbsf
    }
    set k 0
    foreach {name east_net west_net} $filters {
        set y [expr {37.5 + 3.0 * $k}]
        bias_core_place $name sky130_fd_pr__res_high_po_0p35 3.0 [expr {$y - 0.175}] \
            {w 0.35 l 110 guard 0} 90

        # west end, vb pad and capacitor top plate
        rect metal1 3.1 [expr {$y - 0.3}] 5.1 [expr {$y + 0.3}]
        bias_core_via1 4.1 $y
        pin $west_net metal2 0 [expr {$y - 0.5}] 5.1 [expr {$y + 0.5}]
        bias_core_via2 4.1 $y
        bias_core_via3 4.1 $y
        if {$k == 0} {
            set plate_x 3.2
        } else {
            set plate_x [expr {1.695 + 33.0 * $k}]
        }
        rect metal4 $plate_x 33.0 [expr {$plate_x + 1.8}] [expr {$y + 0.5}]
        rect metal4 3.6 [expr {$y - 0.5}] [expr {$plate_x + 1.8}] [expr {$y + 0.5}]

        # east end, drop from the nb track
        set drop_x  [expr {118.5 + 1.5 * $k}]
        set track_y [expr {50.0 + 3.0 * $k}]
        rect metal1 115.1 [expr {$y - 0.25}] [expr {$drop_x + 0.2}] [expr {$y + 0.25}]
        bias_core_via1 $drop_x $y
        rect metal2 [expr {$drop_x - 0.3}] [expr {$y - 0.3}] \
            [expr {$drop_x + 0.3}] [expr {$track_y + 0.3}]
        bias_core_via2 $drop_x $track_y

        # nb track and west pad
        # The nbcas track runs on past the other drops to the top of XRC.
        set track_end [expr {$drop_x + 0.4}]
        if {$east_net eq "nbcas"} {set track_end 125.6}
        rect metal3 0.5 [expr {$track_y - 0.5}] $track_end [expr {$track_y + 0.5}]
        bias_core_via2 1.0 $track_y
        pin $east_net metal2 0 [expr {$track_y - 0.5}] 2.0 [expr {$track_y + 0.5}]
        incr k
    }

    # ------------------------------------------------------------------------
    #  Cascode gate bias
    # ------------------------------------------------------------------------

    set rc_x      125.0
    set rc_bottom 37.8
    set rc_head   2.16
    set rc_top    [expr {$rc_bottom + $rc_length + 2 * $rc_head}]
    bias_core_place XRC sky130_fd_pr__res_high_po_0p35 $rc_x $rc_bottom \
        [list w 0.35 l $rc_length guard 0]
    set rc_center [expr {$rc_x + 0.175}]

    # nbcas from track 1 down to the top end
    bias_core_via1 $rc_center [expr {$rc_top - $rc_head / 2}]
    rect metal2 [expr {$rc_center - 0.3}] [expr {$rc_top - $rc_head / 2 - 0.3}] \
        [expr {$rc_center + 0.3}] 53.3
    bias_core_via2 $rc_center 53.0

    # diode XMN6 on n5
    # At L = 0.15 the generator contacts each gate at one end only, alternating,
    # so both gate pads are tied to the drain strip.
    set mn6_x [expr {126.5 + 1.315}]
    set mn6_y [expr {37.8 + 3.05}]
    bias_core_place XMN6 sky130_fd_pr__nfet_01v8 126.5 37.8 {w 4 l 0.15 nf 2}
    rect metal1 [expr {$mn6_x - 0.115}] [expr {$mn6_y + 1.9}] \
        [expr {$mn6_x + 0.115}] [expr {$mn6_y + 2.39}]
    rect metal1 [expr {$mn6_x - 0.115}] [expr {$mn6_y - 2.39}] \
        [expr {$mn6_x + 0.115}] [expr {$mn6_y - 1.9}]
    foreach side {-1 1} {
        rect locali [expr {$mn6_x + $side * 0.395}] [expr {$mn6_y - 1.0}] \
            [expr {$mn6_x + $side * 1.135}] [expr {$mn6_y + 1.0}]
    }

    # n5 from the bottom end of XRC
    bias_core_via1 $rc_center [expr {$rc_bottom + $rc_head / 2}]
    bias_core_via1 $mn6_x $mn6_y
    rect metal2 [expr {$rc_center - 0.2}] [expr {$rc_bottom + $rc_head / 2 - 0.25}] \
        [expr {$rc_center + 0.2}] [expr {$mn6_y + 0.25}]
    rect metal2 [expr {$rc_center - 0.2}] [expr {$mn6_y - 0.25}] \
        [expr {$mn6_x + 0.2}] [expr {$mn6_y + 0.25}]

    # ------------------------------------------------------------------------
    #  Reference pair
    # ------------------------------------------------------------------------

    set ref_x [expr {129.8 + 2.125}]
    set mn0_y [expr {37.8 + 5.05}]
    set mn3_y [expr {48.9 + 5.05}]
    bias_core_place XMN0 sky130_fd_pr__nfet_01v8 129.8 37.8 {w 8 l 1 nf 2}
    bias_core_place XMN3 sky130_fd_pr__nfet_01v8 129.8 48.9 {w 8 l 1 nf 2}

    # guard rings, sources and XMN6 ring tied in li
    foreach y [list $mn0_y $mn3_y] {
        foreach side {-1 1} {
            rect locali [expr {$ref_x + $side * 1.205}] [expr {$y - 2.0}] \
                [expr {$ref_x + $side * 1.95}] [expr {$y + 2.0}]
        }
    }
    foreach side {-1 1} {
        rect locali [expr {$ref_x + $side * 1.775}] [expr {$mn0_y + 4.7}] \
            [expr {$ref_x + $side * 1.945}] [expr {$mn3_y - 4.7}]
    }
    rect locali [expr {$mn6_x + 0.965}] [expr {$mn6_y - 0.3}] \
        [expr {$ref_x - 1.775}] [expr {$mn6_y + 0.3}]

    # vss feed under the nfets
    set feed_y [expr {$mn0_y - 5.25}]
    rect metal1 [expr {$mn6_x - 0.8}] [expr {$feed_y - 0.25}] 136.5 [expr {$feed_y + 0.25}]
    rect metal1 134.5 0 136.5 [expr {$feed_y + 0.25}]
    foreach x [list $mn6_x $ref_x] {
        rect locali [expr {$x - 0.8}] [expr {$feed_y - 0.35}] \
            [expr {$x + 0.8}] [expr {$feed_y + 0.55}]
        rect viali  [expr {$x - 0.6}] [expr {$feed_y - 0.1}] \
            [expr {$x + 0.6}] [expr {$feed_y + 0.1}]
    }

    # Strap both mirror sources to the feed on metal2, because the li ring
    # alone drops tens of millivolts between them.
    foreach side {-1 1} {
        set strip [expr {$ref_x + $side * 1.29}]
        rect metal2 [expr {$strip - 0.25}] [expr {$feed_y - 0.25}] \
            [expr {$strip + 0.25}] [expr {$mn3_y + 3.0}]
        bias_core_via1 $strip $feed_y
        foreach y [list $mn0_y $mn3_y] {
            foreach offset {-2.5 0 2.5} {
                bias_core_via1 $strip [expr {$y + $offset}]
            }
        }
    }

    # iref gate strap, XMN0 diode and east pad
    rect metal1 [expr {$ref_x - 1.125}] [expr {$mn0_y + 4.16}] \
        [expr {$ref_x + 1.125}] [expr {$mn3_y - 4.16}]
    rect metal1 [expr {$ref_x - 0.115}] [expr {$mn0_y + 3.9}] \
        [expr {$ref_x + 0.115}] [expr {$mn0_y + 4.2}]
    rect metal1 $ref_x 47.9 136.5 48.9
    bias_core_via1 136.2 48.4
    pin iref metal2 135.9 47.9 $width 48.9

    # np from the mirror gate strap to the XMN3 drain
    # The jog leaves the strap below the row to clear the east dummy gate pad.
    rect metal1 [expr {$np_x - 0.5}] 60.2 $np_x [expr {$row_y - 2.705}]
    rect metal1 [expr {$np_x - 0.5}] 60.2 [expr {$ref_x + 0.2}] 60.7
    bias_core_via1 $ref_x 60.45
    bias_core_via1 $ref_x [expr {$mn3_y + 2.0}]
    rect metal2 [expr {$ref_x - 0.2}] [expr {$mn3_y + 1.75}] \
        [expr {$ref_x + 0.2}] 60.7

    # ------------------------------------------------------------------------
    #  Supply ports
    # ------------------------------------------------------------------------

    pin vdd metal2 0 [expr {$height - 3}] $width $height
    pin vss metal2 0 0 $width 3

    select top cell
}

# ======================================================================
#  Top cell
# ======================================================================

# Instance of CELL with its lower left corner at (x, y), flipped top to
# bottom with flip = v.
proc place_block {cell name x y {flip ""}} {
    box [grid_um $x] [grid_um $y] [grid_um $x] [grid_um $y]
    if {$flip eq ""} {getcell $cell} else {getcell $cell $flip}
    identify $name
    select clear
}

# Via array over the overlap of two metals
proc via_array {cut lower upper x1 y1 x2 y2} {
    rect $lower $x1 $y1 $x2 $y2
    rect $upper $x1 $y1 $x2 $y2
    rect $cut [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] \
        [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc via2_array {x1 y1 x2 y2} {
    via_array via2 metal2 metal3 $x1 $y1 $x2 $y2
}

# Single via2 with 0.7 um pads
proc via2_at {x y} {
    via2_array [expr {$x - 0.35}] [expr {$y - 0.35}] \
        [expr {$x + 0.35}] [expr {$y + 0.35}]
}

# One bias line across the channel: metal2 from the west pad to its
# track, metal3 up or down the track, metal2 on to the east pad.
proc channel_net {name west_x west_y track east_x east_y} {
    rect metal2 $west_x [expr {$west_y - 0.3}] [expr {$track + 0.35}] \
        [expr {$west_y + 0.3}]
    rect metal2 [expr {$track - 0.35}] [expr {$east_y - 0.3}] $east_x \
        [expr {$east_y + 0.3}]
    rect metal3 [expr {$track - 0.3}] [expr {min($west_y, $east_y)}] \
        [expr {$track + 0.3}] [expr {max($west_y, $east_y)}]
    via2_at $track $west_y
    via2_at $track $east_y
    box [grid_um [expr {$track - 0.3}]] [grid_um [expr {($west_y + $east_y) / 2.0}]] \
        [grid_um [expr {$track + 0.3}]] [grid_um [expr {($west_y + $east_y) / 2.0}]]
    label $name FreeSans 0.4um 0 0 0 c metal3
}

proc draw_prance_lna {} {
    draw_gain_core
    draw_follower_pair
    draw_decap_section
    draw_bias_core

    load prance_lna
    box 0 0 0 0

    # ---- Floorplan ---------------------------------------------------
    set decap_w    33.5
    set decap_h    60.0
    set gain_x     180.0
    set gain_w     116.0
    set gain_h     92.9
    set follower_x 218.55
    set follower_y 97.0
    set follower_w 67.1
    set follower_h 34.8
    set bias_x     316.0
    set bias_y     21.4
    set bias_w     137.5
    set vdd_spine  {169.0 173.0}
    set vss_spine  {174.5 178.5}

    # ---- Blocks ------------------------------------------------------
    # The upper decoupling row is flipped so that both rows share the
    # vdd rail in the middle of the bank.
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$column * $decap_w}]
        place_block decap_section xdecap[expr {$column + 1}] $x 0
        place_block decap_section xdecap[expr {$column + 6}] $x $decap_h v
    }
    place_block gain_core     xgain     $gain_x     0
    place_block follower_pair xfollower $follower_x $follower_y
    place_block bias_core     xbias     $bias_x     $bias_y

    # ---- vss ---------------------------------------------------------
    set bank_right [expr {5 * $decap_w}]
    set gain_right [expr {$gain_x + $gain_w}]
    lassign $vss_spine spine_left spine_right
    foreach layer {metal1 metal2} {
        rect $layer $bank_right 0 $gain_x 3.0
    }
    rect metal3 $spine_left 0 $spine_right [expr {2 * $decap_h}]
    via2_array $spine_left 0.2 $spine_right 2.8
    rect metal2 $bank_right [expr {2 * $decap_h - 3.0}] $spine_right \
        [expr {2 * $decap_h}]
    via2_array $spine_left [expr {2 * $decap_h - 2.8}] $spine_right \
        [expr {2 * $decap_h - 0.2}]
    rect metal2 $spine_left $follower_y $follower_x [expr {$follower_y + 3.0}]
    via2_array $spine_left [expr {$follower_y + 0.2}] $spine_right \
        [expr {$follower_y + 2.8}]

    # The load row's guard ring has no metal path to the gain cell's
    # rail, so its west side is tied to the spine.
    rect metal1 $spine_left 80.4 [expr {$gain_x + 24.45}] 81.4
    via_array via1 metal1 metal2 [expr {$spine_left + 0.2}] 80.4 \
        [expr {$spine_right - 0.2}] 81.4
    via2_array [expr {$spine_left + 0.2}] 80.4 [expr {$spine_right - 0.2}] 81.4

    # The bias cell sits higher, so its vss rail drops to the main rail
    # on a strap at the east side of the channel.
    set strap_left  [expr {$bias_x - 3.0}]
    set strap_right [expr {$bias_x - 1.0}]
    foreach layer {metal1 metal2} {
        rect $layer $gain_right 0 $strap_right 3.0
    }
    rect metal2 $strap_left $bias_y $bias_x [expr {$bias_y + 3.0}]
    rect metal3 $strap_left 0 $strap_right [expr {$bias_y + 3.0}]
    via2_array $strap_left 0.2 $strap_right 2.8
    via2_array $strap_left [expr {$bias_y + 0.2}] $strap_right \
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
    via2_array $spine_left [expr {$decap_h - 2.8}] $spine_right \
        [expr {$decap_h + 2.8}]
    via2_array $spine_left [expr {$rail_low + 0.2}] $spine_right \
        [expr {$gain_h - 0.2}]
    via2_array $spine_left [expr {$follower_top - 2.8}] $spine_right \
        [expr {$follower_top - 0.2}]

    # ---- CG and CS outputs to the followers --------------------------
    # Mirror-image jogs, so both outputs carry the same wiring.
    set jog_y 95.0
    foreach {name from to} [list outcg [expr {$gain_x + 42.7}] \
                                 [expr {$follower_x + 1.95}] \
                                 outcs [expr {$gain_x + 101.5}] \
                                 [expr {$follower_x + 65.15}]] {
        rect metal3 [expr {$from - 0.5}] [expr {$gain_h - 0.5}] \
            [expr {$from + 0.5}] [expr {$jog_y + 0.5}]
        rect metal3 [expr {min($from, $to) - 0.5}] [expr {$jog_y - 0.5}] \
            [expr {max($from, $to) + 0.5}] [expr {$jog_y + 0.5}]
        rect metal3 [expr {$to - 0.5}] [expr {$jog_y - 0.5}] \
            [expr {$to + 0.5}] [expr {$follower_y + 0.5}]
        box [grid_um [expr {$to - 0.5}]] [grid_um [expr {$jog_y - 0.5}]] \
            [grid_um [expr {$to + 0.5}]] [grid_um [expr {$jog_y + 0.5}]]
        label $name FreeSans 0.4um 0 0 0 c metal3
    }

    # ---- Bias lines across the channel -------------------------------
    # Tracks run west to east in this order so that no metal2 run of one
    # line overlaps a run of another at the same height.
    set west      [expr {$gain_right - 0.5}]
    set east      [expr {$bias_x + 0.5}]
    set follower_east [expr {$follower_x + $follower_w - 0.5}]
    channel_net vbcg  $west 58.6  298.0 $east [expr {$bias_y + 37.5}]
    channel_net vbcas $west 61.8  300.0 $east [expr {$bias_y + 40.5}]
    channel_net nbcg  $west 65.0  302.0 $east [expr {$bias_y + 50.0}]
    channel_net nbcas $west 68.2  304.0 $east [expr {$bias_y + 53.0}]
    channel_net vbcs  $west 17.85 306.0 $east [expr {$bias_y + 43.5}]
    channel_net vbsf  $follower_east [expr {$follower_y + 16.7}] 308.0 \
        $east [expr {$bias_y + 46.5}]
    channel_net nbcs  $west 14.25 310.0 $east [expr {$bias_y + 56.0}]
    channel_net nbsf  $follower_east [expr {$follower_y + 13.4}] 312.0 \
        $east [expr {$bias_y + 59.0}]

    # ---- Ports -------------------------------------------------------
    pin rfin metal2 [expr {$gain_x + 42.2}] 0 [expr {$gain_x + 43.2}] 1.0
    pin aux  metal2 [expr {$gain_x + 73.5}] 0 [expr {$gain_x + 74.5}] 1.0
    pin outp metal3 [expr {$follower_x + 9.2}] [expr {$follower_top - 1.0}] \
        [expr {$follower_x + 10.2}] $follower_top
    pin outn metal3 [expr {$follower_x + 56.9}] [expr {$follower_top - 1.0}] \
        [expr {$follower_x + 57.9}] $follower_top
    pin iref metal2 [expr {$bias_x + $bias_w - 1.6}] [expr {$bias_y + 47.9}] \
        [expr {$bias_x + $bias_w}] [expr {$bias_y + 48.9}]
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
