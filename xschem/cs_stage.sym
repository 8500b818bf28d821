v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {----------------------------------------------------------------------
cs_stage.sym  --  Common-source stage symbol
----------------------------------------------------------------------} -100 -280 0 0 0.3 0.3 {hide=true}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 -100 140 100 140 {}
L 4 -100 -140 -100 140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -120 -100 -100 -100 {}
L 4 100 -100 120 -100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 -120 100 -100 100 {}
L 4 100 -60 120 -60 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=aux dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=outcs dir=out}
B 5 -122.5 -62.5 -117.5 -57.5 {name=biasa dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=biasb dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=vbcas dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=vbsw dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=vbdump dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=dump dir=inout}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {aux} -95 -106 0 0 0.2 0.2 {}
T {outcs} 95 -106 0 1 0.2 0.2 {}
T {biasa} -95 -66 0 0 0.2 0.2 {}
T {biasb} -95 -26 0 0 0.2 0.2 {}
T {vbcas} -95 14 0 0 0.2 0.2 {}
T {vbsw} -95 54 0 0 0.2 0.2 {}
T {vbdump} -95 94 0 0 0.2 0.2 {}
T {dump} 95 -66 0 1 0.2 0.2 {}
T {vdd} 0 -136 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 124 0 0 0.2 0.2 {hcenter=true}
T {@symname} -100 -190 0 0 0.3 0.3 {}
T {@name} -100 -166 0 0 0.2 0.2 {}
