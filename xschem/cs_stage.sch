v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
cs_stage.sch  --  Common-source stage, split device and steered cascode
----------------------------------------------------------------------} -700 -1150 0 0 0.3 0.3 {}
C {devices/ipin.sym} -580 -1010 0 0 {name=p1 lab=aux}
C {devices/opin.sym} -580 -980 0 0 {name=p2 lab=outcs}
C {devices/ipin.sym} -580 -950 0 0 {name=p3 lab=biasa}
C {devices/ipin.sym} -580 -920 0 0 {name=p4 lab=biasb}
C {devices/ipin.sym} -580 -890 0 0 {name=p5 lab=vbcas}
C {devices/ipin.sym} -580 -860 0 0 {name=p6 lab=vbsw}
C {devices/ipin.sym} -580 -830 0 0 {name=p7 lab=vbdump}
C {devices/iopin.sym} -580 -800 0 0 {name=p8 lab=dump}
C {devices/iopin.sym} -580 -770 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -580 -740 0 0 {name=p10 lab=vss}
T {RCS 11 units, 127 ohm, for output balance} 0 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 2 1 {name=R1
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l13 sig_type=std_logic lab=outcs}
C {sky130_fd_pr/res_high_po.sym} 180 -600 2 1 {name=R2
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 -600 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -630 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -570 0 1 {name=l16 sig_type=std_logic lab=outcs}
C {sky130_fd_pr/res_high_po.sym} 360 -600 2 1 {name=R3
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -630 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -570 0 1 {name=l19 sig_type=std_logic lab=outcs}
C {sky130_fd_pr/res_high_po.sym} 540 -600 2 1 {name=R4
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -630 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l22 sig_type=std_logic lab=outcs}
C {sky130_fd_pr/res_high_po.sym} 720 -600 2 1 {name=R5
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l25 sig_type=std_logic lab=outcs}
C {sky130_fd_pr/res_high_po.sym} 900 -600 2 1 {name=R6
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -630 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 -570 0 1 {name=l28 sig_type=std_logic lab=outcs}
C {sky130_fd_pr/res_high_po.sym} 1080 -600 2 1 {name=R7
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1080 -630 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -570 0 1 {name=l31 sig_type=std_logic lab=outcs}
C {sky130_fd_pr/res_high_po.sym} 1260 -600 2 1 {name=R8
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1240 -600 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1260 -630 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1260 -570 0 1 {name=l34 sig_type=std_logic lab=outcs}
C {sky130_fd_pr/res_high_po.sym} 1440 -600 2 1 {name=R9
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1420 -600 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 -630 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 -570 0 1 {name=l37 sig_type=std_logic lab=outcs}
C {sky130_fd_pr/res_high_po.sym} 1620 -600 2 1 {name=R10
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -600 0 0 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -630 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l40 sig_type=std_logic lab=outcs}
C {sky130_fd_pr/res_high_po.sym} 1800 -600 2 1 {name=R11
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1780 -600 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1800 -630 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1800 -570 0 1 {name=l43 sig_type=std_logic lab=outcs}
T {Cascode, nine units of 4 x 4 um. LG keeps half the current in RCS, the device split takes the rest of the step} 0 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M10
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
C {devices/lab_pin.sym} 20 -430 0 1 {name=l50 sig_type=std_logic lab=outcs}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l51 sig_type=std_logic lab=vbcas}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l52 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l53 sig_type=std_logic lab=vss}
T {always on} 60 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M11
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
C {devices/lab_pin.sym} 220 -430 0 1 {name=l54 sig_type=std_logic lab=outcs}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l55 sig_type=std_logic lab=vbcas}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l56 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M12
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
C {devices/lab_pin.sym} 420 -430 0 1 {name=l58 sig_type=std_logic lab=outcs}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l59 sig_type=std_logic lab=vbcas}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l60 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M13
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l62 sig_type=std_logic lab=outcs}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l63 sig_type=std_logic lab=vbsw}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l64 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l65 sig_type=std_logic lab=vss}
T {off in LG} 660 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M14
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
C {devices/lab_pin.sym} 820 -430 0 1 {name=l66 sig_type=std_logic lab=outcs}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l67 sig_type=std_logic lab=vbsw}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l68 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M15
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
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l70 sig_type=std_logic lab=outcs}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l71 sig_type=std_logic lab=vbsw}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l72 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M16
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
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l74 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l75 sig_type=std_logic lab=vbdump}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l76 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l77 sig_type=std_logic lab=vss}
T {on in LG only} 1260 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -400 0 0 {name=M17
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
C {devices/lab_pin.sym} 1420 -430 0 1 {name=l78 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l79 sig_type=std_logic lab=vbdump}
C {devices/lab_pin.sym} 1420 -370 0 1 {name=l80 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 1420 -400 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=M18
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
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l82 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l83 sig_type=std_logic lab=vbdump}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l84 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l85 sig_type=std_logic lab=vss}
T {CS device, five units of 5 x 4 um, gm 28 mS at 3 mA in HG} 0 -300 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M1
W=20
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
C {devices/lab_pin.sym} 20 -280 0 1 {name=l86 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l87 sig_type=std_logic lab=nga}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l89 sig_type=std_logic lab=vss}
T {group A, all of the current in LG} 60 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=M2
W=20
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
C {devices/lab_pin.sym} 220 -280 0 1 {name=l90 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l91 sig_type=std_logic lab=nga}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=M3
W=20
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
C {devices/lab_pin.sym} 620 -280 0 1 {name=l94 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l95 sig_type=std_logic lab=ngb}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l97 sig_type=std_logic lab=vss}
T {group B, off in LG} 660 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=M4
W=20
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
C {devices/lab_pin.sym} 820 -280 0 1 {name=l98 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l99 sig_type=std_logic lab=ngb}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=M5
W=20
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
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l102 sig_type=std_logic lab=ncs}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l103 sig_type=std_logic lab=ngb}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1 model=cap_mim_m3_1 W=19 L=19 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l106 sig_type=std_logic lab=nga}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l107 sig_type=std_logic lab=aux}
T {0.72 pF, 2/5 of the coupling, bottom plate on aux} 40 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 50 2 1 {name=R14
W=0.35
L=25
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -20 50 0 0 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 20 0 1 {name=l109 sig_type=std_logic lab=biasa}
C {devices/lab_pin.sym} 0 80 0 1 {name=l110 sig_type=std_logic lab=nga}
T {27k, same RC as group B} 40 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=C2 model=cap_mim_m3_1 W=27 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l111 sig_type=std_logic lab=ngb}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l112 sig_type=std_logic lab=aux}
T {1.08 pF, 3/5 of the coupling} 640 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 600 50 2 1 {name=R15
W=0.35
L=17
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 580 50 0 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 20 0 1 {name=l114 sig_type=std_logic lab=biasb}
C {devices/lab_pin.sym} 600 80 0 1 {name=l115 sig_type=std_logic lab=ngb}
T {18k} 640 40 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=C3 model=cap_mim_m3_1 W=8.1 L=8.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l116 sig_type=std_logic lab=outcs}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l117 sig_type=std_logic lab=vss}
T {padding, RCS Cn equal to RCG Cp on the extracted core} 1240 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l118 sig_type=std_logic lab=vbcas}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l119 sig_type=std_logic lab=vss}
T {cascode gate lines AC ground} 1540 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -100 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -130 0 1 {name=l120 sig_type=std_logic lab=vbsw}
C {devices/lab_pin.sym} 1800 -70 0 1 {name=l121 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -100 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -130 0 1 {name=l122 sig_type=std_logic lab=vbdump}
C {devices/lab_pin.sym} 2100 -70 0 1 {name=l123 sig_type=std_logic lab=vss}
