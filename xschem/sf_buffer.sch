v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
sf_buffer.sch  --  Source-follower output buffer
----------------------------------------------------------------------} -700 -800 0 0 0.3 0.3 {}
T {own deep n-well, LVT for headroom} 170 -440 0 0 0.25 0.25 {}
T {12 fingers: more gm and a lower vgs, which lift out off the sink's} 170 -420 0 0 0.25 0.25 {}
T {near-triode edge at ss_hot, where bias errors reach the supply gain} 170 -400 0 0 0.25 0.25 {}
T {2.4 mA sink, 8 um fingers as its replica} 170 -330 0 0 0.25 0.25 {}
T {L stays at the replica's 0.5 um: a longer sink sits nearer triode at ss_hot} 170 -310 0 0 0.25 0.25 {}
T {sink gate AC ground} -290 -330 0 0 0.25 0.25 {}
N 20 -470 20 -450 {lab=vdd}
N -40 -420 -20 -420 {lab=in}
N 20 -390 20 -370 {lab=out}
N 20 -420 120 -420 {lab=out}
N 20 -370 20 -350 {lab=out}
N -40 -320 -20 -320 {lab=vbsf}
N 20 -290 20 -270 {lab=vss}
N 20 -320 120 -320 {lab=vss}
N -400 -370 -400 -350 {lab=vbsf}
N -400 -290 -400 -270 {lab=vss}
C {devices/ipin.sym} -580 -660 0 0 {name=p1 lab=in}
C {devices/opin.sym} -580 -630 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -580 -600 0 0 {name=p3 lab=vbsf}
C {devices/ipin.sym} -580 -690 0 0 {name=p17 lab=ena}
C {devices/iopin.sym} -580 -570 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -580 -540 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -420 0 0 {name=M1
W=120
L=0.15
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M2
W=200
L=0.5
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
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 -320 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 1 {name=p6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -420 0 0 {name=p7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -370 0 1 {name=p8 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 120 -420 0 1 {name=p9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -40 -320 0 0 {name=p10 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} 20 -270 0 1 {name=p11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -320 0 1 {name=p12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 -370 0 1 {name=p15 sig_type=std_logic lab=vbsf}
C {devices/lab_pin.sym} -400 -270 0 1 {name=p16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 0 {name=MP3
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
C {devices/lab_pin.sym} 420 -450 0 1 {name=l980 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -420 0 0 {name=l981 sig_type=std_logic lab=ena}
C {devices/lab_pin.sym} 420 -390 0 1 {name=l982 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 420 -420 0 1 {name=l983 sig_type=std_logic lab=vdd}
T {holds out at vdd in power-down, where the follower alone would leave it creeping up in weak inversion. Off with ena high: 1 um adds about 1 fF.} 460 -430 0 0 0.25 0.25 {}
