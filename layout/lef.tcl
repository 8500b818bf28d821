# ----------------------------------------------------------------------
# lef.tcl  --  LEF abstract of the core from its GDS
# ----------------------------------------------------------------------
# A Tcl error in a batch script ends the script but Magic still exits
# with 0, so every step runs under catch and a failure exits with 2.
if {[catch {
    drc off
    gds read ../gds/prance_lna.gds
    if {[lsearch -exact [cellname list allcells] prance_lna] < 0} {
        error "cell prance_lna not found"
    }
    load prance_lna
    select top cell
    lef write prance_lna.lef -hide
} message]} {
    puts "lef error: $message"
    exit 2
}
quit -noprompt
