v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
cg_stage.sch  --  Common-gate stage with cascode and load
----------------------------------------------------------------------} -700 -900 0 0 0.3 0.3 {}
T {RCG 280 ohm, five 1.4k units} 0 -720 0 0 0.25 0.25 {}
T {cascode, same size as CG} 510 -430 0 0 0.25 0.25 {}
T {gm+gmb 22 mS matches 50 ohm} 510 -330 0 0 0.25 0.25 {}
T {cascode gate AC ground} -150 -480 0 0 0.25 0.25 {}
T {CG gate AC ground, 1.8 pF} -150 -330 0 0 0.25 0.25 {}
N 0 -650 0 -630 {lab=vdd}
N 0 -570 0 -550 {lab=outcg}
N -40 -600 -20 -600 {lab=vss}
N 180 -650 180 -630 {lab=vdd}
N 180 -570 180 -550 {lab=outcg}
N 140 -600 160 -600 {lab=vss}
N 360 -650 360 -630 {lab=vdd}
N 360 -570 360 -550 {lab=outcg}
N 320 -600 340 -600 {lab=vss}
N 540 -650 540 -630 {lab=vdd}
N 540 -570 540 -550 {lab=outcg}
N 500 -600 520 -600 {lab=vss}
N 720 -650 720 -630 {lab=vdd}
N 720 -570 720 -550 {lab=outcg}
N 680 -600 700 -600 {lab=vss}
N 0 -650 180 -650 {lab=vdd}
N 0 -550 180 -550 {lab=outcg}
N 180 -650 360 -650 {lab=vdd}
N 180 -550 360 -550 {lab=outcg}
N 360 -650 540 -650 {lab=vdd}
N 360 -550 540 -550 {lab=outcg}
N 540 -650 720 -650 {lab=vdd}
N 540 -550 720 -550 {lab=outcg}
N 360 -470 360 -450 {lab=outcg}
N 300 -420 320 -420 {lab=vbcas}
N 360 -390 360 -370 {lab=ncg}
N 360 -420 460 -420 {lab=vss}
N 360 -550 360 -470 {lab=outcg}
N 360 -370 360 -350 {lab=ncg}
N 300 -320 320 -320 {lab=vbcg}
N 360 -290 360 -270 {lab=rfin}
N 360 -320 460 -320 {lab=vss}
N -260 -520 -260 -500 {lab=vbcas}
N -260 -440 -260 -420 {lab=vss}
N -260 -370 -260 -350 {lab=vbcg}
N -260 -290 -260 -270 {lab=vss}
C {devices/ipin.sym} -580 -760 0 0 {name=p1 lab=rfin}
C {devices/opin.sym} -580 -730 0 0 {name=p2 lab=outcg}
C {devices/ipin.sym} -580 -700 0 0 {name=p3 lab=vbcg}
C {devices/ipin.sym} -580 -670 0 0 {name=p4 lab=vbcas}
C {devices/iopin.sym} -580 -640 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -580 -610 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -600 2 1 {name=R1
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 180 -600 2 1 {name=R2
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 360 -600 2 1 {name=R3
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 540 -600 2 1 {name=R4
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 720 -600 2 1 {name=R5
W=2.85
L=11
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 340 -420 0 0 {name=M2
W=72
L=0.15
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 -320 0 0 {name=M1
W=72
L=0.15
nf=24
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 -470 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -260 -320 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 -600 0 0 {name=p7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 -600 0 0 {name=p8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -600 0 0 {name=p9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -600 0 0 {name=p10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 680 -600 0 0 {name=p11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -650 0 0 {name=p12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -550 0 1 {name=p13 sig_type=std_logic lab=outcg}
C {devices/lab_pin.sym} 300 -420 0 0 {name=p14 sig_type=std_logic lab=vbcas}
C {devices/lab_pin.sym} 360 -370 0 1 {name=p15 sig_type=std_logic lab=ncg}
C {devices/lab_pin.sym} 460 -420 0 1 {name=p16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 -320 0 0 {name=p17 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} 360 -270 0 1 {name=p18 sig_type=std_logic lab=rfin}
C {devices/lab_pin.sym} 460 -320 0 1 {name=p19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -260 -520 0 1 {name=p20 sig_type=std_logic lab=vbcas}
C {devices/lab_pin.sym} -260 -420 0 1 {name=p21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -260 -370 0 1 {name=p22 sig_type=std_logic lab=vbcg}
C {devices/lab_pin.sym} -260 -270 0 1 {name=p23 sig_type=std_logic lab=vss}
