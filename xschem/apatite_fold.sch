v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
apatite_fold.sch  Folded cascode with output choppers
------------------------------------------------------------} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -400 80 0 0 {name=p2 lab=DP}
C {devices/iopin.sym} -400 120 0 0 {name=p3 lab=DM}
C {devices/opin.sym} -400 160 0 0 {name=p4 lab=O1}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -400 480 0 0 {name=p12 lab=VBP}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=VCN}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=P1}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=P1B}
C {devices/ipin.sym} -400 400 0 0 {name=p10 lab=P2}
C {devices/ipin.sym} -400 440 0 0 {name=p11 lab=P2B}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=16
W=38
nf=19
mult=1
ad=5.8
pd=45.8
as=5.8
ps=45.8
nrd=0.00763158 nrs=0.00763158
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l100 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} -20 0 0 1 {name=l101 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l103 sig_type=std_logic lab=VSS}
T {sink 11.6 uA, long for low mismatch} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2
L=16
W=38
nf=19
mult=1
ad=5.8
pd=45.8
as=5.8
ps=45.8
nrd=0.00763158 nrs=0.00763158
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l104 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 380 0 0 1 {name=l105 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 420 30 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l107 sig_type=std_logic lab=VSS}
T {sink 11.6 uA, unit W/L kept} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l108 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 780 0 0 1 {name=l109 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l110 sig_type=std_logic lab=NSO}
C {devices/lab_pin.sym} 820 0 0 0 {name=l111 sig_type=std_logic lab=VSS}
T {CH2, low node, NMOS only} 870 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l112 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l113 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l114 sig_type=std_logic lab=NSD}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {CH2} 1270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l116 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l117 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l118 sig_type=std_logic lab=NSD}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l119 sig_type=std_logic lab=VSS}
T {CH2} 1670 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l120 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l121 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l122 sig_type=std_logic lab=NSO}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {CH2} 2070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M7
L=4
W=16
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.01812 nrs=0.01812
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l124 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} -20 320 0 1 {name=l125 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 350 0 0 {name=l126 sig_type=std_logic lab=NSO}
C {devices/lab_pin.sym} 20 320 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {NMOS cascode, long for output resistance} 70 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=M8
L=4
W=16
nf=1
mult=1
ad=4.64
pd=32.58
as=4.64
ps=32.58
nrd=0.01812 nrs=0.01812
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l128 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 380 320 0 1 {name=l129 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 420 350 0 0 {name=l130 sig_type=std_logic lab=NSD}
C {devices/lab_pin.sym} 420 320 0 0 {name=l131 sig_type=std_logic lab=VSS}
T {NMOS cascode, diode side, drain held at the O1 level} 470 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 320 0 0 {name=M9
L=4
W=256
nf=16
mult=1
ad=37.12
pd=260.64
as=41.76
ps=293.22
nrd=0.00113281 nrs=0.00113281
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 0 {name=l132 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 780 320 0 1 {name=l133 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 820 290 0 0 {name=l134 sig_type=std_logic lab=PSO}
C {devices/lab_pin.sym} 820 320 0 0 {name=l135 sig_type=std_logic lab=VDD}
T {PMOS cascode, weak inversion, gate from RB} 870 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 320 0 0 {name=M10
L=4
W=256
nf=16
mult=1
ad=37.12
pd=260.64
as=41.76
ps=293.22
nrd=0.00113281 nrs=0.00113281
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l136 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l137 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l138 sig_type=std_logic lab=PSD}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l139 sig_type=std_logic lab=VDD}
T {PMOS cascode, diode side} 1270 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 320 0 0 {name=M11
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l140 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l141 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l142 sig_type=std_logic lab=PSD}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l143 sig_type=std_logic lab=VDD}
T {CH3, high node, PMOS only} 1670 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 320 0 0 {name=M12
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l144 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1980 320 0 1 {name=l145 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l146 sig_type=std_logic lab=PSO}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l147 sig_type=std_logic lab=VDD}
T {CH3} 2070 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=M13
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l148 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} -20 640 0 1 {name=l149 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 20 610 0 0 {name=l150 sig_type=std_logic lab=PSO}
C {devices/lab_pin.sym} 20 640 0 0 {name=l151 sig_type=std_logic lab=VDD}
T {CH3} 70 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=M14
L=0.15
W=2
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l152 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 380 640 0 1 {name=l153 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 420 610 0 0 {name=l154 sig_type=std_logic lab=PSD}
C {devices/lab_pin.sym} 420 640 0 0 {name=l155 sig_type=std_logic lab=VDD}
T {CH3} 470 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 640 0 0 {name=M15
L=16
W=64
nf=4
mult=1
ad=9.28
pd=65.16
as=13.92
ps=97.74
nrd=0.00453125 nrs=0.00453125
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l156 sig_type=std_logic lab=YA}
C {devices/lab_pin.sym} 780 640 0 1 {name=l157 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 820 610 0 0 {name=l158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 820 640 0 0 {name=l159 sig_type=std_logic lab=VDD}
T {mirror 3.6 uA, 1024 um2 for the chopped offset} 870 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 640 0 0 {name=M16
L=16
W=64
nf=4
mult=1
ad=9.28
pd=65.16
as=13.92
ps=97.74
nrd=0.00453125 nrs=0.00453125
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l160 sig_type=std_logic lab=YB}
C {devices/lab_pin.sym} 1180 640 0 1 {name=l161 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l162 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l163 sig_type=std_logic lab=VDD}
T {mirror, gate on the diode side X} 1270 680 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 640 0 0 {name=C1
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 610 0 0 {name=l164 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l165 sig_type=std_logic lab=VSS}
T {estimated wire load} 1670 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1000 0 0 {name=RB
W=0.35
L=36
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l300 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l301 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} -20 1000 0 1 {name=l302 sig_type=std_logic lab=VSS}
T {self-biased cascode: 0.13 V for the mirror VSD, tracks VSG} 70 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=M17
L=1
W=64
nf=8
mult=1
ad=9.28
pd=66.32
as=11.6
ps=82.9
nrd=0.00453125 nrs=0.00453125
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l310 sig_type=std_logic lab=A}
C {devices/lab_pin.sym} 380 1000 0 1 {name=l311 sig_type=std_logic lab=VCG}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l312 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l313 sig_type=std_logic lab=VSS}
T {level shift, holds XN at the CS gate level} 470 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=M18
L=4
W=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l320 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 1000 0 1 {name=l321 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l322 sig_type=std_logic lab=VCG}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l323 sig_type=std_logic lab=VDD}
T {replica bias 2 uA, as the bias diode} 870 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=M19
L=1
W=64
nf=8
mult=1
ad=9.28
pd=66.32
as=11.6
ps=82.9
nrd=0.00453125 nrs=0.00453125
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l330 sig_type=std_logic lab=VCG}
C {devices/lab_pin.sym} 1180 1000 0 1 {name=l331 sig_type=std_logic lab=VCG}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l332 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l333 sig_type=std_logic lab=VSS}
T {replica of M17 at lower density} 1270 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=M20
L=1
W=12
nf=1
mult=1
ad=3.48
pd=24.58
as=3.48
ps=24.58
nrd=0.0241667 nrs=0.0241667
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 0 {name=l340 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l341 sig_type=std_logic lab=RS}
C {devices/lab_pin.sym} 1620 1030 0 0 {name=l342 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 1000 0 0 {name=l343 sig_type=std_logic lab=VSS}
T {replica of the CS device, a little below its density} 1670 1040 0 0 0.2 0.2 {}
