v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Injection: Cinj bottom plate stepped from VCAL_HI to VCAL_LO} 0 -200 0 0 0.4 0.4 {}
C {devices/iopin.sym} -100 100 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -100 140 0 0 {name=p2 lab=INJ}
C {devices/ipin.sym} -100 180 0 0 {name=p3 lab=VCAL_HI}
C {devices/ipin.sym} -100 220 0 0 {name=p4 lab=VCAL_LO}
C {devices/iopin.sym} -100 260 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -100 300 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 200 70 200 40 {lab=IN}
C {devices/lab_pin.sym} 200 40 3 0 {name=l1 sig_type=std_logic lab=IN}
N 200 130 200 160 {lab=PLATE}
C {devices/lab_pin.sym} 200 160 1 0 {name=l2 sig_type=std_logic lab=PLATE}
T {Cinj, one MIM unit, top plate on IN: ratio to Cf and Cth holds} 220 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=M1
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
spiceprefix=X
}
N 480 130 480 160 {lab=INJ_N}
C {devices/lab_pin.sym} 480 160 1 0 {name=l3 sig_type=std_logic lab=INJ_N}
N 440 100 410 100 {lab=INJ}
C {devices/lab_pin.sym} 410 100 0 1 {name=l4 sig_type=std_logic lab=INJ}
N 480 70 480 40 {lab=VDD}
C {devices/lab_pin.sym} 480 40 3 0 {name=l5 sig_type=std_logic lab=VDD}
N 480 100 510 100 {lab=VDD}
C {devices/lab_pin.sym} 510 100 0 0 {name=l6 sig_type=std_logic lab=VDD}
T {INJ inverter, minimum size} 400 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=M2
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
spiceprefix=X
}
N 740 70 740 40 {lab=INJ_N}
C {devices/lab_pin.sym} 740 40 3 0 {name=l7 sig_type=std_logic lab=INJ_N}
N 700 100 670 100 {lab=INJ}
C {devices/lab_pin.sym} 670 100 0 1 {name=l8 sig_type=std_logic lab=INJ}
N 740 130 740 160 {lab=VSS}
C {devices/lab_pin.sym} 740 160 1 0 {name=l9 sig_type=std_logic lab=VSS}
N 740 100 770 100 {lab=VSS}
C {devices/lab_pin.sym} 770 100 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {INJ inverter, minimum size} 660 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=M3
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
spiceprefix=X
}
N 1000 70 1000 40 {lab=PLATE}
C {devices/lab_pin.sym} 1000 40 3 0 {name=l11 sig_type=std_logic lab=PLATE}
N 960 100 930 100 {lab=INJ_N}
C {devices/lab_pin.sym} 930 100 0 1 {name=l12 sig_type=std_logic lab=INJ_N}
N 1000 130 1000 160 {lab=VCAL_HI}
C {devices/lab_pin.sym} 1000 160 1 0 {name=l13 sig_type=std_logic lab=VCAL_HI}
N 1000 100 1030 100 {lab=VSS}
C {devices/lab_pin.sym} 1030 100 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {VCAL_HI gate, minimum size: on while INJ=0, the plate is driven} 920 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 100 0 0 {name=M4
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
spiceprefix=X
}
N 1260 130 1260 160 {lab=PLATE}
C {devices/lab_pin.sym} 1260 160 1 0 {name=l15 sig_type=std_logic lab=PLATE}
N 1220 100 1190 100 {lab=INJ}
C {devices/lab_pin.sym} 1190 100 0 1 {name=l16 sig_type=std_logic lab=INJ}
N 1260 70 1260 40 {lab=VCAL_HI}
C {devices/lab_pin.sym} 1260 40 3 0 {name=l17 sig_type=std_logic lab=VCAL_HI}
N 1260 100 1290 100 {lab=VDD}
C {devices/lab_pin.sym} 1290 100 0 0 {name=l18 sig_type=std_logic lab=VDD}
T {PMOS half, minimum size: the plate is driven} 1180 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M5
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
spiceprefix=X
}
N 1520 70 1520 40 {lab=PLATE}
C {devices/lab_pin.sym} 1520 40 3 0 {name=l19 sig_type=std_logic lab=PLATE}
N 1480 100 1450 100 {lab=INJ}
C {devices/lab_pin.sym} 1450 100 0 1 {name=l20 sig_type=std_logic lab=INJ}
N 1520 130 1520 160 {lab=VCAL_LO}
C {devices/lab_pin.sym} 1520 160 1 0 {name=l21 sig_type=std_logic lab=VCAL_LO}
N 1520 100 1550 100 {lab=VSS}
C {devices/lab_pin.sym} 1550 100 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {VCAL_LO gate, minimum size: on while INJ=1, the plate is driven} 1440 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 100 0 0 {name=M6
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
spiceprefix=X
}
N 1780 130 1780 160 {lab=PLATE}
C {devices/lab_pin.sym} 1780 160 1 0 {name=l23 sig_type=std_logic lab=PLATE}
N 1740 100 1710 100 {lab=INJ_N}
C {devices/lab_pin.sym} 1710 100 0 1 {name=l24 sig_type=std_logic lab=INJ_N}
N 1780 70 1780 40 {lab=VCAL_LO}
C {devices/lab_pin.sym} 1780 40 3 0 {name=l25 sig_type=std_logic lab=VCAL_LO}
N 1780 100 1810 100 {lab=VDD}
C {devices/lab_pin.sym} 1810 100 0 0 {name=l26 sig_type=std_logic lab=VDD}
T {PMOS half, minimum size: passes VCAL_LO near the rail} 1700 175 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 100 0 0 {name=C2
m=1
value=0.9f
footprint=1206
device="ceramic capacitor"}
N 2020 70 2020 40 {lab=PLATE}
C {devices/lab_pin.sym} 2020 40 3 0 {name=l27 sig_type=std_logic lab=PLATE}
N 2020 130 2020 160 {lab=VSS}
C {devices/lab_pin.sym} 2020 160 1 0 {name=l28 sig_type=std_logic lab=VSS}
T {bottom plate, 10% of a unit} 2040 165 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 320 0 0 {name=C3
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 200 290 200 260 {lab=PLATE}
C {devices/lab_pin.sym} 200 260 3 0 {name=l29 sig_type=std_logic lab=PLATE}
N 200 350 200 380 {lab=VSS}
C {devices/lab_pin.sym} 200 380 1 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 460 320 0 0 {name=C4
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 460 290 460 260 {lab=INJ_N}
C {devices/lab_pin.sym} 460 260 3 0 {name=l31 sig_type=std_logic lab=INJ_N}
N 460 350 460 380 {lab=VSS}
C {devices/lab_pin.sym} 460 380 1 0 {name=l32 sig_type=std_logic lab=VSS}
T {Wire loads are estimates until layout: 1 fF on PLATE and INJ_N} 0 460 0 0 0.3 0.3 {}
