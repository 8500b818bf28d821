* ----------------------------------------------------------------------
* headroom_cells.spice  --  devices for the saturation-margin selection
* ----------------------------------------------------------------------
* Two biased devices (one NMOS, one PMOS), a diode, a MOS capacitor, a
* dummy, an inverter on the gain_low pin, a switch on a gain-state
* phase and a two-device pull-down stack with its gates on vdd, which
* must be left out, and a resistor.

.subckt prance_lna rfin out gain_low vdd vss
xbiased   out  vbcg rfin vss sky130_fd_pr__nfet_01v8 L=0.15 W=3
xload     out  bias vdd  vdd sky130_fd_pr__pfet_01v8 L=1 W=5
xdiode    bias bias vss  vss sky130_fd_pr__nfet_01v8 L=1 W=2
xdecap    damp vdd  damp vss sky130_fd_pr__nfet_01v8 L=4 W=30
xdummy    vdd  vdd  vdd  vdd sky130_fd_pr__pfet_01v8 L=1 W=5
xinv      glb  gain_low vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5
xswitch   bias xgain_gl vbcs vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
xpull1    gain_low vdd npd vss sky130_fd_pr__nfet_01v8 L=17 W=0.42
xpull2    npd  vdd  vss  vss sky130_fd_pr__nfet_01v8 L=17 W=0.42
xres      vdd  vbcg vss sky130_fd_pr__res_high_po W=0.35 L=10
.ends prance_lna
