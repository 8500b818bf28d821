v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
bias.sch  --  Replica bias generator with RC filters
----------------------------------------------------------------------} -700 -1150 0 0 0.3 0.3 {}
T {Reference} -40 -920 0 0 0.4 0.4 {}
T {Mirror} 520 -920 0 0 0.4 0.4 {}
T {Cascode gate} 1080 -920 0 0 0.4 0.4 {}
T {CS replica} 1640 -920 0 0 0.4 0.4 {}
T {CG replica} 2200 -920 0 0 0.4 0.4 {}
T {Sink replica} 2760 -920 0 0 0.4 0.4 {}
T {takes the 100 uA reference, long L to match} 170 -710 0 0 0.25 0.25 {}
T {reference diode, long L} 730 -810 0 0 0.25 0.25 {}
T {100 uA from the PMOS diode, as MN0} 730 -710 0 0 0.25 0.25 {}
T {100 uA into the generator} 1290 -810 0 0 0.25 0.25 {}
T {about 4k, sets the cascode margin} 1290 -710 0 0 0.25 0.25 {}
T {cascode-gate diode} 1290 -610 0 0 0.25 0.25 {}
T {43 fingers of MP0, group B current, switched in the gain switch. Ten percent over the first cut, for the CS gain that balances the 30-finger CG device.} 1850 -810 0 0 0.25 0.25 {}
T {CS replica cascode} 1850 -710 0 0 0.25 0.25 {}
T {CS replica, four CS fingers} 1850 -610 0 0 0.25 0.25 {}
T {28 fingers of MP0, CG replica current} 2410 -810 0 0 0.25 0.25 {}
T {CG replica cascode} 2410 -710 0 0 0.25 0.25 {}
T {CG replica, five fingers of 30} 2410 -610 0 0 0.25 0.25 {}
T {6x primary DC resistance, 22 ohm} 2410 -510 0 0 0.25 0.25 {}
T {100 uA into the sink replica} 2970 -810 0 0 0.25 0.25 {}
T {sink replica, 1/25 of sink} 2970 -710 0 0 0.25 0.25 {}
T {Bias filters} -40 -340 0 0 0.4 0.4 {}
T {100k, 0.9 MHz corner with CF} 130 -210 0 0 0.25 0.25 {}
T {1.8 pF filter cap} 130 -110 0 0 0.25 0.25 {}
T {100k, 0.9 MHz corner with CF} 690 -210 0 0 0.25 0.25 {}
T {1.8 pF filter cap} 690 -110 0 0 0.25 0.25 {}
T {group B line, about 2.5k. Its 5 ns with CF adds little to the 22 ns of the gate's own RC, and CF holds the line at RF.} 1250 -210 0 0 0.25 0.25 {}
T {1.8 pF filter cap} 1250 -110 0 0 0.25 0.25 {}
T {100k, 0.9 MHz corner with CF} 1810 -210 0 0 0.25 0.25 {}
T {1.8 pF filter cap} 1810 -110 0 0 0.25 0.25 {}
N 20 -750 20 -730 {lab=iref}
N -40 -700 -20 -700 {lab=iref}
N 20 -670 20 -650 {lab=vss}
N 20 -700 120 -700 {lab=vss}
N -40 -750 -40 -700 {lab=iref}
N -40 -750 20 -750 {lab=iref}
N 580 -850 580 -830 {lab=vdd}
N 520 -800 540 -800 {lab=np}
N 580 -770 580 -750 {lab=np}
N 580 -800 680 -800 {lab=vdd}
N 520 -800 520 -750 {lab=np}
N 520 -750 580 -750 {lab=np}
N 520 -700 540 -700 {lab=iref}
N 580 -670 580 -650 {lab=vss}
N 580 -700 680 -700 {lab=vss}
N 1140 -850 1140 -830 {lab=vdd}
N 1080 -800 1100 -800 {lab=np}
N 1140 -770 1140 -750 {lab=nbcas}
N 1140 -800 1240 -800 {lab=vdd}
N 1140 -750 1140 -730 {lab=nbcas}
N 1140 -670 1140 -650 {lab=n5}
N 1100 -700 1120 -700 {lab=vss}
N 1140 -650 1140 -630 {lab=n5}
N 1080 -600 1100 -600 {lab=n5}
N 1140 -570 1140 -550 {lab=vss}
N 1140 -600 1240 -600 {lab=vss}
N 1080 -650 1080 -600 {lab=n5}
N 1080 -650 1140 -650 {lab=n5}
N 1700 -850 1700 -830 {lab=vdd}
N 1640 -800 1660 -800 {lab=np}
N 1700 -800 1800 -800 {lab=vdd}
N 1700 -750 1700 -730 {lab=nbcs}
N 1640 -700 1660 -700 {lab=nbcas}
N 1700 -670 1700 -650 {lab=n1}
N 1700 -700 1800 -700 {lab=vss}
N 1700 -650 1700 -630 {lab=n1}
N 1640 -600 1660 -600 {lab=nbcs}
N 1700 -570 1700 -550 {lab=vss}
N 1700 -600 1800 -600 {lab=vss}
N 2260 -850 2260 -830 {lab=vdd}
N 2200 -800 2220 -800 {lab=np}
N 2260 -770 2260 -750 {lab=nbcg}
N 2260 -800 2360 -800 {lab=vdd}
N 2260 -750 2260 -730 {lab=nbcg}
N 2200 -700 2220 -700 {lab=nbcas}
N 2260 -670 2260 -650 {lab=n7}
N 2260 -700 2360 -700 {lab=vss}
N 2260 -650 2260 -630 {lab=n7}
N 2200 -600 2220 -600 {lab=nbcg}
N 2260 -570 2260 -550 {lab=n8}
N 2260 -600 2360 -600 {lab=vss}
N 2260 -550 2260 -530 {lab=n8}
N 2260 -470 2260 -450 {lab=vss}
N 2220 -500 2240 -500 {lab=vss}
N 2820 -850 2820 -830 {lab=vdd}
N 2760 -800 2780 -800 {lab=np}
N 2820 -770 2820 -750 {lab=nbsf}
N 2820 -800 2920 -800 {lab=vdd}
N 2820 -750 2820 -730 {lab=nbsf}
N 2760 -700 2780 -700 {lab=nbsf}
N 2820 -670 2820 -650 {lab=vss}
N 2820 -700 2920 -700 {lab=vss}
N 2760 -750 2760 -700 {lab=nbsf}
N 2760 -750 2820 -750 {lab=nbsf}
N 20 -250 20 -230 {lab=nbcg}
N 20 -170 20 -150 {lab=vbcg}
N -20 -200 0 -200 {lab=vss}
N 20 -150 20 -130 {lab=vbcg}
N 20 -70 20 -50 {lab=vss}
N 580 -250 580 -230 {lab=nbcas}
N 580 -170 580 -150 {lab=vbcas}
N 540 -200 560 -200 {lab=vss}
N 580 -150 580 -130 {lab=vbcas}
N 580 -70 580 -50 {lab=vss}
N 1140 -250 1140 -230 {lab=nbcs}
N 1140 -170 1140 -150 {lab=biasb}
N 1100 -200 1120 -200 {lab=vss}
N 1140 -150 1140 -130 {lab=biasb}
N 1140 -70 1140 -50 {lab=vss}
N 1700 -250 1700 -230 {lab=nbsf}
N 1700 -170 1700 -150 {lab=vbsf}
N 1660 -200 1680 -200 {lab=vss}
N 1700 -150 1700 -130 {lab=vbsf}
N 1700 -70 1700 -50 {lab=vss}
C {devices/ipin.sym} -580 -1010 0 0 {name=p1 lab=iref}
C {devices/opin.sym} -580 -980 0 0 {name=p2 lab=vbcg}
C {devices/opin.sym} -580 -950 0 0 {name=p3 lab=vbcas}
C {devices/opin.sym} -580 -920 0 0 {name=p4 lab=biasb}
C {devices/opin.sym} -580 -890 0 0 {name=p5 lab=vbsf}
C {devices/opin.sym} -580 -770 0 0 {name=p200 lab=biasa}
C {devices/opin.sym} -580 -740 0 0 {name=p201 lab=np}
C {devices/ipin.sym} -580 -700 0 0 {name=pe0 lab=ena}
C {devices/ipin.sym} -580 -670 0 0 {name=pe1 lab=enb}
C {devices/ipin.sym} -580 -640 0 0 {name=pe2 lab=chg}
C {devices/ipin.sym} -580 -610 0 0 {name=pe3 lab=chgb}
C {devices/iopin.sym} -580 -710 0 0 {name=p202 lab=nbcs}
C {devices/iopin.sym} -580 -680 0 0 {name=p203 lab=nbcsa}
C {devices/opin.sym} -580 -650 0 0 {name=p204 lab=nmb}
C {devices/opin.sym} -580 -620 0 0 {name=p205 lab=nml}
C {devices/lab_pin.sym} 1700 -770 0 1 {name=p206 sig_type=std_logic lab=nmb}
C {devices/iopin.sym} -580 -860 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -580 -830 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MN0
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 560 -800 0 0 {name=MP0
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 560 -700 0 0 {name=MN3
W=16
L=1
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -800 0 0 {name=MP2
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1140 -700 2 1 {name=RC
W=0.35
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -600 0 0 {name=MN6
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -800 0 0 {name=MP4
W=215
L=1
nf=43
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -700 0 0 {name=MN2
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -600 0 0 {name=MN1
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -800 0 0 {name=MP1
W=140
L=1
nf=28
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -700 0 0 {name=MN7
W=15
L=0.15
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2240 -600 0 0 {name=MN8
W=15
L=0.15
nf=5
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/res_generic_po.sym} 2260 -500 2 1 {name=RR
W=5
L=2.18
model=res_generic_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -800 0 0 {name=MP3
W=40
L=1
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -700 0 0 {name=MN9
W=8
L=0.5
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
C {sky130_fd_pr/res_high_po.sym} 20 -200 2 1 {name=RF1
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 -100 0 0 {name=CF1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 580 -200 2 1 {name=RF2
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -100 0 0 {name=CF2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1140 -200 2 1 {name=RF3
W=0.35
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -100 0 0 {name=CF3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 1700 -200 2 1 {name=RF4
W=0.35
L=110
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=CF4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -750 0 1 {name=p8 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 20 -650 0 1 {name=p9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -700 0 1 {name=p10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -850 0 1 {name=p11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 -750 0 1 {name=p12 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 580 -730 0 1 {name=p12a sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 680 -800 0 1 {name=p13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -700 0 0 {name=p14 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 580 -650 0 1 {name=p15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -700 0 1 {name=p16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -850 0 1 {name=p17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=p18 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1140 -750 0 1 {name=p19 sig_type=std_logic lab=nbcas}
C {devices/lab_pin.sym} 1240 -800 0 1 {name=p20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1140 -650 0 1 {name=p21 sig_type=std_logic lab=n5}
C {devices/lab_pin.sym} 1100 -700 0 0 {name=p22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -550 0 1 {name=p23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1240 -600 0 1 {name=p24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -850 0 1 {name=p25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 -800 0 0 {name=p26 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1700 -750 0 1 {name=p27 sig_type=std_logic lab=nbcs}
C {devices/lab_pin.sym} 1800 -800 0 1 {name=p28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 -700 0 0 {name=p29 sig_type=std_logic lab=nbcas}
C {devices/lab_pin.sym} 1700 -650 0 1 {name=p30 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1800 -700 0 1 {name=p31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 -600 0 0 {name=p32 sig_type=std_logic lab=nbcs}
C {devices/lab_pin.sym} 1700 -550 0 1 {name=p33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -600 0 1 {name=p34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 -850 0 1 {name=p35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 -800 0 0 {name=p36 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 2260 -750 0 1 {name=p37 sig_type=std_logic lab=nbcg}
C {devices/lab_pin.sym} 2360 -800 0 1 {name=p38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2200 -700 0 0 {name=p39 sig_type=std_logic lab=nbcas}
C {devices/lab_pin.sym} 2260 -650 0 1 {name=p40 sig_type=std_logic lab=n7}
C {devices/lab_pin.sym} 2360 -700 0 1 {name=p41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2200 -600 0 0 {name=p42 sig_type=std_logic lab=nbcg}
C {devices/lab_pin.sym} 2260 -550 0 1 {name=p43 sig_type=std_logic lab=n8}
C {devices/lab_pin.sym} 2360 -600 0 1 {name=p44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 -450 0 1 {name=p45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -500 0 0 {name=p46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2820 -850 0 1 {name=p47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2760 -800 0 0 {name=p48 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 2820 -750 0 1 {name=p49 sig_type=std_logic lab=nbsf}
C {devices/lab_pin.sym} 2920 -800 0 1 {name=p50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 -650 0 1 {name=p51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2920 -700 0 1 {name=p52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -250 0 1 {name=p53 sig_type=std_logic lab=nbcg}
C {devices/lab_pin.sym} 20 -150 0 1 {name=p54 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} -20 -200 0 0 {name=p55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -50 0 1 {name=p56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -250 0 1 {name=p57 sig_type=std_logic lab=nbcas}
C {devices/lab_pin.sym} 580 -150 0 1 {name=p58 sig_type=std_logic lab=vbcas}
C {devices/lab_pin.sym} 540 -200 0 0 {name=p59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -50 0 1 {name=p60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -250 0 1 {name=p61 sig_type=std_logic lab=nbcs}
C {devices/lab_pin.sym} 1140 -150 0 1 {name=p62 sig_type=std_logic lab=biasb}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=p63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1140 -50 0 1 {name=p64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -250 0 1 {name=p65 sig_type=std_logic lab=nbsf}
C {devices/lab_pin.sym} 1700 -150 0 1 {name=p66 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} 1660 -200 0 0 {name=p67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1700 -50 0 1 {name=p68 sig_type=std_logic lab=vss}
T {Group A replica} 3320 -920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -800 0 0 {name=MP5
W=115
L=1
nf=23
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3380 -830 0 1 {name=l301 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3340 -800 0 0 {name=l302 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 3380 -770 0 1 {name=l303 sig_type=std_logic lab=nml}
C {devices/lab_pin.sym} 3380 -800 0 1 {name=l304 sig_type=std_logic lab=vdd}
T {23 fingers of MP0, the LG current of 288 uA, up with the HG legs so the CS step stays equal to the CG step. Switched in the gain switch.} 3420 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -700 0 0 {name=MN10
W=16
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3380 -730 0 1 {name=l305 sig_type=std_logic lab=nbcsa}
C {devices/lab_pin.sym} 3340 -700 0 0 {name=l306 sig_type=std_logic lab=nbcas}
C {devices/lab_pin.sym} 3380 -670 0 1 {name=l307 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} 3380 -700 0 1 {name=l308 sig_type=std_logic lab=vss}
T {replica cascode, four fingers. With two, the replica ran at 16 mV of margin in LG at ss_hot with low passives.} 3420 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -600 0 0 {name=MN11
W=4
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
C {devices/lab_pin.sym} 3380 -630 0 1 {name=l309 sig_type=std_logic lab=n10}
C {devices/lab_pin.sym} 3340 -600 0 0 {name=l310 sig_type=std_logic lab=nbcsa}
C {devices/lab_pin.sym} 3380 -570 0 1 {name=l311 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3380 -600 0 1 {name=l312 sig_type=std_logic lab=vss}
T {one finger of group A, at the HG or the LG density} 3420 -610 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 2260 -200 2 1 {name=RF5
W=0.35
L=1.5
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2240 -200 0 0 {name=l313 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 -230 0 1 {name=l314 sig_type=std_logic lab=nbcsa}
C {devices/lab_pin.sym} 2260 -170 0 1 {name=l315 sig_type=std_logic lab=biasa}
T {group A line, as RF3} 2300 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 -100 0 0 {name=CF5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -130 0 1 {name=l316 sig_type=std_logic lab=biasa}
C {devices/lab_pin.sym} 2260 -70 0 1 {name=l317 sig_type=std_logic lab=vss}
T {1.8 pF filter cap} 2300 -110 0 0 0.25 0.25 {}
T {Power-down} 3860 -920 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -800 0 0 {name=MN20
W=8
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 3920 -830 0 1 {name=l900 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 3880 -800 0 0 {name=l901 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 3920 -770 0 1 {name=l902 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 3920 -800 0 1 {name=l903 sig_type=std_logic lab=vss}
T {opens the branch into the PMOS diode in power-down, so MP20 draws no current. Wide and short: about 10 mV of drop at 100 uA.} 3960 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -700 0 0 {name=MP20
W=2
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
C {devices/lab_pin.sym} 3920 -730 0 1 {name=l904 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3880 -700 0 0 {name=l905 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 3920 -670 0 1 {name=l906 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 3920 -700 0 1 {name=l907 sig_type=std_logic lab=vdd}
T {holds np at vdd in power-down, which turns every mirror output off} 3960 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -560 0 0 {name=MN21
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
C {devices/lab_pin.sym} 3920 -590 0 1 {name=l908 sig_type=std_logic lab=nbcg}
C {devices/lab_pin.sym} 3880 -560 0 0 {name=l909 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3920 -530 0 1 {name=l910 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 -560 0 1 {name=l911 sig_type=std_logic lab=vss}
T {pulls nbcg to vss in power-down, and the filtered line follows} 3960 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -460 0 0 {name=MN22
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
C {devices/lab_pin.sym} 3920 -490 0 1 {name=l912 sig_type=std_logic lab=nbcas}
C {devices/lab_pin.sym} 3880 -460 0 0 {name=l913 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3920 -430 0 1 {name=l914 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 -460 0 1 {name=l915 sig_type=std_logic lab=vss}
T {pulls nbcas to vss in power-down, and the filtered line follows} 3960 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -360 0 0 {name=MN23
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
C {devices/lab_pin.sym} 3920 -390 0 1 {name=l916 sig_type=std_logic lab=nbsf}
C {devices/lab_pin.sym} 3880 -360 0 0 {name=l917 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3920 -330 0 1 {name=l918 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 -360 0 1 {name=l919 sig_type=std_logic lab=vss}
T {pulls nbsf to vss in power-down, and the filtered line follows} 3960 -370 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -260 0 0 {name=MN24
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
C {devices/lab_pin.sym} 3920 -290 0 1 {name=l920 sig_type=std_logic lab=nbcs}
C {devices/lab_pin.sym} 3880 -260 0 0 {name=l921 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3920 -230 0 1 {name=l922 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 -260 0 1 {name=l923 sig_type=std_logic lab=vss}
T {pulls nbcs to vss in power-down} 3960 -270 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -560 0 0 {name=MN25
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
C {devices/lab_pin.sym} 4820 -590 0 1 {name=l924 sig_type=std_logic lab=nbcsa}
C {devices/lab_pin.sym} 4780 -560 0 0 {name=l925 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4820 -530 0 1 {name=l926 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4820 -560 0 1 {name=l927 sig_type=std_logic lab=vss}
T {pulls nbcsa to vss in power-down} 4860 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -460 0 0 {name=MN26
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
C {devices/lab_pin.sym} 4820 -490 0 1 {name=l928 sig_type=std_logic lab=nmb}
C {devices/lab_pin.sym} 4780 -460 0 0 {name=l929 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4820 -430 0 1 {name=l930 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4820 -460 0 1 {name=l931 sig_type=std_logic lab=vss}
T {pulls nmb to vss in power-down} 4860 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -360 0 0 {name=MN27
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
C {devices/lab_pin.sym} 4820 -390 0 1 {name=l932 sig_type=std_logic lab=nml}
C {devices/lab_pin.sym} 4780 -360 0 0 {name=l933 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 4820 -330 0 1 {name=l934 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 4820 -360 0 1 {name=l935 sig_type=std_logic lab=vss}
T {pulls nml to vss in power-down} 4860 -370 0 0 0.25 0.25 {}
T {Wake-up bypass} 3860 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 0 0 0 {name=MN30
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3920 -30 0 1 {name=l936 sig_type=std_logic lab=nbcg}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l937 sig_type=std_logic lab=chg}
C {devices/lab_pin.sym} 3920 30 0 1 {name=l938 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 3920 0 0 1 {name=l939 sig_type=std_logic lab=vss}
T {with MP30, shorts RF1 while chg is high: in power-down and for about 250 ns from the enable edge, so that vbcg follows its diode node instead of its 0.4 us filter. Low threshold, because a standard pair conducts too little near 0.9 V at ss_cold.} 3960 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 0 0 0 {name=MP30
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 4820 -30 0 1 {name=l940 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 4780 0 0 0 {name=l941 sig_type=std_logic lab=chgb}
C {devices/lab_pin.sym} 4820 30 0 1 {name=l942 sig_type=std_logic lab=nbcg}
C {devices/lab_pin.sym} 4820 0 0 1 {name=l943 sig_type=std_logic lab=vdd}
T {the PMOS half. Low threshold, at the kit's least L of 0.35 um.} 4860 -10 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 200 0 0 {name=MN31
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3920 170 0 1 {name=l944 sig_type=std_logic lab=nbcas}
C {devices/lab_pin.sym} 3880 200 0 0 {name=l945 sig_type=std_logic lab=chg}
C {devices/lab_pin.sym} 3920 230 0 1 {name=l946 sig_type=std_logic lab=vbcas}
C {devices/lab_pin.sym} 3920 200 0 1 {name=l947 sig_type=std_logic lab=vss}
T {with MP31, shorts RF2 while chg is high: in power-down and for about 250 ns from the enable edge, so that vbcas follows its diode node instead of its 0.4 us filter} 3960 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 200 0 0 {name=MP31
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 4820 170 0 1 {name=l948 sig_type=std_logic lab=vbcas}
C {devices/lab_pin.sym} 4780 200 0 0 {name=l949 sig_type=std_logic lab=chgb}
C {devices/lab_pin.sym} 4820 230 0 1 {name=l950 sig_type=std_logic lab=nbcas}
C {devices/lab_pin.sym} 4820 200 0 1 {name=l951 sig_type=std_logic lab=vdd}
T {the PMOS half. Low threshold, at the kit's least L of 0.35 um.} 4860 190 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3900 400 0 0 {name=MN32
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 3920 370 0 1 {name=l952 sig_type=std_logic lab=nbsf}
C {devices/lab_pin.sym} 3880 400 0 0 {name=l953 sig_type=std_logic lab=chg}
C {devices/lab_pin.sym} 3920 430 0 1 {name=l954 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} 3920 400 0 1 {name=l955 sig_type=std_logic lab=vss}
T {with MP32, shorts RF4 while chg is high: in power-down and for about 250 ns from the enable edge, so that vbsf follows its diode node instead of its 0.4 us filter} 3960 390 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4800 400 0 0 {name=MP32
W=4
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 4820 370 0 1 {name=l956 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} 4780 400 0 0 {name=l957 sig_type=std_logic lab=chgb}
C {devices/lab_pin.sym} 4820 430 0 1 {name=l958 sig_type=std_logic lab=nbsf}
C {devices/lab_pin.sym} 4820 400 0 1 {name=l959 sig_type=std_logic lab=vdd}
T {the PMOS half. Low threshold, at the kit's least L of 0.35 um.} 4860 390 0 0 0.25 0.25 {}
