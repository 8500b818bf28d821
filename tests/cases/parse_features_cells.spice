* ----------------------------------------------------------------------
* parse_features_cells.spice  --  cells with mixed case and units
* ----------------------------------------------------------------------
.SUBCKT TOP_CELL A G Y B

* finger, A on source
XM1 Y G A B sky130_fd_pr__nfet_01v8 W=2u L=0.15u $ w=100 is a comment
* comment line inside a continued card
+ M=2

* finger, A on drain
XM2 A G Y B sky130_fd_pr__nfet_01v8 w = 1e-6 l=0.15e-6 ; w=100
+ mult='2'

* thick-oxide finger, bulk on the global net
XM4 Y G A VSUB sky130_fd_pr__nfet_g5v0d10v5 w=1u nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'

* decoys
XM3 A G2 Y B sky130_fd_pr__nfet_01v8 w=5u
XP1 Y G A B sky130_fd_pr__pfet_01v8 w=7u
.ENDS
