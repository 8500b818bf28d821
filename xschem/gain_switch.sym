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
gain_switch.sym  --  Gain-step control symbol
----------------------------------------------------------------------} -100 -240 0 0 0.3 0.3 {hide=true}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=gain_low dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=np dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=nmb dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=nml dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=nbcs dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=nbcsa dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vbsw dir=out}
B 5 117.5 57.5 122.5 62.5 {name=vbdump dir=out}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=enb dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {gain_low} -95 -66 0 0 0.2 0.2 {}
T {np} -95 -26 0 0 0.2 0.2 {}
T {nmb} -95 14 0 0 0.2 0.2 {}
T {nml} -95 54 0 0 0.2 0.2 {}
T {nbcs} 95 -66 0 1 0.2 0.2 {}
T {nbcsa} 95 -26 0 1 0.2 0.2 {}
T {vbsw} 95 14 0 1 0.2 0.2 {}
T {vbdump} 95 54 0 1 0.2 0.2 {}
T {vdd} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} -100 -150 0 0 0.3 0.3 {}
T {@name} -100 -126 0 0 0.2 0.2 {}
T {enb} -95 94 0 0 0.2 0.2 {}
