v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
cg_stage.sch  --  Common-gate stage with steered cascode
----------------------------------------------------------------------} -700 -1150 0 0 0.3 0.3 {}
C {devices/ipin.sym} -580 -1010 0 0 {name=p1 lab=rfin}
C {devices/opin.sym} -580 -980 0 0 {name=p2 lab=outcg}
C {devices/ipin.sym} -580 -950 0 0 {name=p3 lab=vbcg}
C {devices/ipin.sym} -580 -920 0 0 {name=p4 lab=vbcas}
C {devices/ipin.sym} -580 -890 0 0 {name=p5 lab=vbsw}
C {devices/ipin.sym} -580 -860 0 0 {name=p6 lab=vbdump}
C {devices/iopin.sym} -580 -830 0 0 {name=p7 lab=dump}
C {devices/iopin.sym} -580 -800 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -580 -770 0 0 {name=p9 lab=vss}
T {RCG 280 ohm, five 1.4k units} 0 -720 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 -600 2 1 {name=R1
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -630 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 -570 0 1 {name=l12 sig_type=std_logic lab=outcg}
C {sky130_fd_pr/res_high_po.sym} 180 -600 2 1 {name=R2
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 160 -600 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 180 -630 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 -570 0 1 {name=l15 sig_type=std_logic lab=outcg}
C {sky130_fd_pr/res_high_po.sym} 360 -600 2 1 {name=R3
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 340 -600 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 360 -630 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 360 -570 0 1 {name=l18 sig_type=std_logic lab=outcg}
C {sky130_fd_pr/res_high_po.sym} 540 -600 2 1 {name=R4
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 520 -600 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -630 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 -570 0 1 {name=l21 sig_type=std_logic lab=outcg}
C {sky130_fd_pr/res_high_po.sym} 720 -600 2 1 {name=R5
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l24 sig_type=std_logic lab=outcg}
T {Cascode, seven identical units of 6 x 3 um. HG: four into RCG. LG: one into RCG, three dumped, 12.04 dB} 0 -470 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=M2
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l25 sig_type=std_logic lab=outcg}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l26 sig_type=std_logic lab=vbcas}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l27 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l28 sig_type=std_logic lab=vss}
T {always on} 60 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=M3
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l29 sig_type=std_logic lab=outcg}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l30 sig_type=std_logic lab=vbsw}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l31 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l32 sig_type=std_logic lab=vss}
T {off in LG} 260 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M4
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l33 sig_type=std_logic lab=outcg}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l34 sig_type=std_logic lab=vbsw}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l35 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M5
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l37 sig_type=std_logic lab=outcg}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l38 sig_type=std_logic lab=vbsw}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l39 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -400 0 0 {name=M6
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l41 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l42 sig_type=std_logic lab=vbdump}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l43 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {on in LG only} 860 -410 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=M7
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l45 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l46 sig_type=std_logic lab=vbdump}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l47 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=M8
W=18
L=0.15
nf=6
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l49 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l50 sig_type=std_logic lab=vbdump}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l51 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -250 0 0 {name=M1
W=90
L=0.15
nf=30
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l53 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l54 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l55 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l56 sig_type=std_logic lab=vss}
T {30 fingers: gm+gmb 25 mS, so that the CG path gain meets the canceling gain with the output conductance counted} 60 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -250 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -280 0 1 {name=l57 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} -300 -220 0 1 {name=l58 sig_type=std_logic lab=vss}
T {CG gate AC ground, 1.8 pF} -260 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 -100 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 -130 0 1 {name=l59 sig_type=std_logic lab=vbcas}
C {devices/lab_pin.sym} -300 -70 0 1 {name=l60 sig_type=std_logic lab=vss}
T {cascode gate lines AC ground} -260 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l61 sig_type=std_logic lab=vbsw}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l63 sig_type=std_logic lab=vbdump}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l64 sig_type=std_logic lab=vss}
