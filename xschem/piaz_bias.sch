v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -40 120 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} 820 780 0 0 {name=p2 lab=RANGE}
C {devices/opin.sym} 2960 640 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} 1580 900 0 0 {name=p4 lab=IPRE}
C {devices/opin.sym} 180 760 0 0 {name=p5 lab=IOSC}
C {devices/opin.sym} 1480 -320 0 0 {name=p6 lab=VBP}
C {devices/opin.sym} 1860 -190 0 0 {name=p7 lab=VCP}
C {devices/opin.sym} 880 -60 0 0 {name=p8 lab=VBN}
C {devices/opin.sym} 1500 -170 0 0 {name=p9 lab=VCN}
C {devices/opin.sym} 2700 -380 0 0 {name=p10 lab=VBK}
C {devices/opin.sym} 2440 640 0 0 {name=p11 lab=VREF}
C {devices/iopin.sym} 2580 -500 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} 740 60 0 0 {name=p13 lab=VSS}
T {Bias mirrors from IREF and references} -100 -840 0 0 0.4 0.4 {}
T {IREF (1 uA) sets VBN through four NMOS units. M6 and M7 copy half of it into the PMOS master M8, and every unit on VBP copies its 0.5 uA.} -100 -790 0 0 0.25 0.25 {}
T {RANGE adds six IPRE units in the fast range. The IKRUM units are switched at the tail in piaz_csa.} -100 -760 0 0 0.25 0.25 {}
T {Wire loads are estimates until layout: 1 fF on each bias net, 0.3 fF inside the IKRUM stack.} -100 -730 0 0 0.25 0.25 {}
T {Reference and NMOS master} -100 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 0 0 0 {name=M1
L=0.15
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
N 60 0 100 0 {}
C {devices/lab_pin.sym} 100 0 0 1 {name=l1 sig_type=std_logic lab=VSS}
N 20 0 -20 0 {}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=VDD}
N 60 30 60 120 {}
N 60 120 20 120 {}
N 20 120 -40 120 {}
C {devices/capa.sym} 20 150 0 0 {name=C5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 20 180 20 200 {}
C {devices/lab_pin.sym} 20 200 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {M1: pass device, L 0.15, keeps the pin} -100 -130 0 0 0.2 0.2 {}
T {off the reference net with little drop} -100 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
L=4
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
N 220 0 260 0 {}
C {devices/lab_pin.sym} 260 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 180 0 180 -60 {}
N 220 -30 220 -60 {}
N 220 30 220 60 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M3
L=4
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
N 380 0 420 0 {}
C {devices/lab_pin.sym} 420 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
N 340 0 340 -60 {}
N 380 -30 380 -60 {}
N 380 30 380 60 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M4
L=4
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
N 540 0 580 0 {}
C {devices/lab_pin.sym} 580 0 0 1 {name=l6 sig_type=std_logic lab=VSS}
N 500 0 500 -60 {}
N 540 -30 540 -60 {}
N 540 30 540 60 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M5
L=4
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
N 700 0 740 0 {}
C {devices/lab_pin.sym} 740 0 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 660 0 660 -60 {}
N 700 -30 700 -60 {}
N 700 30 700 60 {}
N 60 -30 60 -60 {}
N 60 -60 180 -60 {}
N 180 -60 220 -60 {}
N 220 -60 340 -60 {}
N 340 -60 380 -60 {}
N 380 -60 500 -60 {}
N 500 -60 540 -60 {}
N 540 -60 660 -60 {}
N 660 -60 700 -60 {}
N 700 -60 820 -60 {}
N 820 -60 880 -60 {}
N 220 60 380 60 {}
N 380 60 540 60 {}
N 540 60 700 60 {}
N 700 60 740 60 {}
N 180 0 180 100 {}
N 180 100 960 100 {}
N 960 100 1120 100 {}
N 1120 100 1620 100 {}
N 1620 100 2080 100 {}
C {devices/capa.sym} 820 -30 0 0 {name=C6
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 820 0 820 20 {}
C {devices/lab_pin.sym} 820 20 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {M2-M5: reference units, 250 nA each, L 4 for matching} 180 140 0 0 0.2 0.2 {}
T {PMOS master} 940 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=M6
L=4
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
N 1000 0 1040 0 {}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l9 sig_type=std_logic lab=VSS}
N 1000 30 1000 50 {}
C {devices/lab_pin.sym} 1000 50 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=M7
L=4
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
N 1160 0 1200 0 {}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l11 sig_type=std_logic lab=VSS}
N 1160 30 1160 50 {}
C {devices/lab_pin.sym} 1160 50 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 960 0 960 100 {}
N 1120 0 1120 100 {}
N 1000 -30 1000 -120 {}
N 1000 -120 1080 -120 {}
N 1080 -120 1160 -120 {}
N 1160 -120 1240 -120 {}
N 1160 -30 1160 -120 {}
C {devices/capa.sym} 1240 -90 0 0 {name=C7
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1240 -60 1240 -40 {}
C {devices/lab_pin.sym} 1240 -40 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -240 0 0 {name=M8
L=2
W=1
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
N 1080 -240 1120 -240 {}
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 1080 -270 1080 -290 {}
C {devices/lab_pin.sym} 1080 -290 0 1 {name=l15 sig_type=std_logic lab=VDD}
N 1080 -210 1080 -170 {}
N 1080 -170 1080 -120 {}
N 1040 -240 1040 -170 {}
N 1040 -170 1080 -170 {}
N 1040 -240 1040 -320 {}
N 1040 -320 1400 -320 {}
N 1400 -320 1480 -320 {}
T {M6, M7: feed the PMOS master without a cascode,} 940 140 0 0 0.2 0.2 {}
T {because VCN depends on VBP} 940 160 0 0 0.2 0.2 {}
T {M8: PMOS master unit, 0.5 uA, W/L 1/2,} 1000 -400 0 0 0.2 0.2 {}
T {copied by every VBP unit} 1000 -380 0 0 0.2 0.2 {}
T {Cascode gates} 1380 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -240 0 0 {name=M9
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
model=pfet_01v8
spiceprefix=X}
N 1440 -240 1480 -240 {}
C {devices/lab_pin.sym} 1480 -240 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 1440 -270 1440 -290 {}
C {devices/lab_pin.sym} 1440 -290 0 1 {name=l17 sig_type=std_logic lab=VDD}
N 1400 -240 1400 -320 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=M10
L=16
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
N 1440 0 1480 0 {}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l18 sig_type=std_logic lab=VSS}
N 1440 30 1440 50 {}
C {devices/lab_pin.sym} 1440 50 0 1 {name=l19 sig_type=std_logic lab=VSS}
N 1440 -210 1440 -170 {}
N 1440 -170 1440 -120 {}
N 1440 -120 1440 -60 {}
N 1440 -60 1440 -30 {}
N 1440 -170 1500 -170 {}
N 1400 0 1400 -60 {}
N 1400 -60 1440 -60 {}
N 1440 -120 1540 -120 {}
N 1540 -120 1620 -120 {}
C {devices/capa.sym} 1540 -90 0 0 {name=C8
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1540 -60 1540 -40 {}
C {devices/lab_pin.sym} 1540 -40 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1640 0 0 0 {name=M11
L=4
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
N 1660 0 1700 0 {}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l21 sig_type=std_logic lab=VSS}
N 1660 30 1660 50 {}
C {devices/lab_pin.sym} 1660 50 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 1620 0 1620 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -120 0 0 {name=M12
L=1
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
N 1660 -120 1700 -120 {}
C {devices/lab_pin.sym} 1700 -120 0 1 {name=l23 sig_type=std_logic lab=VSS}
N 1660 -90 1660 -60 {}
N 1660 -60 1660 -30 {}
N 1660 -60 1760 -60 {}
N 1760 -60 1860 -60 {}
C {devices/lab_wire.sym} 1740 -60 0 0 {name=l24 sig_type=std_logic lab=VCP_CAS}
C {devices/capa.sym} 1860 -30 0 0 {name=C10
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1860 0 1860 20 {}
C {devices/lab_pin.sym} 1860 20 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -240 0 0 {name=M13
L=16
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
N 1660 -240 1700 -240 {}
C {devices/lab_pin.sym} 1700 -240 0 1 {name=l26 sig_type=std_logic lab=VDD}
N 1660 -270 1660 -290 {}
C {devices/lab_pin.sym} 1660 -290 0 1 {name=l27 sig_type=std_logic lab=VDD}
N 1660 -210 1660 -190 {}
N 1660 -190 1660 -170 {}
N 1660 -170 1660 -150 {}
N 1620 -240 1620 -170 {}
N 1620 -170 1660 -170 {}
N 1660 -190 1780 -190 {}
N 1780 -190 1860 -190 {}
C {devices/capa.sym} 1780 -160 0 0 {name=C9
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1780 -130 1780 -110 {}
C {devices/lab_pin.sym} 1780 -110 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {M9: feeds the VCN diode, L 5, about 0.15 uA} 1380 -400 0 0 0.2 0.2 {}
T {M13: VCP diode, low W/L sets the cascode margin} 1620 -360 0 0 0.2 0.2 {}
T {M10: VCN diode, low W/L sets the cascode margin} 1380 140 0 0 0.2 0.2 {}
T {M11: feeds the VCP diode, L 4, about 0.1 uA} 1380 160 0 0 0.2 0.2 {}
T {M12: cascode, L 1, keeps the VCP feed saturated} 1380 180 0 0 0.2 0.2 {}
T {Krummenacher bias} 1980 -600 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=M20
L=4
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
N 2120 -300 2160 -300 {}
C {devices/lab_pin.sym} 2160 -300 0 1 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=M21
L=4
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
N 2120 -200 2160 -200 {}
C {devices/lab_pin.sym} 2160 -200 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=M22
L=4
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
N 2120 -100 2160 -100 {}
C {devices/lab_pin.sym} 2160 -100 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M23
L=4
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
N 2120 0 2160 0 {}
C {devices/lab_pin.sym} 2160 0 0 1 {name=l32 sig_type=std_logic lab=VSS}
N 2120 30 2120 50 {}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l33 sig_type=std_logic lab=VSS}
N 2080 -300 2080 -200 {}
N 2080 -200 2080 -100 {}
N 2080 -100 2080 0 {}
N 2080 0 2080 100 {}
N 2120 -270 2120 -250 {}
N 2120 -250 2120 -230 {}
N 2120 -170 2120 -150 {}
N 2120 -150 2120 -130 {}
N 2120 -70 2120 -50 {}
N 2120 -50 2120 -30 {}
N 2120 -250 2400 -250 {}
N 2120 -150 2320 -150 {}
N 2120 -50 2240 -50 {}
C {devices/lab_wire.sym} 2200 -250 0 0 {name=l34 sig_type=std_logic lab=KS1}
C {devices/lab_wire.sym} 2200 -150 0 0 {name=l35 sig_type=std_logic lab=KS2}
C {devices/lab_wire.sym} 2200 -50 0 0 {name=l36 sig_type=std_logic lab=KS3}
C {devices/capa.sym} 2400 -220 0 0 {name=C14
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
N 2400 -190 2400 -170 {}
C {devices/lab_pin.sym} 2400 -170 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2320 -120 0 0 {name=C15
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
N 2320 -90 2320 -70 {}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2240 -20 0 0 {name=C16
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
N 2240 10 2240 30 {}
C {devices/lab_pin.sym} 2240 30 0 1 {name=l39 sig_type=std_logic lab=VSS}
N 2120 -330 2120 -380 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -440 0 0 {name=M24
L=20
W=1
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
N 2020 -440 2060 -440 {}
C {devices/lab_pin.sym} 2060 -440 0 1 {name=l40 sig_type=std_logic lab=VDD}
N 1980 -440 1980 -380 {}
N 2020 -410 2020 -380 {}
N 2020 -470 2020 -500 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -440 0 0 {name=M25
L=20
W=1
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
N 2220 -440 2260 -440 {}
C {devices/lab_pin.sym} 2260 -440 0 1 {name=l41 sig_type=std_logic lab=VDD}
N 2180 -440 2180 -380 {}
N 2220 -410 2220 -380 {}
N 2220 -470 2220 -500 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 -440 0 0 {name=M26
L=20
W=1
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
N 2380 -440 2420 -440 {}
C {devices/lab_pin.sym} 2420 -440 0 1 {name=l42 sig_type=std_logic lab=VDD}
N 2340 -440 2340 -380 {}
N 2380 -410 2380 -380 {}
N 2380 -470 2380 -500 {}
C {sky130_fd_pr/pfet_01v8.sym} 2520 -440 0 0 {name=M27
L=20
W=1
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
N 2540 -440 2580 -440 {}
C {devices/lab_pin.sym} 2580 -440 0 1 {name=l43 sig_type=std_logic lab=VDD}
N 2500 -440 2500 -380 {}
N 2540 -410 2540 -380 {}
N 2540 -470 2540 -500 {}
N 1980 -380 2020 -380 {}
N 2020 -380 2120 -380 {}
N 2120 -380 2180 -380 {}
N 2180 -380 2220 -380 {}
N 2220 -380 2340 -380 {}
N 2340 -380 2380 -380 {}
N 2380 -380 2500 -380 {}
N 2500 -380 2540 -380 {}
N 2540 -380 2620 -380 {}
N 2620 -380 2700 -380 {}
N 2020 -500 2220 -500 {}
N 2220 -500 2380 -500 {}
N 2380 -500 2540 -500 {}
N 2540 -500 2580 -500 {}
C {devices/capa.sym} 2620 -350 0 0 {name=C13
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 2620 -320 2620 -300 {}
C {devices/lab_pin.sym} 2620 -300 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {M24-M27: IKRUM diode units, each the same as a tail unit} 1980 -550 0 0 0.2 0.2 {}
T {M20-M23: IKRUM stack units, four in series give 62 nA} 2020 140 0 0 0.2 0.2 {}
T {IOSC unit and cascode} -100 330 0 0 0.4 0.4 {}
C {devices/lab_pin.sym} 0 460 0 0 {name=l45 sig_type=std_logic lab=VBP}
N 0 460 80 460 {}
N 80 460 380 460 {}
N 380 460 540 460 {}
N 540 460 700 460 {}
N 700 460 860 460 {}
N 860 460 1020 460 {}
N 1020 460 1180 460 {}
N 1180 460 1460 460 {}
N 1460 460 1620 460 {}
N 1620 460 1780 460 {}
N 1780 460 2020 460 {}
N 2020 460 2540 460 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=M18
L=2
W=1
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
N 120 540 160 540 {}
C {devices/lab_pin.sym} 160 540 0 1 {name=l46 sig_type=std_logic lab=VDD}
N 120 510 120 490 {}
C {devices/lab_pin.sym} 120 490 0 1 {name=l47 sig_type=std_logic lab=VDD}
N 80 540 80 460 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 680 0 0 {name=M19
L=0.5
W=2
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
N 120 680 160 680 {}
C {devices/lab_pin.sym} 160 680 0 1 {name=l48 sig_type=std_logic lab=VDD}
N 80 680 40 680 {}
C {devices/lab_pin.sym} 40 680 0 0 {name=l49 sig_type=std_logic lab=VCP}
N 120 570 120 610 {}
N 120 610 120 650 {}
N 120 610 260 610 {}
C {devices/lab_wire.sym} 200 610 0 0 {name=l50 sig_type=std_logic lab=IOSC_CAS}
C {devices/capa.sym} 260 640 0 0 {name=C12
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 260 670 260 690 {}
C {devices/lab_pin.sym} 260 690 0 1 {name=l51 sig_type=std_logic lab=VSS}
N 120 710 120 760 {}
N 120 760 180 760 {}
T {M18: IOSC unit, 0.5 uA, copies the master} -100 400 0 0 0.2 0.2 {}
T {M19: IOSC cascode, W 2 um,} -100 820 0 0 0.2 0.2 {}
T {little drop at 0.5 uA} -100 840 0 0 0.2 0.2 {}
T {Fast-range IPRE units and switch} 380 330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 540 0 0 {name=M32
L=2
W=1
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
N 420 540 460 540 {}
C {devices/lab_pin.sym} 460 540 0 1 {name=l52 sig_type=std_logic lab=VDD}
N 420 510 420 490 {}
C {devices/lab_pin.sym} 420 490 0 1 {name=l53 sig_type=std_logic lab=VDD}
N 380 540 380 460 {}
N 420 570 420 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 540 0 0 {name=M33
L=2
W=1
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
N 580 540 620 540 {}
C {devices/lab_pin.sym} 620 540 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 580 510 580 490 {}
C {devices/lab_pin.sym} 580 490 0 1 {name=l55 sig_type=std_logic lab=VDD}
N 540 540 540 460 {}
N 580 570 580 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 540 0 0 {name=M34
L=2
W=1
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
N 740 540 780 540 {}
C {devices/lab_pin.sym} 780 540 0 1 {name=l56 sig_type=std_logic lab=VDD}
N 740 510 740 490 {}
C {devices/lab_pin.sym} 740 490 0 1 {name=l57 sig_type=std_logic lab=VDD}
N 700 540 700 460 {}
N 740 570 740 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 540 0 0 {name=M35
L=2
W=1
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
N 900 540 940 540 {}
C {devices/lab_pin.sym} 940 540 0 1 {name=l58 sig_type=std_logic lab=VDD}
N 900 510 900 490 {}
C {devices/lab_pin.sym} 900 490 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 860 540 860 460 {}
N 900 570 900 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 540 0 0 {name=M36
L=2
W=1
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
N 1060 540 1100 540 {}
C {devices/lab_pin.sym} 1100 540 0 1 {name=l60 sig_type=std_logic lab=VDD}
N 1060 510 1060 490 {}
C {devices/lab_pin.sym} 1060 490 0 1 {name=l61 sig_type=std_logic lab=VDD}
N 1020 540 1020 460 {}
N 1060 570 1060 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 540 0 0 {name=M37
L=2
W=1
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
N 1220 540 1260 540 {}
C {devices/lab_pin.sym} 1260 540 0 1 {name=l62 sig_type=std_logic lab=VDD}
N 1220 510 1220 490 {}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l63 sig_type=std_logic lab=VDD}
N 1180 540 1180 460 {}
N 1220 570 1220 600 {}
N 420 600 500 600 {}
N 500 600 580 600 {}
N 580 600 740 600 {}
N 740 600 900 600 {}
N 900 600 1060 600 {}
N 1060 600 1220 600 {}
C {devices/lab_wire.sym} 660 600 0 0 {name=l64 sig_type=std_logic lab=IPRE_FCAS}
C {devices/capa.sym} 500 630 0 0 {name=C17
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 500 660 500 680 {}
C {devices/lab_pin.sym} 500 680 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 680 0 0 {name=M38
L=0.5
W=6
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
N 1220 680 1260 680 {}
C {devices/lab_pin.sym} 1260 680 0 1 {name=l66 sig_type=std_logic lab=VDD}
N 1220 650 1220 600 {}
N 1180 680 1140 680 {}
C {devices/lab_pin.sym} 1140 680 0 0 {name=l67 sig_type=std_logic lab=VCP}
C {sky130_fd_pr/pfet_01v8.sym} 1200 780 0 0 {name=M39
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
N 1220 780 1260 780 {}
C {devices/lab_pin.sym} 1260 780 0 1 {name=l68 sig_type=std_logic lab=VDD}
N 1220 710 1220 730 {}
N 1220 730 1220 750 {}
C {devices/lab_wire.sym} 1220 730 0 0 {name=l69 sig_type=std_logic lab=IPRE_F}
N 1220 810 1220 900 {}
N 1220 900 1500 900 {}
N 1500 900 1580 900 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 720 0 0 {name=M40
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
N 920 720 960 720 {}
C {devices/lab_pin.sym} 960 720 0 1 {name=l70 sig_type=std_logic lab=VDD}
N 920 690 920 670 {}
C {devices/lab_pin.sym} 920 670 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 840 0 0 {name=M41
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
N 920 840 960 840 {}
C {devices/lab_pin.sym} 960 840 0 1 {name=l72 sig_type=std_logic lab=VSS}
N 920 870 920 890 {}
C {devices/lab_pin.sym} 920 890 0 1 {name=l73 sig_type=std_logic lab=VSS}
N 880 720 880 780 {}
N 880 780 880 840 {}
N 820 780 880 780 {}
N 920 750 920 780 {}
N 920 780 920 810 {}
N 920 780 1060 780 {}
N 1060 780 1180 780 {}
C {devices/lab_wire.sym} 1060 780 0 0 {name=l74 sig_type=std_logic lab=RANGE_N}
T {M32-M37: fast IPRE units, 0.5 uA each, copy the master} 380 400 0 0 0.2 0.2 {}
T {M38: fast IPRE cascode, the same as the slow one} 380 940 0 0 0.2 0.2 {}
T {M39: fast-range switch. It is a PMOS because an NMOS one barely turns on at ss with IPRE near 0.9 V} 380 960 0 0 0.2 0.2 {}
T {M40, M41: RANGE inverter, minimum size for one switch gate} 380 980 0 0 0.2 0.2 {}
T {IPRE units and cascode} 1420 330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1480 540 0 0 {name=M14
L=2
W=1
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
N 1500 540 1540 540 {}
C {devices/lab_pin.sym} 1540 540 0 1 {name=l75 sig_type=std_logic lab=VDD}
N 1500 510 1500 490 {}
C {devices/lab_pin.sym} 1500 490 0 1 {name=l76 sig_type=std_logic lab=VDD}
N 1460 540 1460 460 {}
N 1500 570 1500 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 540 0 0 {name=M15
L=2
W=1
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
N 1660 540 1700 540 {}
C {devices/lab_pin.sym} 1700 540 0 1 {name=l77 sig_type=std_logic lab=VDD}
N 1660 510 1660 490 {}
C {devices/lab_pin.sym} 1660 490 0 1 {name=l78 sig_type=std_logic lab=VDD}
N 1620 540 1620 460 {}
N 1660 570 1660 600 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 540 0 0 {name=M16
L=2
W=1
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
N 1820 540 1860 540 {}
C {devices/lab_pin.sym} 1860 540 0 1 {name=l79 sig_type=std_logic lab=VDD}
N 1820 510 1820 490 {}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l80 sig_type=std_logic lab=VDD}
N 1780 540 1780 460 {}
N 1820 570 1820 600 {}
N 1500 600 1580 600 {}
N 1580 600 1660 600 {}
N 1660 600 1740 600 {}
N 1740 600 1820 600 {}
C {devices/lab_wire.sym} 1580 600 0 0 {name=l81 sig_type=std_logic lab=IPRE_CAS}
C {devices/capa.sym} 1740 630 0 0 {name=C11
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1740 660 1740 680 {}
C {devices/lab_pin.sym} 1740 680 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 680 0 0 {name=M17
L=0.5
W=6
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
N 1500 680 1540 680 {}
C {devices/lab_pin.sym} 1540 680 0 1 {name=l83 sig_type=std_logic lab=VDD}
N 1500 650 1500 600 {}
N 1460 680 1420 680 {}
C {devices/lab_pin.sym} 1420 680 0 0 {name=l84 sig_type=std_logic lab=VCP}
N 1500 710 1500 900 {}
T {M14-M16: IPRE units, 0.5 uA each, copy the master} 1420 400 0 0 0.2 0.2 {}
T {M17: IPRE cascode, W 6 um, little drop at 1.5 uA} 1420 940 0 0 0.2 0.2 {}
T {VREF and VCM} 2000 330 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 2040 540 0 0 {name=M28
L=8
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
N 2060 540 2100 540 {}
C {devices/lab_pin.sym} 2100 540 0 1 {name=l85 sig_type=std_logic lab=VDD}
N 2060 510 2060 490 {}
C {devices/lab_pin.sym} 2060 490 0 1 {name=l86 sig_type=std_logic lab=VDD}
N 2020 540 2020 460 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 780 0 0 {name=M29
L=1
W=2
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
N 2060 780 2100 780 {}
C {devices/lab_pin.sym} 2100 780 0 1 {name=l87 sig_type=std_logic lab=VSS}
N 2060 810 2060 830 {}
C {devices/lab_pin.sym} 2060 830 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 2020 780 2020 720 {}
N 2020 720 2060 720 {}
N 2060 570 2060 640 {}
N 2060 640 2060 720 {}
N 2060 720 2060 750 {}
N 2060 640 2180 640 {}
N 2180 640 2340 640 {}
N 2340 640 2440 640 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2180 670 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2180 700 2180 720 {}
C {devices/lab_pin.sym} 2180 720 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2340 670 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2340 700 2340 720 {}
C {devices/lab_pin.sym} 2340 720 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2560 540 0 0 {name=M30
L=8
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
N 2580 540 2620 540 {}
C {devices/lab_pin.sym} 2620 540 0 1 {name=l91 sig_type=std_logic lab=VDD}
N 2580 510 2580 490 {}
C {devices/lab_pin.sym} 2580 490 0 1 {name=l92 sig_type=std_logic lab=VDD}
N 2540 540 2540 460 {}
C {sky130_fd_pr/nfet_01v8.sym} 2560 780 0 0 {name=M31
L=16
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
N 2580 780 2620 780 {}
C {devices/lab_pin.sym} 2620 780 0 1 {name=l93 sig_type=std_logic lab=VSS}
N 2580 810 2580 830 {}
C {devices/lab_pin.sym} 2580 830 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 2540 780 2540 720 {}
N 2540 720 2580 720 {}
N 2580 570 2580 640 {}
N 2580 640 2580 720 {}
N 2580 720 2580 750 {}
N 2580 640 2700 640 {}
N 2700 640 2860 640 {}
N 2860 640 2960 640 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 670 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2700 700 2700 720 {}
C {devices/lab_pin.sym} 2700 720 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 670 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2860 700 2860 720 {}
C {devices/lab_pin.sym} 2860 720 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {M28: feeds VREF, L 8. A fraction of a unit} 2000 400 0 0 0.2 0.2 {}
T {keeps the branch cheap} 2000 420 0 0 0.2 0.2 {}
T {M30: feeds VCM, L 8. A fraction of a unit} 2520 400 0 0 0.2 0.2 {}
T {keeps the branch cheap} 2520 420 0 0 0.2 0.2 {}
T {M29: VREF diode, lvt W/L 2/1,} 2000 880 0 0 0.2 0.2 {}
T {0.4 V baseline for the CSA} 2000 900 0 0 0.2 0.2 {}
T {C3, C4: VREF filter, one MIM unit each} 2000 930 0 0 0.2 0.2 {}
T {M31: VCM diode, L 16 um, moderate inversion at 89 nA} 2520 880 0 0 0.2 0.2 {}
T {for a small corner spread} 2520 900 0 0 0.2 0.2 {}
T {C1, C2: VCM decoupling, one MIM unit each} 2520 930 0 0 0.2 0.2 {}
