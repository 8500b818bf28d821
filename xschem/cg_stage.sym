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
cg_stage.sym  --  Common-gate stage symbol
----------------------------------------------------------------------} -100 -220 0 0 0.3 0.3 {hide=true}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=rfin dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=outcg dir=out}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbcg dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=vbcas dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} -100 -130 0 0 0.3 0.3 {}
T {@name} -100 -106 0 0 0.2 0.2 {}
T {rfin} -95 -46 0 0 0.2 0.2 {}
T {vbcg} -95 -6 0 0 0.2 0.2 {}
T {vbcas} -95 34 0 0 0.2 0.2 {}
T {outcg} 95 -6 0 1 0.2 0.2 {}
T {vdd} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 64 0 0 0.2 0.2 {hcenter=true}
