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
power_control.sym  --  Enable input and wake-up timer symbol
----------------------------------------------------------------------} -100 -200 0 0 0.3 0.3 {hide=true}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -120 -60 -100 -60 {}
L 4 100 -60 120 -60 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
L 4 100 60 120 60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=enable dir=in}
B 5 117.5 -62.5 122.5 -57.5 {name=ena dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=enb dir=out}
B 5 117.5 17.5 122.5 22.5 {name=chg dir=out}
B 5 117.5 57.5 122.5 62.5 {name=chgb dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
T {@symname} -100 -150 0 0 0.3 0.3 {}
T {@name} -100 -126 0 0 0.2 0.2 {}
T {enable} -95 -66 0 0 0.2 0.2 {}
T {ena} 95 -66 0 1 0.2 0.2 {}
T {enb} 95 -26 0 1 0.2 0.2 {}
T {chg} 95 14 0 1 0.2 0.2 {}
T {chgb} 95 54 0 1 0.2 0.2 {}
T {vdd} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 84 0 0 0.2 0.2 {hcenter=true}
