* ----------------------------------------------------------------------
* kit_stub.lib  --  stand-in for the kit NMOS, one BSIM4 device
* ----------------------------------------------------------------------
* The device keeps the kit's subcircuit and device names, so that the
* noise columns are named as with the PDK.
.lib tt
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 nf=1 mult=1
+ ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b nstub w={w*1e-6} l={l*1e-6} m={mult}
.ends
.model nstub nmos level=14 version=4.8
.endl tt
