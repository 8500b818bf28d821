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
bias.sym  --  Replica bias generator symbol
----------------------------------------------------------------------} -100 -280 0 0 0.3 0.3 {hide=true}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 300 {}
L 4 -100 300 100 300 {}
L 4 -100 -140 -100 300 {}
L 4 0 -160 0 -140 {}
L 4 0 300 0 320 {}
L 4 -120 -100 -100 -100 {}
L 4 100 -100 120 -100 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
L 4 100 100 120 100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=iref dir=in}
B 5 117.5 -102.5 122.5 -97.5 {name=vbcg dir=out}
B 5 117.5 -62.5 122.5 -57.5 {name=vbcas dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=biasb dir=out}
B 5 117.5 17.5 122.5 22.5 {name=vbsf dir=out}
B 5 117.5 57.5 122.5 62.5 {name=biasa dir=out}
B 5 117.5 97.5 122.5 102.5 {name=np dir=out}
L 4 100 140 120 140 {}
L 4 100 180 120 180 {}
L 4 100 220 120 220 {}
L 4 100 260 120 260 {}
B 5 117.5 137.5 122.5 142.5 {name=nbcs dir=inout}
B 5 117.5 177.5 122.5 182.5 {name=nbcsa dir=inout}
B 5 117.5 217.5 122.5 222.5 {name=nmb dir=out}
B 5 117.5 257.5 122.5 262.5 {name=nml dir=out}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ena dir=in}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=enb dir=in}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=chg dir=in}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=chgb dir=in}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 317.5 2.5 322.5 {name=vss dir=inout}
T {iref} -95 -106 0 0 0.2 0.2 {}
T {vbcg} 95 -106 0 1 0.2 0.2 {}
T {vbcas} 95 -66 0 1 0.2 0.2 {}
T {biasb} 95 -26 0 1 0.2 0.2 {}
T {vbsf} 95 14 0 1 0.2 0.2 {}
T {biasa} 95 54 0 1 0.2 0.2 {}
T {np} 95 94 0 1 0.2 0.2 {}
T {nbcs} 95 134 0 1 0.2 0.2 {}
T {nbcsa} 95 174 0 1 0.2 0.2 {}
T {nmb} 95 214 0 1 0.2 0.2 {}
T {nml} 95 254 0 1 0.2 0.2 {}
T {vdd} 0 -136 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 284 0 0 0.2 0.2 {hcenter=true}
T {@symname} -100 -190 0 0 0.3 0.3 {}
T {@name} -100 -166 0 0 0.2 0.2 {}
T {ena} -95 -26 0 0 0.2 0.2 {}
T {enb} -95 14 0 0 0.2 0.2 {}
T {chg} -95 54 0 0 0.2 0.2 {}
T {chgb} -95 94 0 0 0.2 0.2 {}
