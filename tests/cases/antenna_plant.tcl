# ----------------------------------------------------------------------
# antenna_plant.tcl  --  minimum nfet with a long metal1 gate wire
# ----------------------------------------------------------------------
# PLANT_GDS names the GDS written and PLANT_WIRE_UM the wire length.
# The gate net holds no diffusion, so only the gate area counts.

drc off
box 0 0 0 0
load antenna_plant
magic::gencell sky130::sky130_fd_pr__nfet_01v8 xplant w 0.42 l 0.15 nf 1 guard 0

# ---- Gate wire -------------------------------------------------------
# The wire starts 0.45 um above the device centre on the metal1 pad of
# the top gate contact and is narrow enough to miss the drain and source.
units microns
select cell xplant
lassign [box values] llx lly urx ury
set x [expr {($llx + $urx) / 2.0}]
set y [expr {($lly + $ury) / 2.0}]
set length $::env(PLANT_WIRE_UM)
box [expr {$x - 0.07}]um [expr {$y + 0.45}]um \
    [expr {$x + 0.07}]um [expr {$y + 0.45 + $length}]um
paint metal1

select top cell
gds write $::env(PLANT_GDS)
quit -noprompt
