v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------
gain_switch.sch  --  Gain-step control and switched cascode lines
----------------------------------------------------------------------} -700 -1150 0 0 0.3 0.3 {}
C {devices/ipin.sym} -580 -1010 0 0 {name=p1 lab=gain_low}
C {devices/ipin.sym} -580 -980 0 0 {name=p2 lab=np}
C {devices/ipin.sym} -580 -950 0 0 {name=p3 lab=nmb}
C {devices/ipin.sym} -580 -920 0 0 {name=p4 lab=nml}
C {devices/opin.sym} -580 -890 0 0 {name=p5 lab=nbcs}
C {devices/opin.sym} -580 -860 0 0 {name=p6 lab=nbcsa}
C {devices/opin.sym} -580 -830 0 0 {name=p7 lab=vbsw}
C {devices/opin.sym} -580 -800 0 0 {name=p8 lab=vbdump}
C {devices/ipin.sym} -580 -1040 0 0 {name=p11 lab=enb}
C {devices/iopin.sym} -580 -770 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -580 -740 0 0 {name=p10 lab=vss}
T {Gain state} -40 -920 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MN1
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
C {devices/lab_pin.sym} 20 -730 0 1 {name=l11 sig_type=std_logic lab=gain_low}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l13 sig_type=std_logic lab=npd1}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -650 0 0 {name=MN9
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
C {devices/lab_pin.sym} -380 -680 0 1 {name=l200 sig_type=std_logic lab=npd1}
C {devices/lab_pin.sym} -420 -650 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -620 0 1 {name=l202 sig_type=std_logic lab=npd2}
C {devices/lab_pin.sym} -380 -650 0 1 {name=l203 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -550 0 0 {name=MN12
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
C {devices/lab_pin.sym} -380 -580 0 1 {name=l210 sig_type=std_logic lab=npd2}
C {devices/lab_pin.sym} -420 -550 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -520 0 1 {name=l212 sig_type=std_logic lab=npd3}
C {devices/lab_pin.sym} -380 -550 0 1 {name=l213 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -450 0 0 {name=MN13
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
C {devices/lab_pin.sym} -380 -480 0 1 {name=l214 sig_type=std_logic lab=npd3}
C {devices/lab_pin.sym} -420 -450 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -420 0 1 {name=l216 sig_type=std_logic lab=npd4}
C {devices/lab_pin.sym} -380 -450 0 1 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -350 0 0 {name=MN14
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
C {devices/lab_pin.sym} -380 -380 0 1 {name=l218 sig_type=std_logic lab=npd4}
C {devices/lab_pin.sym} -420 -350 0 0 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -320 0 1 {name=l220 sig_type=std_logic lab=npd5}
C {devices/lab_pin.sym} -380 -350 0 1 {name=l221 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -250 0 0 {name=MN15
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
C {devices/lab_pin.sym} -380 -280 0 1 {name=l222 sig_type=std_logic lab=npd5}
C {devices/lab_pin.sym} -420 -250 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -220 0 1 {name=l224 sig_type=std_logic lab=npd6}
C {devices/lab_pin.sym} -380 -250 0 1 {name=l225 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -150 0 0 {name=MN16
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
C {devices/lab_pin.sym} -380 -180 0 1 {name=l226 sig_type=std_logic lab=npd6}
C {devices/lab_pin.sym} -420 -150 0 0 {name=l227 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -380 -120 0 1 {name=l228 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -380 -150 0 1 {name=l229 sig_type=std_logic lab=vss}
T {Pull-down, HG when undriven. Seven of 0.42 um by 17 um in series, because one of 8 um sank 12 uA at ff_cold with the pin high. At 20 um the ss operating point fails.} 60 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -800 0 0 {name=MP2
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
C {devices/lab_pin.sym} 420 -830 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -800 0 0 {name=l16 sig_type=std_logic lab=gain_low}
C {devices/lab_pin.sym} 420 -770 0 1 {name=l17 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 420 -800 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MN2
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
C {devices/lab_pin.sym} 420 -730 0 1 {name=l19 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l20 sig_type=std_logic lab=gain_low}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -800 0 0 {name=MP3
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
C {devices/lab_pin.sym} 720 -830 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 680 -800 0 0 {name=l24 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 720 -770 0 1 {name=l25 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 720 -800 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -700 0 0 {name=MN3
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
C {devices/lab_pin.sym} 720 -730 0 1 {name=l27 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 680 -700 0 0 {name=l28 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 720 -670 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -700 0 1 {name=l30 sig_type=std_logic lab=vss}
T {Switched-load line, on in HG} 1060 -920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -800 0 0 {name=MP4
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
C {devices/lab_pin.sym} 1120 -830 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 -800 0 0 {name=l32 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l33 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 1120 -800 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {100 uA, as MP2 of the bias} 1160 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -700 0 0 {name=MP5
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l35 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l36 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l37 sig_type=std_logic lab=vbsw}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {switch at the mirror output, wide to keep MP4 saturated} 1160 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 1120 -600 2 1 {name=R1
W=0.35
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1100 -600 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l40 sig_type=std_logic lab=vbsw}
C {devices/lab_pin.sym} 1120 -570 0 1 {name=l41 sig_type=std_logic lab=ndsw}
T {copy of the vbcas diode and RC} 1160 -610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=MN4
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
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l42 sig_type=std_logic lab=ndsw}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l43 sig_type=std_logic lab=ndsw}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l44 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -600 0 0 {name=MN5
W=0.42
L=2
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
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l46 sig_type=std_logic lab=vbsw}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l47 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l49 sig_type=std_logic lab=vss}
T {Current-limited pull-down. The old line falls slower than the new one rises, so the cascode never opens.} 1460 -610 0 0 0.25 0.25 {}
T {Dump line, on in LG} 2060 -920 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -800 0 0 {name=MP6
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
C {devices/lab_pin.sym} 2120 -830 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 -800 0 0 {name=l51 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 2120 -770 0 1 {name=l52 sig_type=std_logic lab=ndp}
C {devices/lab_pin.sym} 2120 -800 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {100 uA, as MP2 of the bias} 2160 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -700 0 0 {name=MP7
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2120 -730 0 1 {name=l54 sig_type=std_logic lab=ndp}
C {devices/lab_pin.sym} 2080 -700 0 0 {name=l55 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 2120 -670 0 1 {name=l56 sig_type=std_logic lab=vbdump}
C {devices/lab_pin.sym} 2120 -700 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2120 -600 2 1 {name=R2
W=0.35
L=4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2100 -600 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -630 0 1 {name=l59 sig_type=std_logic lab=vbdump}
C {devices/lab_pin.sym} 2120 -570 0 1 {name=l60 sig_type=std_logic lab=nddp}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -500 0 0 {name=MN6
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
C {devices/lab_pin.sym} 2120 -530 0 1 {name=l61 sig_type=std_logic lab=nddp}
C {devices/lab_pin.sym} 2080 -500 0 0 {name=l62 sig_type=std_logic lab=nddp}
C {devices/lab_pin.sym} 2120 -470 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 -500 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -600 0 0 {name=MN7
W=0.42
L=2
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
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l65 sig_type=std_logic lab=vbdump}
C {devices/lab_pin.sym} 2380 -600 0 0 {name=l66 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 2420 -570 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 -600 0 1 {name=l68 sig_type=std_logic lab=vss}
T {Group A gate line, HG or LG current into one replica} -40 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP10
W=53.625
L=1
nf=13
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l102 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l103 sig_type=std_logic lab=nha}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {HG leg, 134 uA into the one-finger replica. Fingers of 4.125 um give the HG density of the CS device, with the HG legs of the bias.} 60 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP11
W=20
L=0.15
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l105 sig_type=std_logic lab=nha}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l106 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l107 sig_type=std_logic lab=nbcsa}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {HG switch at the mirror output, sized as MP5} 60 -110 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MP9
W=40
L=0.15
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
C {devices/lab_pin.sym} 820 -130 0 1 {name=l109 sig_type=std_logic lab=nml}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l110 sig_type=std_logic lab=glb}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l111 sig_type=std_logic lab=nbcsa}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {LG switch for the 23-finger leg of the bias, scaled from MP8} 860 -110 0 0 0.25 0.25 {}
T {Group B gate line, off in LG} 1560 -320 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MP8
W=80
L=0.15
nf=16
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l113 sig_type=std_logic lab=nmb}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l114 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l115 sig_type=std_logic lab=nbcs}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {HG switch for the 43-finger leg of the bias, wide so that its drop leaves the leg saturated} 1660 -210 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MN8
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
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l117 sig_type=std_logic lab=nbcs}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l118 sig_type=std_logic lab=gl}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l120 sig_type=std_logic lab=vss}
T {pulls the unfiltered line to vss in LG. biasb follows through RF3.} 1660 -110 0 0 0.25 0.25 {}
T {Power-down} 2960 -920 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -800 0 0 {name=MN40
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
C {devices/lab_pin.sym} 3020 -830 0 1 {name=l900 sig_type=std_logic lab=vbsw}
C {devices/lab_pin.sym} 2980 -800 0 0 {name=l901 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3020 -770 0 1 {name=l902 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -800 0 1 {name=l903 sig_type=std_logic lab=vss}
T {holds the switched cascode line at vss in power-down in either gain state} 3060 -810 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -700 0 0 {name=MN41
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
C {devices/lab_pin.sym} 3020 -730 0 1 {name=l904 sig_type=std_logic lab=vbdump}
C {devices/lab_pin.sym} 2980 -700 0 0 {name=l905 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3020 -670 0 1 {name=l906 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -700 0 1 {name=l907 sig_type=std_logic lab=vss}
T {holds the dump line at vss in power-down in either gain state} 3060 -710 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -600 0 0 {name=MN42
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
C {devices/lab_pin.sym} 3020 -630 0 1 {name=l908 sig_type=std_logic lab=nsw}
C {devices/lab_pin.sym} 2980 -600 0 0 {name=l909 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3020 -570 0 1 {name=l910 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -600 0 1 {name=l911 sig_type=std_logic lab=vss}
T {holds the node under MP5, which the mirror leaves open in power-down} 3060 -610 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -500 0 0 {name=MN43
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
C {devices/lab_pin.sym} 3020 -530 0 1 {name=l912 sig_type=std_logic lab=ndp}
C {devices/lab_pin.sym} 2980 -500 0 0 {name=l913 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3020 -470 0 1 {name=l914 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -500 0 1 {name=l915 sig_type=std_logic lab=vss}
T {holds the node under MP7, as MN42} 3060 -510 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -400 0 0 {name=MN44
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
C {devices/lab_pin.sym} 3020 -430 0 1 {name=l916 sig_type=std_logic lab=nha}
C {devices/lab_pin.sym} 2980 -400 0 0 {name=l917 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 3020 -370 0 1 {name=l918 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 -400 0 1 {name=l919 sig_type=std_logic lab=vss}
T {holds the node under MP11, as MN42} 3060 -410 0 0 0.25 0.25 {}
