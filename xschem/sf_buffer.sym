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
sf_buffer.sym  --  Source-follower buffer symbol
----------------------------------------------------------------------} -100 -200 0 0 0.3 0.3 {hide=true}
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 100 0 120 0 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=in dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=vbsf dir=in}
L 4 -120 45 -100 45 {}
B 5 -122.5 42.5 -117.5 47.5 {name=ena dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -100 -110 0 0 0.3 0.3 {}
T {@name} -100 -86 0 0 0.2 0.2 {}
T {in} -95 -26 0 0 0.2 0.2 {}
T {vbsf} -95 14 0 0 0.2 0.2 {}
T {out} 95 -6 0 1 0.2 0.2 {}
T {vdd} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 44 0 0 0.2 0.2 {hcenter=true}
T {ena} -95 39 0 0 0.2 0.2 {}
