v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 40 -70 0 0 {name=p1 lab=CSA_OUT}
C {ipin.sym} 420 400 0 0 {name=p2 lab=VTH}
C {ipin.sym} 420 -300 0 0 {name=p9 lab=VCM}
C {ipin.sym} 700 330 0 0 {name=p5 lab=IPRE}
C {ipin.sym} 420 -340 0 0 {name=p10 lab=AZ_IN}
C {ipin.sym} 1700 -400 0 0 {name=p11 lab=AZ_LAT}
C {ipin.sym} 580 270 0 0 {name=p12 lab=TH_EN}
C {ipin.sym} 1000 270 0 0 {name=p4 lab=RANGE}
C {opin.sym} 1900 -260 0 0 {name=p7 lab=OUTP}
C {opin.sym} 1900 10 0 0 {name=p8 lab=OUTN}
C {iopin.sym} 660 -280 0 0 {name=p3 lab=VDD}
C {iopin.sym} 660 500 0 0 {name=p6 lab=VSS}
T {Auto-zeroed preamplifier} 0 -520 0 0 0.4 0.4 {}
T {CSA_OUT couples through CAC into input A. Input B carries the matching dummy CAC and the threshold capacitor Cth.} 0 -480 0 0 0.25 0.25 {}
T {Caz stores the output offset while AZ_LAT is high. The fast range (RANGE high) adds a second tail unit.} 0 -455 0 0 0.25 0.25 {}
T {Input coupling and threshold} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 0 0 {name=CAC0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 -100 0 0 {name=CAC1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 -100 0 0 {name=CAC2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 -100 0 0 {name=CAC3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {CAC, 4 units in parallel: about 37 fF into input A} 90 -40 0 0 0.2 0.2 {}
N 40 -70 100 -70 {}
N 100 -70 160 -70 {}
N 160 -70 220 -70 {}
N 220 -70 280 -70 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -100 0 0 {name=CTHD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {dummy Cth, matches A to B} 380 -90 0 0 0.2 0.2 {}
N 360 -70 360 -40 {}
C {lab_pin.sym} 360 -40 0 0 {name=l16 lab=VSS}
N 100 -130 160 -130 {}
N 160 -130 220 -130 {}
N 220 -130 280 -130 {}
N 280 -130 360 -130 {}
N 360 -130 480 -130 {}
N 480 -130 840 -130 {}
N 840 -130 840 0 {}
N 840 0 880 0 {}
C {lab_wire.sym} 600 -130 0 0 {name=l25 lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 460 -190 0 0 {name=MRA
L=2
W=0.42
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
N 480 -190 500 -190 {}
C {lab_pin.sym} 500 -190 0 1 {name=l28 lab=VSS}
T {L 2 um: low leakage at 60 C on the held input} 520 -215 0 0 0.2 0.2 {}
N 480 -160 480 -130 {}
N 480 -220 480 -240 {}
C {lab_pin.sym} 480 -240 0 0 {name=l32 lab=VCM}
N 440 -190 420 -190 {}
C {lab_pin.sym} 420 -190 0 0 {name=l34 lab=AZ_IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 160 0 0 {name=CACD0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 160 0 0 {name=CACD1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 220 160 0 0 {name=CACD2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 280 160 0 0 {name=CACD3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {dummy CAC, 4 units: matches B to A} 90 215 0 0 0.2 0.2 {}
N 100 190 160 190 {}
N 160 190 220 190 {}
N 220 190 280 190 {}
N 100 190 60 190 {}
C {lab_pin.sym} 60 190 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 160 0 0 {name=CTH model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {Cth, one unit: threshold step on B} 380 175 0 0 0.2 0.2 {}
N 100 130 160 130 {}
N 160 130 220 130 {}
N 220 130 280 130 {}
N 280 130 360 130 {}
N 360 130 480 130 {}
N 480 130 1010 130 {}
N 1010 130 1010 0 {}
N 1010 0 1040 0 {}
C {lab_wire.sym} 600 130 0 0 {name=l55 lab=B}
C {sky130_fd_pr/nfet_01v8.sym} 460 190 0 0 {name=MRB
L=2
W=0.42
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
N 480 190 500 190 {}
C {lab_pin.sym} 500 190 0 1 {name=l58 lab=VSS}
T {matches MRA, so reset injection is common mode} 520 215 0 0 0.2 0.2 {}
N 480 160 480 130 {}
N 480 220 480 240 {}
C {lab_pin.sym} 480 240 0 0 {name=l62 lab=VCM}
N 440 190 420 190 {}
C {lab_pin.sym} 420 190 0 0 {name=l64 lab=AZ_IN}
N 360 190 360 320 {}
C {lab_wire.sym} 360 300 0 0 {name=l66 lab=TH_BOT}
C {sky130_fd_pr/nfet_01v8.sym} 400 350 0 0 {name=MTHHI
L=0.15
W=0.42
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
N 420 350 440 350 {}
C {lab_pin.sym} 440 350 0 1 {name=l69 lab=VSS}
T {MTHHI: NMOS passes the low VTH level} 280 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 350 0 0 {name=MTHLO
L=0.15
W=0.42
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
N 580 350 600 350 {}
C {lab_pin.sym} 600 350 0 1 {name=l73 lab=VSS}
T {MTHLO: bottom plate to VSS} 520 440 0 0 0.2 0.2 {}
N 360 320 420 320 {}
N 420 320 580 320 {}
N 420 380 420 400 {}
N 580 380 580 400 {}
C {lab_pin.sym} 580 400 0 0 {name=l79 lab=VSS}
N 380 350 360 350 {}
C {lab_pin.sym} 360 350 0 0 {name=l81 lab=TH_EN}
C {sky130_fd_pr/pfet_01v8.sym} 200 330 0 0 {name=MTHIP
L=0.15
W=0.42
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
N 220 330 240 330 {}
C {lab_pin.sym} 240 330 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 410 0 0 {name=MTHIN
L=0.15
W=0.42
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
N 220 410 240 410 {}
C {lab_pin.sym} 240 410 0 1 {name=l87 lab=VSS}
T {minimum inverter for the MTHLO gate} 60 500 0 0 0.2 0.2 {}
N 220 300 220 280 {}
C {lab_pin.sym} 220 280 0 0 {name=l90 lab=VDD}
N 220 440 220 460 {}
C {lab_pin.sym} 220 460 0 0 {name=l92 lab=VSS}
N 180 330 160 330 {}
N 160 330 160 410 {}
N 160 410 180 410 {}
N 140 370 160 370 {}
C {lab_pin.sym} 140 370 0 0 {name=l97 lab=TH_EN}
N 220 360 220 370 {}
N 220 370 220 380 {}
N 220 370 280 370 {}
N 280 370 280 480 {}
N 280 480 520 480 {}
N 520 480 520 350 {}
N 520 350 540 350 {}
C {lab_wire.sym} 400 480 0 0 {name=l105 lab=TH_ENB}
T {Diode-loaded pair with half-strength cross-coupled loads} 680 -700 0 0 0.4 0.4 {}
T {Diode 2 units and cross-coupled 1 unit a side (ratio 0.5) double the gain to about 10. A ratio near 1 would latch.} 680 -665 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 0 0 0 {name=MINA
L=0.5
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 920 0 940 0 {}
C {lab_pin.sym} 940 0 0 1 {name=l110 lab=VSS}
T {MINA: lvt, W 4 nf 2, L 0.5: weak inversion,} 760 60 0 0 0.2 0.2 {}
T {tail headroom at ss, two fingers for the centroid} 760 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1060 0 0 0 {name=MINB
L=0.5
W=4
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
N 1080 0 1100 0 {}
C {lab_pin.sym} 1100 0 0 1 {name=l115 lab=VSS}
T {MINB: matched to MINA} 1110 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -230 0 0 {name=MLDN0
L=5
W=0.42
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
N 720 -230 740 -230 {}
C {lab_pin.sym} 740 -230 0 1 {name=l119 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -230 0 0 {name=MLDN1
L=5
W=0.42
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
N 820 -230 840 -230 {}
C {lab_pin.sym} 840 -230 0 1 {name=l122 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -230 0 0 {name=MLXN
L=5
W=0.42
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
N 920 -230 940 -230 {}
C {lab_pin.sym} 940 -230 0 1 {name=l125 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -230 0 1 {name=MLXP
L=5
W=0.42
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
N 1080 -230 1060 -230 {}
C {lab_pin.sym} 1060 -230 0 0 {name=l128 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -230 0 1 {name=MLDP1
L=5
W=0.42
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
N 1180 -230 1160 -230 {}
C {lab_pin.sym} 1160 -230 0 0 {name=l131 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -230 0 1 {name=MLDP0
L=5
W=0.42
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
N 1280 -230 1260 -230 {}
C {lab_pin.sym} 1260 -230 0 0 {name=l134 lab=VDD}
T {loads: lvt W 0.42 L 5, one unit each. Long L lowers the load gm for gain 10.} 640 -330 0 0 0.2 0.2 {}
T {MLDN0, MLDN1, MLDP0, MLDP1: diodes. MLXN, MLXP: cross-coupled, half the diode width.} 640 -310 0 0 0.2 0.2 {}
N 680 -230 680 -200 {}
N 680 -200 720 -200 {}
N 720 -200 780 -200 {}
N 780 -200 820 -200 {}
N 820 -200 920 -200 {}
N 920 -200 920 -120 {}
N 920 -120 920 -80 {}
N 920 -80 920 -30 {}
N 780 -230 780 -200 {}
C {lab_wire.sym} 820 -200 0 0 {name=l146 lab=ON}
N 1320 -230 1320 -200 {}
N 1320 -200 1280 -200 {}
N 1280 -200 1220 -200 {}
N 1220 -200 1180 -200 {}
N 1180 -200 1080 -200 {}
N 1080 -200 1080 -150 {}
N 1080 -150 1080 -30 {}
N 1220 -230 1220 -200 {}
C {lab_wire.sym} 1180 -200 0 0 {name=l155 lab=OP}
N 880 -230 880 -150 {}
N 880 -150 1080 -150 {}
N 1120 -230 1120 -120 {}
N 1120 -120 920 -120 {}
N 720 -260 720 -280 {}
N 720 -280 820 -280 {}
N 820 -280 920 -280 {}
N 920 -280 1080 -280 {}
N 1080 -280 1180 -280 {}
N 1180 -280 1280 -280 {}
N 820 -260 820 -280 {}
N 920 -260 920 -280 {}
N 1080 -260 1080 -280 {}
N 1180 -260 1180 -280 {}
N 1280 -260 1280 -280 {}
N 660 -280 720 -280 {}
N 920 30 920 60 {}
N 920 60 960 60 {}
N 960 60 1080 60 {}
N 1080 60 1080 30 {}
C {lab_wire.sym} 960 60 0 0 {name=l176 lab=TAIL}
N 920 60 920 240 {}
N 1080 60 1080 240 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 270 0 0 {name=MTS1
L=0.5
W=1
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
N 920 270 940 270 {}
C {lab_pin.sym} 940 270 0 1 {name=l181 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 270 0 0 {name=MTS2
L=0.5
W=1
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
N 1080 270 1100 270 {}
C {lab_pin.sym} 1100 270 0 1 {name=l184 lab=VSS}
N 880 270 860 270 {}
C {lab_pin.sym} 860 270 0 0 {name=l186 lab=VDD}
N 1000 270 1040 270 {}
T {MTS1 always on, so both tail units see the same switch.} 1120 250 0 0 0.2 0.2 {}
T {MTS2 adds the second unit in the fast range.} 1120 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 390 0 0 {name=MTAIL1
L=2
W=2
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
N 920 390 940 390 {}
C {lab_pin.sym} 940 390 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 390 0 0 {name=MTAIL2
L=2
W=2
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
N 1080 390 1100 390 {}
C {lab_pin.sym} 1100 390 0 1 {name=l195 lab=VSS}
N 920 300 920 360 {}
N 1080 300 1080 360 {}
C {lab_wire.sym} 920 330 0 0 {name=l198 lab=TAIL1}
C {lab_wire.sym} 1080 330 0 0 {name=l199 lab=TAIL2}
C {sky130_fd_pr/nfet_01v8.sym} 760 390 0 0 {name=MBIAS
L=2
W=2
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
N 780 390 800 390 {}
C {lab_pin.sym} 800 390 0 1 {name=l202 lab=VSS}
T {tail units W 2 L 2, 1.5 uA each, 1:1 with the MBIAS diode} 1120 390 0 0 0.2 0.2 {}
N 700 330 780 330 {}
N 780 330 780 360 {}
N 740 390 720 390 {}
N 720 390 720 460 {}
N 720 460 860 460 {}
N 860 460 880 460 {}
N 880 460 1020 460 {}
N 720 390 720 330 {}
N 880 390 860 390 {}
N 860 390 860 460 {}
N 1040 390 1020 390 {}
N 1020 390 1020 460 {}
N 780 420 780 500 {}
N 780 500 920 500 {}
N 920 500 1080 500 {}
N 920 420 920 500 {}
N 1080 420 1080 500 {}
N 660 500 780 500 {}
T {Output offset storage} 1460 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -230 0 0 {name=CAZP0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 -230 0 0 {name=CAZP1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 -230 0 0 {name=CAZP2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 -230 0 0 {name=CAZP3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 -230 0 0 {name=CAZP4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1320 -200 1500 -200 {}
N 1500 -200 1560 -200 {}
N 1560 -200 1620 -200 {}
N 1620 -200 1680 -200 {}
N 1680 -200 1740 -200 {}
N 1500 -260 1560 -260 {}
N 1560 -260 1620 -260 {}
N 1620 -260 1680 -260 {}
N 1680 -260 1740 -260 {}
N 1740 -260 1840 -260 {}
N 1840 -260 1900 -260 {}
T {Caz, 5 units a side: about 46 fF, bottom plate on the driven output} 1490 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -320 0 0 {name=MZP
L=2
W=0.42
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
N 1820 -320 1840 -320 {}
C {lab_pin.sym} 1840 -320 0 1 {name=l242 lab=VSS}
N 1820 -290 1820 -260 {}
N 1820 -350 1820 -370 {}
C {lab_pin.sym} 1820 -370 0 0 {name=l245 lab=VCM}
N 1780 -320 1760 -320 {}
C {lab_pin.sym} 1760 -320 0 0 {name=l247 lab=AZ_LAT}
T {L 2 um: holds the stored offset for an orbit} 1880 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 40 0 0 {name=CAZN0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 40 0 0 {name=CAZN1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 40 0 0 {name=CAZN2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 40 0 0 {name=CAZN3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1740 40 0 0 {name=CAZN4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 920 -80 1400 -80 {}
N 1400 -80 1400 70 {}
N 1400 70 1500 70 {}
N 1500 70 1560 70 {}
N 1560 70 1620 70 {}
N 1620 70 1680 70 {}
N 1680 70 1740 70 {}
N 1500 10 1560 10 {}
N 1560 10 1620 10 {}
N 1620 10 1680 10 {}
N 1680 10 1740 10 {}
N 1740 10 1840 10 {}
N 1840 10 1900 10 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -50 0 0 {name=MZN
L=2
W=0.42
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
N 1820 -50 1840 -50 {}
C {lab_pin.sym} 1840 -50 0 1 {name=l269 lab=VSS}
N 1820 -20 1820 10 {}
N 1820 -80 1820 -100 {}
C {lab_pin.sym} 1820 -100 0 0 {name=l272 lab=VCM}
N 1780 -50 1760 -50 {}
C {lab_pin.sym} 1760 -50 0 0 {name=l274 lab=AZ_LAT}
T {matches MZP} 1880 -70 0 0 0.2 0.2 {}
N 420 -300 440 -300 {}
C {lab_pin.sym} 440 -300 0 1 {name=l277 lab=VCM}
N 420 -340 440 -340 {}
C {lab_pin.sym} 440 -340 0 1 {name=l279 lab=AZ_IN}
N 1700 -400 1720 -400 {}
C {lab_pin.sym} 1720 -400 0 1 {name=l281 lab=AZ_LAT}
N 580 270 600 270 {}
C {lab_pin.sym} 600 270 0 1 {name=l283 lab=TH_EN}
