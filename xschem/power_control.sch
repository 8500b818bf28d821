v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
power_control.sch  --  enable input, its two phases and the wake-up timer
----------------------------------------------------------------------} -700 -1150 0 0 0.3 0.3 {}
C {devices/ipin.sym} -580 -1010 0 0 {name=p1 lab=enable}
C {devices/opin.sym} -580 -980 0 0 {name=p2 lab=ena}
C {devices/opin.sym} -580 -950 0 0 {name=p3 lab=enb}
C {devices/opin.sym} -580 -920 0 0 {name=p4 lab=chg}
C {devices/opin.sym} -580 -890 0 0 {name=p5 lab=chgb}
C {devices/iopin.sym} -580 -860 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -580 -830 0 0 {name=p7 lab=vss}
T {Pull-down} -40 -920 0 0 0.4 0.4 {}
T {seven 0.42 um by 17 um devices in series, as on gain_low: holds power-down when enable is undriven, at well under 1 uA when it is driven high} -40 -880 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -750 0 0 {name=MN1
W=0.42
L=17
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l900 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} -20 -750 0 0 {name=l901 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -720 0 1 {name=l902 sig_type=std_logic lab=npe1}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l903 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -650 0 0 {name=MN2
W=0.42
L=17
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l904 sig_type=std_logic lab=npe1}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l905 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l906 sig_type=std_logic lab=npe2}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l907 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -550 0 0 {name=MN3
W=0.42
L=17
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l908 sig_type=std_logic lab=npe2}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l909 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l910 sig_type=std_logic lab=npe3}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l911 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MN4
W=0.42
L=17
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l912 sig_type=std_logic lab=npe3}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l913 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l914 sig_type=std_logic lab=npe4}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l915 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -350 0 0 {name=MN5
W=0.42
L=17
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l916 sig_type=std_logic lab=npe4}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l917 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l918 sig_type=std_logic lab=npe5}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l919 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=MN6
W=0.42
L=17
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l920 sig_type=std_logic lab=npe5}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l921 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l922 sig_type=std_logic lab=npe6}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l923 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -150 0 0 {name=MN7
W=0.42
L=17
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l924 sig_type=std_logic lab=npe6}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l925 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l926 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l927 sig_type=std_logic lab=vss}
T {Phases} 560 -920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MP10
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l928 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l929 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l930 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l931 sig_type=std_logic lab=vdd}
T {enable's complement, minimum inverter} 660 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MN10
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l932 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l933 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l934 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l935 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=MP11
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -580 0 1 {name=l936 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l937 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 -520 0 1 {name=l938 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l939 sig_type=std_logic lab=vdd}
T {ena, high when on, drives the timer and the gates of MN20, MP20 and the output holds} 660 -560 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=MN11
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l940 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l941 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l942 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l943 sig_type=std_logic lab=vss}
T {Wake-up timer} 1360 -920 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 1400 -800 0 0 {name=RT
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1400 -830 0 1 {name=l944 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 1400 -770 0 1 {name=l945 sig_type=std_logic lab=tdel}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=l946 sig_type=std_logic lab=vss}
T {as the bias filters' resistors, about 110k at tt, so the timer tracks the lines that it bypasses over the res corners} 1460 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -650 0 0 {name=CT model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 -680 0 1 {name=l947 sig_type=std_logic lab=tdel}
C {devices/lab_pin.sym} 1400 -620 0 1 {name=l948 sig_type=std_logic lab=vss}
T {about 3.2 pF: tdel reaches the inverter's threshold about 250 ns after ena rises at tt, by which time the bypassed lines sit within 10 mV of their final levels} 1460 -660 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=MN12
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l949 sig_type=std_logic lab=tdel}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l950 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l951 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l952 sig_type=std_logic lab=vss}
T {empties CT at once when enable falls, so a short power-down still gives a full bypass at the next wake-up} 1460 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -350 0 0 {name=MP13
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -380 0 1 {name=l953 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -350 0 0 {name=l954 sig_type=std_logic lab=tdel}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l955 sig_type=std_logic lab=chg}
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l956 sig_type=std_logic lab=vdd}
T {chg, high in power-down and until tdel crosses: the bypass is on} 1460 -360 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -250 0 0 {name=MN13
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -280 0 1 {name=l957 sig_type=std_logic lab=chg}
C {devices/lab_pin.sym} 1380 -250 0 0 {name=l958 sig_type=std_logic lab=tdel}
C {devices/lab_pin.sym} 1420 -220 0 1 {name=l959 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -250 0 1 {name=l960 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -100 0 0 {name=MP14
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l961 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l962 sig_type=std_logic lab=chg}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l963 sig_type=std_logic lab=chgb}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l964 sig_type=std_logic lab=vdd}
T {chgb for the PMOS halves of the bypass} 1460 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MN14
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l965 sig_type=std_logic lab=chgb}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l966 sig_type=std_logic lab=chg}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l967 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l968 sig_type=std_logic lab=vss}
