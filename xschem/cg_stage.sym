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
----------------------------------------------------------------------} -100 -260 0 0 0.3 0.3 {hide=true}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -80 -100 -80 {}
L 4 100 -80 120 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 -40 120 -40 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=rfin dir=in}
B 5 117.5 -82.5 122.5 -77.5 {name=outcg dir=out}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vbcg dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=vbcas dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=vbsw dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=vbdump dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=dump dir=inout}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {rfin} -95 -86 0 0 0.2 0.2 {}
T {outcg} 95 -86 0 1 0.2 0.2 {}
T {vbcg} -95 -46 0 0 0.2 0.2 {}
T {vbcas} -95 -6 0 0 0.2 0.2 {}
T {vbsw} -95 34 0 0 0.2 0.2 {}
T {vbdump} -95 74 0 0 0.2 0.2 {}
T {dump} 95 -46 0 1 0.2 0.2 {}
T {vdd} 0 -116 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 104 0 0 0.2 0.2 {hcenter=true}
T {@symname} -100 -170 0 0 0.3 0.3 {}
T {@name} -100 -146 0 0 0.2 0.2 {}
