* ----------------------------------------------------------------------
* model_groups_no_follower.spice  --  the outn follower is missing
* ----------------------------------------------------------------------

.subckt prance_lna rfin aux outp outn iref vdd vss
x1  xcg_ncg vbcg  rfin    vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15
x2  rfin    vbcg  xcg_ncg vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15
x3  outcg   vbcas xcg_ncg vss  sky130_fd_pr__nfet_01v8 w=3 l=0.15
x4  xbias_n7 vbcas xbias_nbcg vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
x5  xcs_ncs xcs_ng vss    vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
x6  outcs   vbcas xcs_ncs vss  sky130_fd_pr__nfet_01v8 w=4 l=0.15
x7  vdd     outcg outp    outp sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
x9  outp    vbsf  vss     vss  sky130_fd_pr__nfet_01v8 w=8 l=0.5
x10 outn    vbsf  vss     vss  sky130_fd_pr__nfet_01v8 w=8 l=0.5
x11 vbcs xcs_ng vss sky130_fd_pr__res_high_po_0p35 l=10
x12 xbias_nbcg vbcg vss sky130_fd_pr__res_high_po_0p35 l=110
x13 xbias_nbcas vbcas vss sky130_fd_pr__res_high_po_0p35 l=110
x14 xbias_nbcs vbcs vss sky130_fd_pr__res_high_po_0p35 l=110
x15 xbias_nbsf vbsf vss sky130_fd_pr__res_high_po_0p35 l=110
x16 xbias_nbcas xbias_n5 vss sky130_fd_pr__res_high_po_0p35 l=4
x17 vdd outcg vss sky130_fd_pr__res_high_po_2p85 l=11
.ends prance_lna
