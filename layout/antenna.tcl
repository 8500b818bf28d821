# ----------------------------------------------------------------------
# antenna.tcl  --  Magic antenna check of a GDS top cell
# ----------------------------------------------------------------------
# Run from the folder that is to hold the .ext files, with ANTENNA_GDS
# and ANTENNA_TOP set in the environment.

set gds_file $::env(ANTENNA_GDS)
set top_cell $::env(ANTENNA_TOP)

# A Tcl error in a batch script ends the script but Magic still exits
# with 0, so every step runs under catch and a failure exits with 2.
if {[catch {
    drc off
    gds read $gds_file

    # load makes an empty cell when the name is not in the library
    if {[lsearch -exact [cellname list allcells] $top_cell] < 0} {
        error "cell $top_cell not found in $gds_file"
    }
    load $top_cell
    select top cell

    # ---- Extraction --------------------------------------------------
    extract do local
    extract all

    # ---- Check -------------------------------------------------------
    # The debug option prints each violation's plane and ratio on the
    # next run, which otherwise leaves only feedback areas.
    antennacheck debug
    antennacheck

    # ---- Feedback ----------------------------------------------------
    units microns
    set count [feedback count]
    puts "antenna feedback count $count"
    for {set index 1} {$index <= $count} {incr index} {
        feedback find $index
        puts "antenna feedback box [box values] um"
    }
    puts "antenna end"
} message]} {
    puts "antenna error: $message"
    exit 2
}
quit -noprompt
