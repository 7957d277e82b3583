v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias: mirrors from IREF and references} 0 -200 0 0 0.4 0.4 {}
T {RANGE adds six IPRE units in the fast range; the IKRUM units switch at the tail in piaz_csa} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -100 100 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -100 140 0 0 {name=p2 lab=RANGE}
C {devices/opin.sym} -100 180 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} -100 220 0 0 {name=p4 lab=IPRE}
C {devices/opin.sym} -100 260 0 0 {name=p5 lab=IOSC}
C {devices/opin.sym} -100 300 0 0 {name=p6 lab=VBP}
C {devices/opin.sym} -100 340 0 0 {name=p7 lab=VCP}
C {devices/opin.sym} -100 380 0 0 {name=p8 lab=VBN}
C {devices/opin.sym} -100 420 0 0 {name=p9 lab=VCN}
C {devices/opin.sym} -100 460 0 0 {name=p10 lab=VBK}
C {devices/opin.sym} -100 500 0 0 {name=p11 lab=VREF}
C {devices/iopin.sym} -100 540 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -100 580 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1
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
spiceprefix=X
}
N 220 70 220 40 {lab=VBN}
C {devices/lab_pin.sym} 220 40 3 0 {name=l1 sig_type=std_logic lab=VBN}
N 180 100 150 100 {lab=VDD}
C {devices/lab_pin.sym} 150 100 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 220 130 220 160 {lab=IREF}
C {devices/lab_pin.sym} 220 160 1 0 {name=l3 sig_type=std_logic lab=IREF}
N 220 100 250 100 {lab=VSS}
C {devices/lab_pin.sym} 250 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {pass device, L 0.15: keeps the pin off the reference net with little drop} 140 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 100 0 0 {name=M2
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
spiceprefix=X
}
N 480 70 480 40 {lab=VBN}
C {devices/lab_pin.sym} 480 40 3 0 {name=l5 sig_type=std_logic lab=VBN}
N 440 100 410 100 {lab=VBN}
C {devices/lab_pin.sym} 410 100 0 1 {name=l6 sig_type=std_logic lab=VBN}
N 480 130 480 160 {lab=VSS}
C {devices/lab_pin.sym} 480 160 1 0 {name=l7 sig_type=std_logic lab=VSS}
N 480 100 510 100 {lab=VSS}
C {devices/lab_pin.sym} 510 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {reference unit, 250 nA, L 4 for matching} 400 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=M3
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
spiceprefix=X
}
N 740 70 740 40 {lab=VBN}
C {devices/lab_pin.sym} 740 40 3 0 {name=l9 sig_type=std_logic lab=VBN}
N 700 100 670 100 {lab=VBN}
C {devices/lab_pin.sym} 670 100 0 1 {name=l10 sig_type=std_logic lab=VBN}
N 740 130 740 160 {lab=VSS}
C {devices/lab_pin.sym} 740 160 1 0 {name=l11 sig_type=std_logic lab=VSS}
N 740 100 770 100 {lab=VSS}
C {devices/lab_pin.sym} 770 100 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {reference unit, 250 nA, L 4 for matching} 660 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 100 0 0 {name=M4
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
spiceprefix=X
}
N 1000 70 1000 40 {lab=VBN}
C {devices/lab_pin.sym} 1000 40 3 0 {name=l13 sig_type=std_logic lab=VBN}
N 960 100 930 100 {lab=VBN}
C {devices/lab_pin.sym} 930 100 0 1 {name=l14 sig_type=std_logic lab=VBN}
N 1000 130 1000 160 {lab=VSS}
C {devices/lab_pin.sym} 1000 160 1 0 {name=l15 sig_type=std_logic lab=VSS}
N 1000 100 1030 100 {lab=VSS}
C {devices/lab_pin.sym} 1030 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {reference unit, 250 nA, L 4 for matching} 920 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=M5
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
spiceprefix=X
}
N 1260 70 1260 40 {lab=VBN}
C {devices/lab_pin.sym} 1260 40 3 0 {name=l17 sig_type=std_logic lab=VBN}
N 1220 100 1190 100 {lab=VBN}
C {devices/lab_pin.sym} 1190 100 0 1 {name=l18 sig_type=std_logic lab=VBN}
N 1260 130 1260 160 {lab=VSS}
C {devices/lab_pin.sym} 1260 160 1 0 {name=l19 sig_type=std_logic lab=VSS}
N 1260 100 1290 100 {lab=VSS}
C {devices/lab_pin.sym} 1290 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {reference unit, 250 nA, L 4 for matching} 1180 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M6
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
spiceprefix=X
}
N 1520 70 1520 40 {lab=VBP}
C {devices/lab_pin.sym} 1520 40 3 0 {name=l21 sig_type=std_logic lab=VBP}
N 1480 100 1450 100 {lab=VBN}
C {devices/lab_pin.sym} 1450 100 0 1 {name=l22 sig_type=std_logic lab=VBN}
N 1520 130 1520 160 {lab=VSS}
C {devices/lab_pin.sym} 1520 160 1 0 {name=l23 sig_type=std_logic lab=VSS}
N 1520 100 1550 100 {lab=VSS}
C {devices/lab_pin.sym} 1550 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {feeds the PMOS master, no cascode: VCN depends on VBP} 1440 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=M7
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
spiceprefix=X
}
N 1780 70 1780 40 {lab=VBP}
C {devices/lab_pin.sym} 1780 40 3 0 {name=l25 sig_type=std_logic lab=VBP}
N 1740 100 1710 100 {lab=VBN}
C {devices/lab_pin.sym} 1710 100 0 1 {name=l26 sig_type=std_logic lab=VBN}
N 1780 130 1780 160 {lab=VSS}
C {devices/lab_pin.sym} 1780 160 1 0 {name=l27 sig_type=std_logic lab=VSS}
N 1780 100 1810 100 {lab=VSS}
C {devices/lab_pin.sym} 1810 100 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {feeds the PMOS master, no cascode: VCN depends on VBP} 1700 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 100 0 0 {name=M8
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
spiceprefix=X
}
N 2040 130 2040 160 {lab=VBP}
C {devices/lab_pin.sym} 2040 160 1 0 {name=l29 sig_type=std_logic lab=VBP}
N 2000 100 1970 100 {lab=VBP}
C {devices/lab_pin.sym} 1970 100 0 1 {name=l30 sig_type=std_logic lab=VBP}
N 2040 70 2040 40 {lab=VDD}
C {devices/lab_pin.sym} 2040 40 3 0 {name=l31 sig_type=std_logic lab=VDD}
N 2040 100 2070 100 {lab=VDD}
C {devices/lab_pin.sym} 2070 100 0 0 {name=l32 sig_type=std_logic lab=VDD}
T {PMOS master unit, 0.5 uA, W/L 1/2: every VBP unit copies it} 1960 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 320 0 0 {name=M9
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
spiceprefix=X
}
N 220 350 220 380 {lab=VCN}
C {devices/lab_pin.sym} 220 380 1 0 {name=l33 sig_type=std_logic lab=VCN}
N 180 320 150 320 {lab=VBP}
C {devices/lab_pin.sym} 150 320 0 1 {name=l34 sig_type=std_logic lab=VBP}
N 220 290 220 260 {lab=VDD}
C {devices/lab_pin.sym} 220 260 3 0 {name=l35 sig_type=std_logic lab=VDD}
N 220 320 250 320 {lab=VDD}
C {devices/lab_pin.sym} 250 320 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {feeds the VCN diode, L 5: about 0.1 uA} 140 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 320 0 0 {name=M10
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
spiceprefix=X
}
N 480 290 480 260 {lab=VCN}
C {devices/lab_pin.sym} 480 260 3 0 {name=l37 sig_type=std_logic lab=VCN}
N 440 320 410 320 {lab=VCN}
C {devices/lab_pin.sym} 410 320 0 1 {name=l38 sig_type=std_logic lab=VCN}
N 480 350 480 380 {lab=VSS}
C {devices/lab_pin.sym} 480 380 1 0 {name=l39 sig_type=std_logic lab=VSS}
N 480 320 510 320 {lab=VSS}
C {devices/lab_pin.sym} 510 320 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {VCN diode, low W/L sets the cascode margin} 400 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 320 0 0 {name=M11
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
spiceprefix=X
}
N 740 290 740 260 {lab=VCP_CAS}
C {devices/lab_pin.sym} 740 260 3 0 {name=l41 sig_type=std_logic lab=VCP_CAS}
N 700 320 670 320 {lab=VBN}
C {devices/lab_pin.sym} 670 320 0 1 {name=l42 sig_type=std_logic lab=VBN}
N 740 350 740 380 {lab=VSS}
C {devices/lab_pin.sym} 740 380 1 0 {name=l43 sig_type=std_logic lab=VSS}
N 740 320 770 320 {lab=VSS}
C {devices/lab_pin.sym} 770 320 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {feeds the VCP diode, L 4: about 0.1 uA} 660 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 320 0 0 {name=M12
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
spiceprefix=X
}
N 1000 290 1000 260 {lab=VCP}
C {devices/lab_pin.sym} 1000 260 3 0 {name=l45 sig_type=std_logic lab=VCP}
N 960 320 930 320 {lab=VCN}
C {devices/lab_pin.sym} 930 320 0 1 {name=l46 sig_type=std_logic lab=VCN}
N 1000 350 1000 380 {lab=VCP_CAS}
C {devices/lab_pin.sym} 1000 380 1 0 {name=l47 sig_type=std_logic lab=VCP_CAS}
N 1000 320 1030 320 {lab=VSS}
C {devices/lab_pin.sym} 1030 320 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {cascode, L 1: keeps the VCP feed saturated} 920 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 320 0 0 {name=M13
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
spiceprefix=X
}
N 1260 350 1260 380 {lab=VCP}
C {devices/lab_pin.sym} 1260 380 1 0 {name=l49 sig_type=std_logic lab=VCP}
N 1220 320 1190 320 {lab=VCP}
C {devices/lab_pin.sym} 1190 320 0 1 {name=l50 sig_type=std_logic lab=VCP}
N 1260 290 1260 260 {lab=VDD}
C {devices/lab_pin.sym} 1260 260 3 0 {name=l51 sig_type=std_logic lab=VDD}
N 1260 320 1290 320 {lab=VDD}
C {devices/lab_pin.sym} 1290 320 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {VCP diode, low W/L sets the cascode margin} 1180 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=M14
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
spiceprefix=X
}
N 1520 350 1520 380 {lab=IPRE_CAS}
C {devices/lab_pin.sym} 1520 380 1 0 {name=l53 sig_type=std_logic lab=IPRE_CAS}
N 1480 320 1450 320 {lab=VBP}
C {devices/lab_pin.sym} 1450 320 0 1 {name=l54 sig_type=std_logic lab=VBP}
N 1520 290 1520 260 {lab=VDD}
C {devices/lab_pin.sym} 1520 260 3 0 {name=l55 sig_type=std_logic lab=VDD}
N 1520 320 1550 320 {lab=VDD}
C {devices/lab_pin.sym} 1550 320 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {IPRE unit, 0.5 uA, copies the master} 1440 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 320 0 0 {name=M15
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
spiceprefix=X
}
N 1780 350 1780 380 {lab=IPRE_CAS}
C {devices/lab_pin.sym} 1780 380 1 0 {name=l57 sig_type=std_logic lab=IPRE_CAS}
N 1740 320 1710 320 {lab=VBP}
C {devices/lab_pin.sym} 1710 320 0 1 {name=l58 sig_type=std_logic lab=VBP}
N 1780 290 1780 260 {lab=VDD}
C {devices/lab_pin.sym} 1780 260 3 0 {name=l59 sig_type=std_logic lab=VDD}
N 1780 320 1810 320 {lab=VDD}
C {devices/lab_pin.sym} 1810 320 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {IPRE unit, 0.5 uA, copies the master} 1700 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 320 0 0 {name=M16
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
spiceprefix=X
}
N 2040 350 2040 380 {lab=IPRE_CAS}
C {devices/lab_pin.sym} 2040 380 1 0 {name=l61 sig_type=std_logic lab=IPRE_CAS}
N 2000 320 1970 320 {lab=VBP}
C {devices/lab_pin.sym} 1970 320 0 1 {name=l62 sig_type=std_logic lab=VBP}
N 2040 290 2040 260 {lab=VDD}
C {devices/lab_pin.sym} 2040 260 3 0 {name=l63 sig_type=std_logic lab=VDD}
N 2040 320 2070 320 {lab=VDD}
C {devices/lab_pin.sym} 2070 320 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {IPRE unit, 0.5 uA, copies the master} 1960 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 540 0 0 {name=M17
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
spiceprefix=X
}
N 220 570 220 600 {lab=IPRE}
C {devices/lab_pin.sym} 220 600 1 0 {name=l65 sig_type=std_logic lab=IPRE}
N 180 540 150 540 {lab=VCP}
C {devices/lab_pin.sym} 150 540 0 1 {name=l66 sig_type=std_logic lab=VCP}
N 220 510 220 480 {lab=IPRE_CAS}
C {devices/lab_pin.sym} 220 480 3 0 {name=l67 sig_type=std_logic lab=IPRE_CAS}
N 220 540 250 540 {lab=VDD}
C {devices/lab_pin.sym} 250 540 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {IPRE cascode, W 6 um: little drop at 1.5 uA} 140 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 540 0 0 {name=M18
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
spiceprefix=X
}
N 480 570 480 600 {lab=IOSC_CAS}
C {devices/lab_pin.sym} 480 600 1 0 {name=l69 sig_type=std_logic lab=IOSC_CAS}
N 440 540 410 540 {lab=VBP}
C {devices/lab_pin.sym} 410 540 0 1 {name=l70 sig_type=std_logic lab=VBP}
N 480 510 480 480 {lab=VDD}
C {devices/lab_pin.sym} 480 480 3 0 {name=l71 sig_type=std_logic lab=VDD}
N 480 540 510 540 {lab=VDD}
C {devices/lab_pin.sym} 510 540 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {IOSC unit, 0.5 uA, copies the master} 400 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 540 0 0 {name=M19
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
spiceprefix=X
}
N 740 570 740 600 {lab=IOSC}
C {devices/lab_pin.sym} 740 600 1 0 {name=l73 sig_type=std_logic lab=IOSC}
N 700 540 670 540 {lab=VCP}
C {devices/lab_pin.sym} 670 540 0 1 {name=l74 sig_type=std_logic lab=VCP}
N 740 510 740 480 {lab=IOSC_CAS}
C {devices/lab_pin.sym} 740 480 3 0 {name=l75 sig_type=std_logic lab=IOSC_CAS}
N 740 540 770 540 {lab=VDD}
C {devices/lab_pin.sym} 770 540 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {IOSC cascode, W 2 um: little drop at 0.5 uA} 660 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 540 0 0 {name=M20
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
spiceprefix=X
}
N 1000 510 1000 480 {lab=VBK}
C {devices/lab_pin.sym} 1000 480 3 0 {name=l77 sig_type=std_logic lab=VBK}
N 960 540 930 540 {lab=VBN}
C {devices/lab_pin.sym} 930 540 0 1 {name=l78 sig_type=std_logic lab=VBN}
N 1000 570 1000 600 {lab=KS1}
C {devices/lab_pin.sym} 1000 600 1 0 {name=l79 sig_type=std_logic lab=KS1}
N 1000 540 1030 540 {lab=VSS}
C {devices/lab_pin.sym} 1030 540 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {IKRUM stack unit, four in series give 62 nA} 920 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 540 0 0 {name=M21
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
spiceprefix=X
}
N 1260 510 1260 480 {lab=KS1}
C {devices/lab_pin.sym} 1260 480 3 0 {name=l81 sig_type=std_logic lab=KS1}
N 1220 540 1190 540 {lab=VBN}
C {devices/lab_pin.sym} 1190 540 0 1 {name=l82 sig_type=std_logic lab=VBN}
N 1260 570 1260 600 {lab=KS2}
C {devices/lab_pin.sym} 1260 600 1 0 {name=l83 sig_type=std_logic lab=KS2}
N 1260 540 1290 540 {lab=VSS}
C {devices/lab_pin.sym} 1290 540 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {IKRUM stack unit, four in series give 62 nA} 1180 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 540 0 0 {name=M22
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
spiceprefix=X
}
N 1520 510 1520 480 {lab=KS2}
C {devices/lab_pin.sym} 1520 480 3 0 {name=l85 sig_type=std_logic lab=KS2}
N 1480 540 1450 540 {lab=VBN}
C {devices/lab_pin.sym} 1450 540 0 1 {name=l86 sig_type=std_logic lab=VBN}
N 1520 570 1520 600 {lab=KS3}
C {devices/lab_pin.sym} 1520 600 1 0 {name=l87 sig_type=std_logic lab=KS3}
N 1520 540 1550 540 {lab=VSS}
C {devices/lab_pin.sym} 1550 540 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {IKRUM stack unit, four in series give 62 nA} 1440 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 540 0 0 {name=M23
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
spiceprefix=X
}
N 1780 510 1780 480 {lab=KS3}
C {devices/lab_pin.sym} 1780 480 3 0 {name=l89 sig_type=std_logic lab=KS3}
N 1740 540 1710 540 {lab=VBN}
C {devices/lab_pin.sym} 1710 540 0 1 {name=l90 sig_type=std_logic lab=VBN}
N 1780 570 1780 600 {lab=VSS}
C {devices/lab_pin.sym} 1780 600 1 0 {name=l91 sig_type=std_logic lab=VSS}
N 1780 540 1810 540 {lab=VSS}
C {devices/lab_pin.sym} 1810 540 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {IKRUM stack unit, four in series give 62 nA} 1700 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 540 0 0 {name=M24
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
spiceprefix=X
}
N 2040 570 2040 600 {lab=VBK}
C {devices/lab_pin.sym} 2040 600 1 0 {name=l93 sig_type=std_logic lab=VBK}
N 2000 540 1970 540 {lab=VBK}
C {devices/lab_pin.sym} 1970 540 0 1 {name=l94 sig_type=std_logic lab=VBK}
N 2040 510 2040 480 {lab=VDD}
C {devices/lab_pin.sym} 2040 480 3 0 {name=l95 sig_type=std_logic lab=VDD}
N 2040 540 2070 540 {lab=VDD}
C {devices/lab_pin.sym} 2070 540 0 0 {name=l96 sig_type=std_logic lab=VDD}
T {IKRUM diode unit, same as a tail unit} 1960 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 760 0 0 {name=M25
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
spiceprefix=X
}
N 220 790 220 820 {lab=VBK}
C {devices/lab_pin.sym} 220 820 1 0 {name=l97 sig_type=std_logic lab=VBK}
N 180 760 150 760 {lab=VBK}
C {devices/lab_pin.sym} 150 760 0 1 {name=l98 sig_type=std_logic lab=VBK}
N 220 730 220 700 {lab=VDD}
C {devices/lab_pin.sym} 220 700 3 0 {name=l99 sig_type=std_logic lab=VDD}
N 220 760 250 760 {lab=VDD}
C {devices/lab_pin.sym} 250 760 0 0 {name=l100 sig_type=std_logic lab=VDD}
T {IKRUM diode unit, same as a tail unit} 140 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 760 0 0 {name=M26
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
spiceprefix=X
}
N 480 790 480 820 {lab=VBK}
C {devices/lab_pin.sym} 480 820 1 0 {name=l101 sig_type=std_logic lab=VBK}
N 440 760 410 760 {lab=VBK}
C {devices/lab_pin.sym} 410 760 0 1 {name=l102 sig_type=std_logic lab=VBK}
N 480 730 480 700 {lab=VDD}
C {devices/lab_pin.sym} 480 700 3 0 {name=l103 sig_type=std_logic lab=VDD}
N 480 760 510 760 {lab=VDD}
C {devices/lab_pin.sym} 510 760 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {IKRUM diode unit, same as a tail unit} 400 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 760 0 0 {name=M27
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
spiceprefix=X
}
N 740 790 740 820 {lab=VBK}
C {devices/lab_pin.sym} 740 820 1 0 {name=l105 sig_type=std_logic lab=VBK}
N 700 760 670 760 {lab=VBK}
C {devices/lab_pin.sym} 670 760 0 1 {name=l106 sig_type=std_logic lab=VBK}
N 740 730 740 700 {lab=VDD}
C {devices/lab_pin.sym} 740 700 3 0 {name=l107 sig_type=std_logic lab=VDD}
N 740 760 770 760 {lab=VDD}
C {devices/lab_pin.sym} 770 760 0 0 {name=l108 sig_type=std_logic lab=VDD}
T {IKRUM diode unit, same as a tail unit} 660 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 760 0 0 {name=M28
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
spiceprefix=X
}
N 1000 790 1000 820 {lab=VREF}
C {devices/lab_pin.sym} 1000 820 1 0 {name=l109 sig_type=std_logic lab=VREF}
N 960 760 930 760 {lab=VBP}
C {devices/lab_pin.sym} 930 760 0 1 {name=l110 sig_type=std_logic lab=VBP}
N 1000 730 1000 700 {lab=VDD}
C {devices/lab_pin.sym} 1000 700 3 0 {name=l111 sig_type=std_logic lab=VDD}
N 1000 760 1030 760 {lab=VDD}
C {devices/lab_pin.sym} 1030 760 0 0 {name=l112 sig_type=std_logic lab=VDD}
T {feeds VREF, L 8: a fraction of a unit keeps the branch cheap} 920 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1240 760 0 0 {name=M29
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
spiceprefix=X
}
N 1260 730 1260 700 {lab=VREF}
C {devices/lab_pin.sym} 1260 700 3 0 {name=l113 sig_type=std_logic lab=VREF}
N 1220 760 1190 760 {lab=VREF}
C {devices/lab_pin.sym} 1190 760 0 1 {name=l114 sig_type=std_logic lab=VREF}
N 1260 790 1260 820 {lab=VSS}
C {devices/lab_pin.sym} 1260 820 1 0 {name=l115 sig_type=std_logic lab=VSS}
N 1260 760 1290 760 {lab=VSS}
C {devices/lab_pin.sym} 1290 760 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {VREF diode, lvt W/L 2/1: 0.4 V baseline for the CSA} 1180 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 760 0 0 {name=M30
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
spiceprefix=X
}
N 1520 790 1520 820 {lab=VCM}
C {devices/lab_pin.sym} 1520 820 1 0 {name=l117 sig_type=std_logic lab=VCM}
N 1480 760 1450 760 {lab=VBP}
C {devices/lab_pin.sym} 1450 760 0 1 {name=l118 sig_type=std_logic lab=VBP}
N 1520 730 1520 700 {lab=VDD}
C {devices/lab_pin.sym} 1520 700 3 0 {name=l119 sig_type=std_logic lab=VDD}
N 1520 760 1550 760 {lab=VDD}
C {devices/lab_pin.sym} 1550 760 0 0 {name=l120 sig_type=std_logic lab=VDD}
T {feeds VCM, L 8: a fraction of a unit keeps the branch cheap} 1440 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 760 0 0 {name=M31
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
spiceprefix=X
}
N 1780 730 1780 700 {lab=VCM}
C {devices/lab_pin.sym} 1780 700 3 0 {name=l121 sig_type=std_logic lab=VCM}
N 1740 760 1710 760 {lab=VCM}
C {devices/lab_pin.sym} 1710 760 0 1 {name=l122 sig_type=std_logic lab=VCM}
N 1780 790 1780 820 {lab=VSS}
C {devices/lab_pin.sym} 1780 820 1 0 {name=l123 sig_type=std_logic lab=VSS}
N 1780 760 1810 760 {lab=VSS}
C {devices/lab_pin.sym} 1810 760 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {strong inversion: small corner spread} 1700 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 760 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2020 730 2020 700 {lab=VCM}
C {devices/lab_pin.sym} 2020 700 3 0 {name=l125 sig_type=std_logic lab=VCM}
N 2020 790 2020 820 {lab=VSS}
C {devices/lab_pin.sym} 2020 820 1 0 {name=l126 sig_type=std_logic lab=VSS}
T {VCM decoupling, one MIM unit} 2040 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 980 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 200 950 200 920 {lab=VCM}
C {devices/lab_pin.sym} 200 920 3 0 {name=l127 sig_type=std_logic lab=VCM}
N 200 1010 200 1040 {lab=VSS}
C {devices/lab_pin.sym} 200 1040 1 0 {name=l128 sig_type=std_logic lab=VSS}
T {VCM decoupling, one MIM unit} 220 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 980 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 460 950 460 920 {lab=VREF}
C {devices/lab_pin.sym} 460 920 3 0 {name=l129 sig_type=std_logic lab=VREF}
N 460 1010 460 1040 {lab=VSS}
C {devices/lab_pin.sym} 460 1040 1 0 {name=l130 sig_type=std_logic lab=VSS}
T {VREF filter, one MIM unit} 480 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 980 0 0 {name=C4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 720 950 720 920 {lab=VREF}
C {devices/lab_pin.sym} 720 920 3 0 {name=l131 sig_type=std_logic lab=VREF}
N 720 1010 720 1040 {lab=VSS}
C {devices/lab_pin.sym} 720 1040 1 0 {name=l132 sig_type=std_logic lab=VSS}
T {VREF filter, one MIM unit} 740 1045 0 0 0.2 0.2 {}
C {devices/capa.sym} 980 980 0 0 {name=C5
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 980 950 980 920 {lab=IREF}
C {devices/lab_pin.sym} 980 920 3 0 {name=l133 sig_type=std_logic lab=IREF}
N 980 1010 980 1040 {lab=VSS}
C {devices/lab_pin.sym} 980 1040 1 0 {name=l134 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1240 980 0 0 {name=C6
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1240 950 1240 920 {lab=VBN}
C {devices/lab_pin.sym} 1240 920 3 0 {name=l135 sig_type=std_logic lab=VBN}
N 1240 1010 1240 1040 {lab=VSS}
C {devices/lab_pin.sym} 1240 1040 1 0 {name=l136 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1500 980 0 0 {name=C7
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1500 950 1500 920 {lab=VBP}
C {devices/lab_pin.sym} 1500 920 3 0 {name=l137 sig_type=std_logic lab=VBP}
N 1500 1010 1500 1040 {lab=VSS}
C {devices/lab_pin.sym} 1500 1040 1 0 {name=l138 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1760 980 0 0 {name=C8
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1760 950 1760 920 {lab=VCN}
C {devices/lab_pin.sym} 1760 920 3 0 {name=l139 sig_type=std_logic lab=VCN}
N 1760 1010 1760 1040 {lab=VSS}
C {devices/lab_pin.sym} 1760 1040 1 0 {name=l140 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2020 980 0 0 {name=C9
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 2020 950 2020 920 {lab=VCP}
C {devices/lab_pin.sym} 2020 920 3 0 {name=l141 sig_type=std_logic lab=VCP}
N 2020 1010 2020 1040 {lab=VSS}
C {devices/lab_pin.sym} 2020 1040 1 0 {name=l142 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 1200 0 0 {name=C10
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 200 1170 200 1140 {lab=VCP_CAS}
C {devices/lab_pin.sym} 200 1140 3 0 {name=l143 sig_type=std_logic lab=VCP_CAS}
N 200 1230 200 1260 {lab=VSS}
C {devices/lab_pin.sym} 200 1260 1 0 {name=l144 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 460 1200 0 0 {name=C11
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 460 1170 460 1140 {lab=IPRE_CAS}
C {devices/lab_pin.sym} 460 1140 3 0 {name=l145 sig_type=std_logic lab=IPRE_CAS}
N 460 1230 460 1260 {lab=VSS}
C {devices/lab_pin.sym} 460 1260 1 0 {name=l146 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 1200 0 0 {name=C12
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 720 1170 720 1140 {lab=IOSC_CAS}
C {devices/lab_pin.sym} 720 1140 3 0 {name=l147 sig_type=std_logic lab=IOSC_CAS}
N 720 1230 720 1260 {lab=VSS}
C {devices/lab_pin.sym} 720 1260 1 0 {name=l148 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 980 1200 0 0 {name=C13
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 980 1170 980 1140 {lab=VBK}
C {devices/lab_pin.sym} 980 1140 3 0 {name=l149 sig_type=std_logic lab=VBK}
N 980 1230 980 1260 {lab=VSS}
C {devices/lab_pin.sym} 980 1260 1 0 {name=l150 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1240 1200 0 0 {name=C14
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
N 1240 1170 1240 1140 {lab=KS1}
C {devices/lab_pin.sym} 1240 1140 3 0 {name=l151 sig_type=std_logic lab=KS1}
N 1240 1230 1240 1260 {lab=VSS}
C {devices/lab_pin.sym} 1240 1260 1 0 {name=l152 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1500 1200 0 0 {name=C15
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
N 1500 1170 1500 1140 {lab=KS2}
C {devices/lab_pin.sym} 1500 1140 3 0 {name=l153 sig_type=std_logic lab=KS2}
N 1500 1230 1500 1260 {lab=VSS}
C {devices/lab_pin.sym} 1500 1260 1 0 {name=l154 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1760 1200 0 0 {name=C16
m=1
value=0.3f
footprint=1206
device="ceramic capacitor"}
N 1760 1170 1760 1140 {lab=KS3}
C {devices/lab_pin.sym} 1760 1140 3 0 {name=l155 sig_type=std_logic lab=KS3}
N 1760 1230 1760 1260 {lab=VSS}
C {devices/lab_pin.sym} 1760 1260 1 0 {name=l156 sig_type=std_logic lab=VSS}
T {Wire loads are estimates until layout: 1 fF on each bias net, 0.3 fF inside the IKRUM stack} 0 1120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1480 0 0 {name=M32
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
spiceprefix=X
}
N 220 1450 220 1420 {lab=VDD}
C {devices/lab_pin.sym} 220 1420 3 0 {name=l157 sig_type=std_logic lab=VDD}
N 180 1480 150 1480 {lab=VBP}
C {devices/lab_pin.sym} 150 1480 0 1 {name=l158 sig_type=std_logic lab=VBP}
N 220 1510 220 1540 {lab=IPRE_FCAS}
C {devices/lab_pin.sym} 220 1540 1 0 {name=l159 sig_type=std_logic lab=IPRE_FCAS}
N 220 1480 250 1480 {lab=VDD}
C {devices/lab_pin.sym} 250 1480 0 0 {name=l160 sig_type=std_logic lab=VDD}
T {fast IPRE unit, 0.5 uA, copies the master} 140 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1480 0 0 {name=M33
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
spiceprefix=X
}
N 480 1450 480 1420 {lab=VDD}
C {devices/lab_pin.sym} 480 1420 3 0 {name=l161 sig_type=std_logic lab=VDD}
N 440 1480 410 1480 {lab=VBP}
C {devices/lab_pin.sym} 410 1480 0 1 {name=l162 sig_type=std_logic lab=VBP}
N 480 1510 480 1540 {lab=IPRE_FCAS}
C {devices/lab_pin.sym} 480 1540 1 0 {name=l163 sig_type=std_logic lab=IPRE_FCAS}
N 480 1480 510 1480 {lab=VDD}
C {devices/lab_pin.sym} 510 1480 0 0 {name=l164 sig_type=std_logic lab=VDD}
T {fast IPRE unit, 0.5 uA, copies the master} 400 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1480 0 0 {name=M34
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
spiceprefix=X
}
N 740 1450 740 1420 {lab=VDD}
C {devices/lab_pin.sym} 740 1420 3 0 {name=l165 sig_type=std_logic lab=VDD}
N 700 1480 670 1480 {lab=VBP}
C {devices/lab_pin.sym} 670 1480 0 1 {name=l166 sig_type=std_logic lab=VBP}
N 740 1510 740 1540 {lab=IPRE_FCAS}
C {devices/lab_pin.sym} 740 1540 1 0 {name=l167 sig_type=std_logic lab=IPRE_FCAS}
N 740 1480 770 1480 {lab=VDD}
C {devices/lab_pin.sym} 770 1480 0 0 {name=l168 sig_type=std_logic lab=VDD}
T {fast IPRE unit, 0.5 uA, copies the master} 660 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 1480 0 0 {name=M35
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
spiceprefix=X
}
N 1000 1450 1000 1420 {lab=VDD}
C {devices/lab_pin.sym} 1000 1420 3 0 {name=l169 sig_type=std_logic lab=VDD}
N 960 1480 930 1480 {lab=VBP}
C {devices/lab_pin.sym} 930 1480 0 1 {name=l170 sig_type=std_logic lab=VBP}
N 1000 1510 1000 1540 {lab=IPRE_FCAS}
C {devices/lab_pin.sym} 1000 1540 1 0 {name=l171 sig_type=std_logic lab=IPRE_FCAS}
N 1000 1480 1030 1480 {lab=VDD}
C {devices/lab_pin.sym} 1030 1480 0 0 {name=l172 sig_type=std_logic lab=VDD}
T {fast IPRE unit, 0.5 uA, copies the master} 920 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 1480 0 0 {name=M36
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
spiceprefix=X
}
N 1260 1450 1260 1420 {lab=VDD}
C {devices/lab_pin.sym} 1260 1420 3 0 {name=l173 sig_type=std_logic lab=VDD}
N 1220 1480 1190 1480 {lab=VBP}
C {devices/lab_pin.sym} 1190 1480 0 1 {name=l174 sig_type=std_logic lab=VBP}
N 1260 1510 1260 1540 {lab=IPRE_FCAS}
C {devices/lab_pin.sym} 1260 1540 1 0 {name=l175 sig_type=std_logic lab=IPRE_FCAS}
N 1260 1480 1290 1480 {lab=VDD}
C {devices/lab_pin.sym} 1290 1480 0 0 {name=l176 sig_type=std_logic lab=VDD}
T {fast IPRE unit, 0.5 uA, copies the master} 1180 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1480 0 0 {name=M37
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
spiceprefix=X
}
N 1520 1450 1520 1420 {lab=VDD}
C {devices/lab_pin.sym} 1520 1420 3 0 {name=l177 sig_type=std_logic lab=VDD}
N 1480 1480 1450 1480 {lab=VBP}
C {devices/lab_pin.sym} 1450 1480 0 1 {name=l178 sig_type=std_logic lab=VBP}
N 1520 1510 1520 1540 {lab=IPRE_FCAS}
C {devices/lab_pin.sym} 1520 1540 1 0 {name=l179 sig_type=std_logic lab=IPRE_FCAS}
N 1520 1480 1550 1480 {lab=VDD}
C {devices/lab_pin.sym} 1550 1480 0 0 {name=l180 sig_type=std_logic lab=VDD}
T {fast IPRE unit, 0.5 uA, copies the master} 1440 1555 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1700 0 0 {name=M38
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
spiceprefix=X
}
N 220 1670 220 1640 {lab=IPRE_FCAS}
C {devices/lab_pin.sym} 220 1640 3 0 {name=l181 sig_type=std_logic lab=IPRE_FCAS}
N 180 1700 150 1700 {lab=VCP}
C {devices/lab_pin.sym} 150 1700 0 1 {name=l182 sig_type=std_logic lab=VCP}
N 220 1730 220 1760 {lab=IPRE_F}
C {devices/lab_pin.sym} 220 1760 1 0 {name=l183 sig_type=std_logic lab=IPRE_F}
N 220 1700 250 1700 {lab=VDD}
C {devices/lab_pin.sym} 250 1700 0 0 {name=l184 sig_type=std_logic lab=VDD}
T {fast IPRE cascode, as the slow one} 140 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1700 0 0 {name=M39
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
N 480 1670 480 1640 {lab=IPRE_F}
C {devices/lab_pin.sym} 480 1640 3 0 {name=l185 sig_type=std_logic lab=IPRE_F}
N 440 1700 410 1700 {lab=RANGE_N}
C {devices/lab_pin.sym} 410 1700 0 1 {name=l186 sig_type=std_logic lab=RANGE_N}
N 480 1730 480 1760 {lab=IPRE}
C {devices/lab_pin.sym} 480 1760 1 0 {name=l187 sig_type=std_logic lab=IPRE}
N 480 1700 510 1700 {lab=VDD}
C {devices/lab_pin.sym} 510 1700 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {fast-range switch, PMOS: an NMOS one barely turns on at ss with IPRE near 0.9 V} 400 1775 0 0 0.2 0.2 {}
C {devices/capa.sym} 720 1700 0 0 {name=C17
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 720 1670 720 1640 {lab=IPRE_FCAS}
C {devices/lab_pin.sym} 720 1640 3 0 {name=l189 sig_type=std_logic lab=IPRE_FCAS}
N 720 1730 720 1760 {lab=VSS}
C {devices/lab_pin.sym} 720 1760 1 0 {name=l190 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 980 1700 0 0 {name=M40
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
N 1000 1670 1000 1640 {lab=VDD}
C {devices/lab_pin.sym} 1000 1640 3 0 {name=l191 sig_type=std_logic lab=VDD}
N 960 1700 930 1700 {lab=RANGE}
C {devices/lab_pin.sym} 930 1700 0 1 {name=l192 sig_type=std_logic lab=RANGE}
N 1000 1730 1000 1760 {lab=RANGE_N}
C {devices/lab_pin.sym} 1000 1760 1 0 {name=l193 sig_type=std_logic lab=RANGE_N}
N 1000 1700 1030 1700 {lab=VDD}
C {devices/lab_pin.sym} 1030 1700 0 0 {name=l194 sig_type=std_logic lab=VDD}
T {RANGE inverter, minimum size: it drives one switch gate} 920 1775 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 1700 0 0 {name=M41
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
N 1260 1670 1260 1640 {lab=RANGE_N}
C {devices/lab_pin.sym} 1260 1640 3 0 {name=l195 sig_type=std_logic lab=RANGE_N}
N 1220 1700 1190 1700 {lab=RANGE}
C {devices/lab_pin.sym} 1190 1700 0 1 {name=l196 sig_type=std_logic lab=RANGE}
N 1260 1730 1260 1760 {lab=VSS}
C {devices/lab_pin.sym} 1260 1760 1 0 {name=l197 sig_type=std_logic lab=VSS}
N 1260 1700 1290 1700 {lab=VSS}
C {devices/lab_pin.sym} 1290 1700 0 0 {name=l198 sig_type=std_logic lab=VSS}
T {RANGE inverter, minimum size: it drives one switch gate} 1180 1775 0 0 0.2 0.2 {}
