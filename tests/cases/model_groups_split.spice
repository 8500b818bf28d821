* ----------------------------------------------------------------------
* model_groups_split.spice  --  split CS device and steered cascodes
* ----------------------------------------------------------------------
* The CS device in two groups with gates of their own, each fed by its
* own gate resistor, and each cascode as an always-on unit, a switched
* load unit and a dump unit. The dump units are off in HG and must be
* left out of the cascode groups.

.subckt prance_lna rfin aux outp outn iref gain_low vdd vss
x1  xcg_ncg vbcg   rfin    vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15
x2  outcg   vbcas  xcg_ncg vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15
x3  xcg_ncg vbsw   outcg   vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15
x4  dump    vbdump xcg_ncg vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15
x5  xcs_ncs xcs_nga vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
x6  vss     xcs_ngb xcs_ncs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
x7  outcs   vbcas  xcs_ncs vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
x8  outcs   vbsw   xcs_ncs vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
x9  xcs_ncs vbdump dump    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
x10 vdd     outcg  outp    outp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
x11 vdd     outcs  outn    outn sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
x12 outp    vbsf   vss     vss  sky130_fd_pr__nfet_01v8 w=8 l=0.5
x13 outn    vbsf   vss     vss  sky130_fd_pr__nfet_01v8 w=8 l=0.5
x14 biasa xcs_nga vss sky130_fd_pr__res_high_po_0p35 l=25
x15 xcs_ngb biasb vss sky130_fd_pr__res_high_po_0p35 l=17
.ends prance_lna
