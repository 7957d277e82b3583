v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 1160 -320 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} 100 340 0 0 {name=p2 lab=INJ}
C {devices/ipin.sym} 280 -50 0 0 {name=p3 lab=VCAL_HI}
C {devices/ipin.sym} 680 -50 0 0 {name=p4 lab=VCAL_LO}
C {devices/iopin.sym} 760 70 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 640 290 0 1 {name=p6 lab=VSS}
T {Charge injection} 100 -520 0 0 0.4 0.4 {}
T {INJ low holds the bottom plate of Cinj (PLATE) at VCAL_HI. The rising edge of INJ steps it to VCAL_LO,} 100 -470 0 0 0.25 0.25 {}
T {which injects Cinj times (VCAL_HI - VCAL_LO) into IN.} 100 -440 0 0 0.25 0.25 {}
T {Plate switches} 100 -340 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -140 2 1 {name=M4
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
N 220 -140 260 -140 {}
C {devices/lab_pin.sym} 260 -140 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 480 -140 0 1 {name=M3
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
N 460 -140 420 -140 {}
C {devices/lab_pin.sym} 420 -140 0 0 {name=l2 sig_type=std_logic lab=VSS}
N 220 -110 220 -80 {}
N 220 -80 340 -80 {}
N 340 -80 460 -80 {}
N 460 -80 460 -110 {}
N 340 -80 340 -50 {}
N 340 -50 280 -50 {}
T {M3, M4: VCAL_HI gate, minimum size,} 180 -20 0 0 0.2 0.2 {}
T {on while INJ is low and the plate is driven} 180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -140 2 1 {name=M6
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
N 620 -140 660 -140 {}
C {devices/lab_pin.sym} 660 -140 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 880 -140 0 1 {name=M5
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
N 860 -140 820 -140 {}
C {devices/lab_pin.sym} 820 -140 0 0 {name=l4 sig_type=std_logic lab=VSS}
N 620 -110 620 -80 {}
N 620 -80 740 -80 {}
N 740 -80 860 -80 {}
N 860 -80 860 -110 {}
N 740 -80 740 -50 {}
N 740 -50 680 -50 {}
T {M5, M6: VCAL_LO gate, minimum size, on while INJ} 580 -20 0 0 0.2 0.2 {}
T {is high. The PMOS half passes VCAL_LO near the rail} 580 0 0 0 0.2 0.2 {}
N 220 -170 220 -220 {}
N 220 -220 460 -220 {}
N 460 -220 620 -220 {}
N 620 -220 860 -220 {}
N 860 -220 1040 -220 {}
N 1040 -220 1120 -220 {}
N 1120 -220 1200 -220 {}
N 460 -170 460 -220 {}
N 620 -170 620 -220 {}
N 860 -170 860 -220 {}
C {devices/lab_wire.sym} 960 -220 0 0 {name=l5 sig_type=std_logic lab=PLATE}
N 100 340 140 340 {}
N 140 340 740 340 {}
N 740 340 940 340 {}
N 940 340 940 -140 {}
N 940 -140 900 -140 {}
N 140 340 140 -140 {}
N 140 -140 180 -140 {}
N 500 -140 540 -140 {}
N 540 -140 580 -140 {}
N 540 -140 540 180 {}
N 540 180 700 180 {}
C {devices/lab_wire.sym} 540 100 0 0 {name=l6 sig_type=std_logic lab=INJ_N}
T {INJ inverter} 780 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 120 0 1 {name=M1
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
N 700 120 660 120 {}
C {devices/lab_pin.sym} 660 120 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 240 0 1 {name=M2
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
N 700 240 660 240 {}
C {devices/lab_pin.sym} 660 240 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 700 90 700 70 {}
N 700 70 760 70 {}
N 700 150 700 180 {}
N 700 180 700 210 {}
N 740 120 740 240 {}
N 740 240 740 340 {}
N 700 270 700 290 {}
N 700 290 640 290 {}
T {M1, M2: minimum size} 780 180 0 0 0.2 0.2 {}
T {Injection capacitor} 1000 -440 0 0 0.4 0.4 {}
T {C1: Cinj, one MIM unit, top plate on IN,} 1000 -390 0 0 0.2 0.2 {}
T {so its ratio to Cf and Cth holds} 1000 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 -250 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1040 -280 1040 -320 {}
N 1040 -320 1160 -320 {}
C {devices/capa.sym} 1120 -190 0 0 {name=C2
m=1
value=0.9f
footprint=1206
device="ceramic capacitor"}
N 1120 -160 1120 -140 {}
C {devices/lab_pin.sym} 1120 -140 0 0 {name=l9 sig_type=std_logic lab=VSS}
T {C2: bottom plate, 10% of a unit} 1100 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -190 0 0 {name=C3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1200 -160 1200 -140 {}
C {devices/lab_pin.sym} 1200 -140 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 540 210 0 0 {name=C4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 540 240 540 260 {}
C {devices/lab_pin.sym} 540 260 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {Wire loads are estimates until layout:} 1000 100 0 0 0.25 0.25 {}
T {1 fF on PLATE (C3) and on INJ_N (C4)} 1000 130 0 0 0.25 0.25 {}
