v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
cs_stage.sch  --  Common-source stage with cascode and load
----------------------------------------------------------------------} -700 -900 0 0 0.3 0.3 {}
T {RCS 13 units, 107 ohm, for output balance} 0 -720 0 0 0.25 0.25 {}
T {cascode, same size as CS} 870 -430 0 0 0.25 0.25 {}
T {gm 28 mS at 3 mA} 870 -330 0 0 0.25 0.25 {}
T {1.8 pF coupling, bottom plate on aux} 110 -330 0 0 0.25 0.25 {}
T {gate bias feed, 10.9k} 110 -160 0 0 0.25 0.25 {}
T {padding, set on the extracted core} 1370 -430 0 0 0.25 0.25 {}
T {cascode gate AC ground} 1370 -280 0 0 0.25 0.25 {}
N 0 -650 0 -630 {lab=vdd}
N 0 -570 0 -550 {lab=outcs}
N -40 -600 -20 -600 {lab=vss}
N 180 -650 180 -630 {lab=vdd}
N 180 -570 180 -550 {lab=outcs}
N 140 -600 160 -600 {lab=vss}
N 360 -650 360 -630 {lab=vdd}
N 360 -570 360 -550 {lab=outcs}
N 320 -600 340 -600 {lab=vss}
N 540 -650 540 -630 {lab=vdd}
N 540 -570 540 -550 {lab=outcs}
N 500 -600 520 -600 {lab=vss}
N 720 -650 720 -630 {lab=vdd}
N 720 -570 720 -550 {lab=outcs}
N 680 -600 700 -600 {lab=vss}
N 900 -650 900 -630 {lab=vdd}
N 900 -570 900 -550 {lab=outcs}
N 860 -600 880 -600 {lab=vss}
N 1080 -650 1080 -630 {lab=vdd}
N 1080 -570 1080 -550 {lab=outcs}
N 1040 -600 1060 -600 {lab=vss}
N 1260 -650 1260 -630 {lab=vdd}
N 1260 -570 1260 -550 {lab=outcs}
N 1220 -600 1240 -600 {lab=vss}
N 1440 -650 1440 -630 {lab=vdd}
N 1440 -570 1440 -550 {lab=outcs}
N 1400 -600 1420 -600 {lab=vss}
N 1620 -650 1620 -630 {lab=vdd}
N 1620 -570 1620 -550 {lab=outcs}
N 1580 -600 1600 -600 {lab=vss}
N 1800 -650 1800 -630 {lab=vdd}
N 1800 -570 1800 -550 {lab=outcs}
N 1760 -600 1780 -600 {lab=vss}
N 1980 -650 1980 -630 {lab=vdd}
N 2160 -650 2160 -630 {lab=vdd}
N 2160 -570 2160 -550 {lab=outcs}
N 1980 -650 2160 -650 {lab=vdd}
N 1980 -550 2160 -550 {lab=outcs}
N 1980 -570 1980 -550 {lab=outcs}
N 1940 -600 1960 -600 {lab=vss}
N 2120 -600 2140 -600 {lab=vss}
N 0 -650 180 -650 {lab=vdd}
N 0 -550 180 -550 {lab=outcs}
N 180 -650 360 -650 {lab=vdd}
N 180 -550 360 -550 {lab=outcs}
N 360 -650 540 -650 {lab=vdd}
N 360 -550 540 -550 {lab=outcs}
N 540 -650 720 -650 {lab=vdd}
N 540 -550 720 -550 {lab=outcs}
N 720 -650 900 -650 {lab=vdd}
N 720 -550 900 -550 {lab=outcs}
N 900 -650 1080 -650 {lab=vdd}
N 900 -550 1080 -550 {lab=outcs}
N 1080 -650 1260 -650 {lab=vdd}
N 1080 -550 1260 -550 {lab=outcs}
N 1260 -650 1440 -650 {lab=vdd}
N 1260 -550 1440 -550 {lab=outcs}
N 1440 -650 1620 -650 {lab=vdd}
N 1440 -550 1620 -550 {lab=outcs}
N 1620 -650 1800 -650 {lab=vdd}
N 1620 -550 1800 -550 {lab=outcs}
N 1800 -650 1980 -650 {lab=vdd}
N 1800 -550 1980 -550 {lab=outcs}
N 720 -470 720 -450 {lab=outcs}
N 660 -420 680 -420 {lab=vbcas}
N 720 -390 720 -370 {lab=ncs}
N 720 -420 820 -420 {lab=vss}
N 720 -550 720 -470 {lab=outcs}
N 720 -370 720 -350 {lab=ncs}
N 660 -320 680 -320 {lab=ng}
N 720 -290 720 -270 {lab=vss}
N 720 -320 820 -320 {lab=vss}
N 0 -370 0 -350 {lab=ng}
N 0 -290 0 -270 {lab=aux}
N 0 -200 0 -180 {lab=vbcs}
N 0 -120 0 -100 {lab=ng}
N -40 -150 -20 -150 {lab=vss}
N 1260 -470 1260 -450 {lab=outcs}
N 1260 -390 1260 -370 {lab=vss}
N 1260 -320 1260 -300 {lab=vbcas}
N 1260 -240 1260 -220 {lab=vss}
C {devices/ipin.sym} -580 -760 0 0 {name=p1 lab=aux}
C {devices/opin.sym} -580 -730 0 0 {name=p2 lab=outcs}
C {devices/ipin.sym} -580 -700 0 0 {name=p3 lab=vbcs}
C {devices/ipin.sym} -580 -670 0 0 {name=p4 lab=vbcas}
C {devices/iopin.sym} -580 -640 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -580 -610 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -600 2 1 {name=R2
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 180 -600 2 1 {name=R3
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 360 -600 2 1 {name=R4
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 -600 2 1 {name=R5
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 -600 2 1 {name=R6
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 900 -600 2 1 {name=R7
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1080 -600 2 1 {name=R8
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1260 -600 2 1 {name=R9
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1440 -600 2 1 {name=R10
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1620 -600 2 1 {name=R11
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1800 -600 2 1 {name=R12
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1980 -600 2 1 {name=R13
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 2160 -600 2 1 {name=R14
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 700 -420 0 0 {name=M2
W=100
L=0.15
nf=25
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -320 0 0 {name=M1
W=100
L=0.15
nf=25
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -320 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 0 -150 2 1 {name=R1
W=0.35
L=10
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -420 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -270 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -600 0 0 {name=p7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -600 0 0 {name=p8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -600 0 0 {name=p9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -600 0 0 {name=p10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -600 0 0 {name=p11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 -600 0 0 {name=p12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1040 -600 0 0 {name=p13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -600 0 0 {name=p14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1400 -600 0 0 {name=p15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=p16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -600 0 0 {name=p17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 -600 0 0 {name=p18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=p36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -650 0 0 {name=p19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1980 -550 0 1 {name=p20 sig_type=std_logic lab=outcs}
C {devices/lab_pin.sym} 660 -420 0 0 {name=p21 sig_type=std_logic lab=vbcas}
C {devices/lab_pin.sym} 720 -370 0 1 {name=p22 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 820 -420 0 1 {name=p23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -320 0 0 {name=p24 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 720 -270 0 1 {name=p25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -320 0 1 {name=p26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -370 0 1 {name=p27 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} 0 -270 0 1 {name=p28 sig_type=std_logic lab=aux}
C {devices/lab_pin.sym} 0 -200 0 1 {name=p29 sig_type=std_logic lab=vbcs}
C {devices/lab_pin.sym} 0 -100 0 1 {name=p30 sig_type=std_logic lab=ng}
C {devices/lab_pin.sym} -40 -150 0 0 {name=p31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -470 0 1 {name=p32 sig_type=std_logic lab=outcs}
C {devices/lab_pin.sym} 1260 -370 0 1 {name=p33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -320 0 1 {name=p34 sig_type=std_logic lab=vbcas}
C {devices/lab_pin.sym} 1260 -220 0 1 {name=p35 sig_type=std_logic lab=vss}
