v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
apatite_core.sch  Input chopper and PMOS input pair
------------------------------------------------------------} -400 -200 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 0 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p2 lab=INP}
C {devices/ipin.sym} -400 120 0 0 {name=p3 lab=FB}
C {devices/ipin.sym} -400 160 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -400 200 0 0 {name=p5 lab=P1}
C {devices/ipin.sym} -400 240 0 0 {name=p6 lab=P1B}
C {devices/ipin.sym} -400 280 0 0 {name=p7 lab=P2}
C {devices/ipin.sym} -400 320 0 0 {name=p8 lab=P2B}
C {devices/opin.sym} -400 360 0 0 {name=p9 lab=DP}
C {devices/opin.sym} -400 400 0 0 {name=p10 lab=DM}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=4
W=32
nf=8
mult=1
ad=4.64
pd=34.32
as=5.8
ps=42.9
nrd=0.009062 nrs=0.009062
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l100 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 0 0 1 {name=l101 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l103 sig_type=std_logic lab=VDD}
T {tail 16 uA, eight unit fingers} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M2
L=2
W=480
nf=24
mult=1
ad=69.6
pd=486.96
as=75.4
ps=527.54
nrd=0.000604 nrs=0.000604
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l104 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 380 0 0 1 {name=l105 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l106 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 420 0 0 0 {name=l107 sig_type=std_logic lab=VDD}
T {pair, weak inversion, 960 um2 for the chopped offset} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M3
L=2
W=480
nf=24
mult=1
ad=69.6
pd=486.96
as=75.4
ps=527.54
nrd=0.000604 nrs=0.000604
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l108 sig_type=std_logic lab=DM}
C {devices/lab_pin.sym} 780 0 0 1 {name=l109 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l110 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 820 0 0 0 {name=l111 sig_type=std_logic lab=VDD}
T {well on VDD, body effect lifts the tail for fold headroom} 870 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4N
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l112 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l113 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l114 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {chopper switch, minimum L for low charge} 1270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M4P
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l116 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l117 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l118 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l119 sig_type=std_logic lab=VDD}
T {PMOS half, off below 0.16 V} 1670 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M4NA
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l120 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1980 0 0 1 {name=l121 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l122 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l123 sig_type=std_logic lab=VSS}
T {half-size dummy} 2070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=M4NB
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 0 {name=l124 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} -20 320 0 1 {name=l125 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 20 350 0 0 {name=l126 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 20 320 0 0 {name=l127 sig_type=std_logic lab=VSS}
T {half-size dummy} 70 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 320 0 0 {name=M4PA
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 350 0 0 {name=l128 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 380 320 0 1 {name=l129 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 420 290 0 0 {name=l130 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 420 320 0 0 {name=l131 sig_type=std_logic lab=VDD}
T {half-size dummy} 470 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 320 0 0 {name=M4PB
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 350 0 0 {name=l132 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 780 320 0 1 {name=l133 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 820 290 0 0 {name=l134 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 820 320 0 0 {name=l135 sig_type=std_logic lab=VDD}
T {half-size dummy} 870 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=M5N
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 290 0 0 {name=l136 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1180 320 0 1 {name=l137 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 1220 350 0 0 {name=l138 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1220 320 0 0 {name=l139 sig_type=std_logic lab=VSS}
T {chopper switch, minimum L for low charge} 1270 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 320 0 0 {name=M5P
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l140 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l141 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 1620 290 0 0 {name=l142 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1620 320 0 0 {name=l143 sig_type=std_logic lab=VDD}
T {PMOS half, off below 0.16 V} 1670 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 320 0 0 {name=M5NA
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l144 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1980 320 0 1 {name=l145 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 2020 350 0 0 {name=l146 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 2020 320 0 0 {name=l147 sig_type=std_logic lab=VSS}
T {half-size dummy} 2070 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M5NB
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 0 {name=l148 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -20 640 0 1 {name=l149 sig_type=std_logic lab=P1B}
C {devices/lab_pin.sym} 20 670 0 0 {name=l150 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 20 640 0 0 {name=l151 sig_type=std_logic lab=VSS}
T {half-size dummy} 70 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 640 0 0 {name=M5PA
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l152 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 380 640 0 1 {name=l153 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 420 610 0 0 {name=l154 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 420 640 0 0 {name=l155 sig_type=std_logic lab=VDD}
T {half-size dummy} 470 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 640 0 0 {name=M5PB
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l156 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 780 640 0 1 {name=l157 sig_type=std_logic lab=P1}
C {devices/lab_pin.sym} 820 610 0 0 {name=l158 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 820 640 0 0 {name=l159 sig_type=std_logic lab=VDD}
T {half-size dummy} 870 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 640 0 0 {name=M6N
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 610 0 0 {name=l160 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1180 640 0 1 {name=l161 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l162 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1220 640 0 0 {name=l163 sig_type=std_logic lab=VSS}
T {chopper switch, minimum L for low charge} 1270 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 640 0 0 {name=M6P
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 0 {name=l164 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l165 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 1620 610 0 0 {name=l166 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1620 640 0 0 {name=l167 sig_type=std_logic lab=VDD}
T {PMOS half, off below 0.16 V} 1670 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 640 0 0 {name=M6NA
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 610 0 0 {name=l168 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1980 640 0 1 {name=l169 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l170 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 2020 640 0 0 {name=l171 sig_type=std_logic lab=VSS}
T {half-size dummy} 2070 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=M6NB
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l172 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} -20 960 0 1 {name=l173 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 20 990 0 0 {name=l174 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 20 960 0 0 {name=l175 sig_type=std_logic lab=VSS}
T {half-size dummy} 70 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 960 0 0 {name=M6PA
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 990 0 0 {name=l176 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 380 960 0 1 {name=l177 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 420 930 0 0 {name=l178 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 420 960 0 0 {name=l179 sig_type=std_logic lab=VDD}
T {half-size dummy} 470 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 960 0 0 {name=M6PB
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 990 0 0 {name=l180 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 780 960 0 1 {name=l181 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 820 930 0 0 {name=l182 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 820 960 0 0 {name=l183 sig_type=std_logic lab=VDD}
T {half-size dummy} 870 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=M7N
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l184 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1180 960 0 1 {name=l185 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 1220 990 0 0 {name=l186 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1220 960 0 0 {name=l187 sig_type=std_logic lab=VSS}
T {chopper switch, minimum L for low charge} 1270 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 960 0 0 {name=M7P
L=0.15
W=1
nf=1
mult=1
ad=0.29
pd=2.58
as=0.29
ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 990 0 0 {name=l188 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1580 960 0 1 {name=l189 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l190 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 1620 960 0 0 {name=l191 sig_type=std_logic lab=VDD}
T {PMOS half, off below 0.16 V} 1670 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 960 0 0 {name=M7NA
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l192 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 1980 960 0 1 {name=l193 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 2020 990 0 0 {name=l194 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 2020 960 0 0 {name=l195 sig_type=std_logic lab=VSS}
T {half-size dummy} 2070 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1280 0 0 {name=M7NB
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l196 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} -20 1280 0 1 {name=l197 sig_type=std_logic lab=P2B}
C {devices/lab_pin.sym} 20 1310 0 0 {name=l198 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l199 sig_type=std_logic lab=VSS}
T {half-size dummy} 70 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1280 0 0 {name=M7PA
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 420 1310 0 0 {name=l200 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l201 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l202 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l203 sig_type=std_logic lab=VDD}
T {half-size dummy} 470 1320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1280 0 0 {name=M7PB
L=0.15
W=0.5
nf=1
mult=1
ad=0.145
pd=1.58
as=0.145
ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 1310 0 0 {name=l204 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 780 1280 0 1 {name=l205 sig_type=std_logic lab=P2}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l206 sig_type=std_logic lab=GA}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l207 sig_type=std_logic lab=VDD}
T {half-size dummy} 870 1320 0 0 0.2 0.2 {}
