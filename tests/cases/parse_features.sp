Netlist reader test deck
* ----------------------------------------------------------------------
* parse_features.sp  --  netlist reader test deck with skipped cards
* ----------------------------------------------------------------------
.lib /nonexistent/sky130.lib.spice tt
.param wcg=4
.option scale=1e-6
.temp 27
.global VSUB
.include "parse_features_cells.spice"

XTOP in g_top out VSUB top_cell m=2
R1 in 0 50

.control
x_ignored in g_top out vsub sky130_fd_pr__nfet_01v8 w=100
.endc
.end
xafter_end in g_top out vsub sky130_fd_pr__nfet_01v8 w=100
