v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-sensitive amplifier} 0 -200 0 0 0.4 0.4 {}
T {FB_CF and FB_KRUM are tied to CSA_OUT at the level above; the stability testbench breaks the loops there} 0 -160 0 0 0.4 0.4 {}
C {devices/ipin.sym} -100 100 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -100 140 0 0 {name=p2 lab=CSA_OUT}
C {devices/ipin.sym} -100 180 0 0 {name=p3 lab=RANGE}
C {devices/ipin.sym} -100 220 0 0 {name=p4 lab=VBP}
C {devices/ipin.sym} -100 260 0 0 {name=p5 lab=VCP}
C {devices/ipin.sym} -100 300 0 0 {name=p6 lab=VBN}
C {devices/ipin.sym} -100 340 0 0 {name=p7 lab=VCN}
C {devices/ipin.sym} -100 380 0 0 {name=p8 lab=VBK}
C {devices/ipin.sym} -100 420 0 0 {name=p9 lab=VREF}
C {devices/ipin.sym} -100 460 0 0 {name=p10 lab=FB_CF}
C {devices/ipin.sym} -100 500 0 0 {name=p11 lab=FB_KRUM}
C {devices/iopin.sym} -100 540 0 0 {name=p12 lab=VDD}
C {devices/iopin.sym} -100 580 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=M1
L=0.35
W=8
nf=2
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
N 220 70 220 40 {lab=FOLD}
C {devices/lab_pin.sym} 220 40 3 0 {name=l1 sig_type=std_logic lab=FOLD}
N 180 100 150 100 {lab=IN}
C {devices/lab_pin.sym} 150 100 0 1 {name=l2 sig_type=std_logic lab=IN}
N 220 130 220 160 {lab=VSS}
C {devices/lab_pin.sym} 220 160 1 0 {name=l3 sig_type=std_logic lab=VSS}
N 220 100 250 100 {lab=VSS}
C {devices/lab_pin.sym} 250 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {input device, W 8 um: near weak inversion at 4 uA, about 28 uA in the fast range} 140 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 100 0 0 {name=M2
L=2
W=1
nf=1
mult=9
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 480 130 480 160 {lab=FOLD}
C {devices/lab_pin.sym} 480 160 1 0 {name=l5 sig_type=std_logic lab=FOLD}
N 440 100 410 100 {lab=VBP_F}
C {devices/lab_pin.sym} 410 100 0 1 {name=l6 sig_type=std_logic lab=VBP_F}
N 480 70 480 40 {lab=VDD}
C {devices/lab_pin.sym} 480 40 3 0 {name=l7 sig_type=std_logic lab=VDD}
N 480 100 510 100 {lab=VDD}
C {devices/lab_pin.sym} 510 100 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {9 bias units, 4.5 uA: 4 uA input plus 0.5 uA output branch} 400 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 100 0 0 {name=M28
L=11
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
spiceprefix=X
}
N 740 130 740 160 {lab=VBP}
C {devices/lab_pin.sym} 740 160 1 0 {name=l9 sig_type=std_logic lab=VBP}
N 700 100 670 100 {lab=VSS}
C {devices/lab_pin.sym} 670 100 0 1 {name=l10 sig_type=std_logic lab=VSS}
N 740 70 740 40 {lab=VBP_F}
C {devices/lab_pin.sym} 740 40 3 0 {name=l11 sig_type=std_logic lab=VBP_F}
N 740 100 770 100 {lab=VBP}
C {devices/lab_pin.sym} 770 100 0 0 {name=l12 sig_type=std_logic lab=VBP}
T {MOS resistor, L 11 um: with the gates of all 64 bias units it keeps the filter settling time of 22 fast units} 660 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=M29
L=5
W=5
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
N 1000 130 1000 160 {lab=VDD}
C {devices/lab_pin.sym} 1000 160 1 0 {name=l13 sig_type=std_logic lab=VDD}
N 960 100 930 100 {lab=VBP_F}
C {devices/lab_pin.sym} 930 100 0 1 {name=l14 sig_type=std_logic lab=VBP_F}
N 1000 70 1000 40 {lab=VDD}
C {devices/lab_pin.sym} 1000 40 3 0 {name=l15 sig_type=std_logic lab=VDD}
N 1000 100 1030 100 {lab=VDD}
C {devices/lab_pin.sym} 1030 100 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {MOS capacitor, about 200 fF: filter capacitance beside the gates of the bias units} 920 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1240 100 0 0 {name=M3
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1260 130 1260 160 {lab=CSA_OUT}
C {devices/lab_pin.sym} 1260 160 1 0 {name=l17 sig_type=std_logic lab=CSA_OUT}
N 1220 100 1190 100 {lab=VCP}
C {devices/lab_pin.sym} 1190 100 0 1 {name=l18 sig_type=std_logic lab=VCP}
N 1260 70 1260 40 {lab=FOLD}
C {devices/lab_pin.sym} 1260 40 3 0 {name=l19 sig_type=std_logic lab=FOLD}
N 1260 100 1290 100 {lab=VDD}
C {devices/lab_pin.sym} 1290 100 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {lvt cascode, 0.5 uA: keeps FOLD low, so the bias units stay saturated at ss} 1180 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M4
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
model=nfet_01v8
spiceprefix=X
}
N 1520 70 1520 40 {lab=CSA_OUT}
C {devices/lab_pin.sym} 1520 40 3 0 {name=l21 sig_type=std_logic lab=CSA_OUT}
N 1480 100 1450 100 {lab=VCN}
C {devices/lab_pin.sym} 1450 100 0 1 {name=l22 sig_type=std_logic lab=VCN}
N 1520 130 1520 160 {lab=LOAD}
C {devices/lab_pin.sym} 1520 160 1 0 {name=l23 sig_type=std_logic lab=LOAD}
N 1520 100 1550 100 {lab=VSS}
C {devices/lab_pin.sym} 1550 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {load cascode, W 2 um: little drain capacitance on CSA_OUT} 1440 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 100 0 0 {name=M5
L=4
W=1
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1780 70 1780 40 {lab=LOAD}
C {devices/lab_pin.sym} 1780 40 3 0 {name=l25 sig_type=std_logic lab=LOAD}
N 1740 100 1710 100 {lab=VBN}
C {devices/lab_pin.sym} 1710 100 0 1 {name=l26 sig_type=std_logic lab=VBN}
N 1780 130 1780 160 {lab=VSS}
C {devices/lab_pin.sym} 1780 160 1 0 {name=l27 sig_type=std_logic lab=VSS}
N 1780 100 1810 100 {lab=VSS}
C {devices/lab_pin.sym} 1810 100 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {load, 2 bias units, 0.5 uA, long L for output resistance} 1700 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 100 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2020 70 2020 40 {lab=IN}
C {devices/lab_pin.sym} 2020 40 3 0 {name=l29 sig_type=std_logic lab=IN}
N 2020 130 2020 160 {lab=CF_MID}
C {devices/lab_pin.sym} 2020 160 1 0 {name=l30 sig_type=std_logic lab=CF_MID}
T {Cf upper unit, top plate on IN: in series Cf is half a unit} 2040 165 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 320 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 200 290 200 260 {lab=CF_MID}
C {devices/lab_pin.sym} 200 260 3 0 {name=l31 sig_type=std_logic lab=CF_MID}
N 200 350 200 380 {lab=FB_CF}
C {devices/lab_pin.sym} 200 380 1 0 {name=l32 sig_type=std_logic lab=FB_CF}
T {Cf lower unit, one MIM unit: ratios with Cth, CAC and Cinj hold} 220 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 320 0 0 {name=M27
L=0.5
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
N 480 290 480 260 {lab=CF_MID}
C {devices/lab_pin.sym} 480 260 3 0 {name=l33 sig_type=std_logic lab=CF_MID}
N 440 320 410 320 {lab=VSS}
C {devices/lab_pin.sym} 410 320 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 480 350 480 380 {lab=VSS}
C {devices/lab_pin.sym} 480 380 1 0 {name=l35 sig_type=std_logic lab=VSS}
N 480 320 510 320 {lab=VSS}
C {devices/lab_pin.sym} 510 320 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {off device, minimum size: its junction gives the floating Cf node a DC level} 400 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 320 0 0 {name=M30
L=19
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
N 740 350 740 380 {lab=KRUM_U0}
C {devices/lab_pin.sym} 740 380 1 0 {name=l37 sig_type=std_logic lab=KRUM_U0}
N 700 320 670 320 {lab=VBK}
C {devices/lab_pin.sym} 670 320 0 1 {name=l38 sig_type=std_logic lab=VBK}
N 740 290 740 260 {lab=VDD}
C {devices/lab_pin.sym} 740 260 3 0 {name=l39 sig_type=std_logic lab=VDD}
N 740 320 770 320 {lab=VDD}
C {devices/lab_pin.sym} 770 320 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {IKRUM unit, 15 nA, L trimmed for the stack current} 660 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 320 0 0 {name=M31
L=0.5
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
N 1000 350 1000 380 {lab=KRUM_CAS}
C {devices/lab_pin.sym} 1000 380 1 0 {name=l41 sig_type=std_logic lab=KRUM_CAS}
N 960 320 930 320 {lab=VSS}
C {devices/lab_pin.sym} 930 320 0 1 {name=l42 sig_type=std_logic lab=VSS}
N 1000 290 1000 260 {lab=KRUM_U0}
C {devices/lab_pin.sym} 1000 260 3 0 {name=l43 sig_type=std_logic lab=KRUM_U0}
N 1000 320 1030 320 {lab=VDD}
C {devices/lab_pin.sym} 1030 320 0 0 {name=l44 sig_type=std_logic lab=VDD}
T {always on, minimum size: matches the range switches} 920 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 320 0 0 {name=M32
L=19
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
N 1260 350 1260 380 {lab=KRUM_U1}
C {devices/lab_pin.sym} 1260 380 1 0 {name=l45 sig_type=std_logic lab=KRUM_U1}
N 1220 320 1190 320 {lab=VBK}
C {devices/lab_pin.sym} 1190 320 0 1 {name=l46 sig_type=std_logic lab=VBK}
N 1260 290 1260 260 {lab=VDD}
C {devices/lab_pin.sym} 1260 260 3 0 {name=l47 sig_type=std_logic lab=VDD}
N 1260 320 1290 320 {lab=VDD}
C {devices/lab_pin.sym} 1290 320 0 0 {name=l48 sig_type=std_logic lab=VDD}
T {IKRUM unit, L 19 um for matching and 15 nA} 1180 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 320 0 0 {name=M33
L=0.5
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
N 1520 350 1520 380 {lab=KRUM_CAS}
C {devices/lab_pin.sym} 1520 380 1 0 {name=l49 sig_type=std_logic lab=KRUM_CAS}
N 1480 320 1450 320 {lab=RANGE_N}
C {devices/lab_pin.sym} 1450 320 0 1 {name=l50 sig_type=std_logic lab=RANGE_N}
N 1520 290 1520 260 {lab=KRUM_U1}
C {devices/lab_pin.sym} 1520 260 3 0 {name=l51 sig_type=std_logic lab=KRUM_U1}
N 1520 320 1550 320 {lab=VDD}
C {devices/lab_pin.sym} 1550 320 0 0 {name=l52 sig_type=std_logic lab=VDD}
T {RANGE switch, minimum size: carries one 15 nA unit} 1440 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 320 0 0 {name=M34
L=19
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
N 1780 350 1780 380 {lab=KRUM_U2}
C {devices/lab_pin.sym} 1780 380 1 0 {name=l53 sig_type=std_logic lab=KRUM_U2}
N 1740 320 1710 320 {lab=VBK}
C {devices/lab_pin.sym} 1710 320 0 1 {name=l54 sig_type=std_logic lab=VBK}
N 1780 290 1780 260 {lab=VDD}
C {devices/lab_pin.sym} 1780 260 3 0 {name=l55 sig_type=std_logic lab=VDD}
N 1780 320 1810 320 {lab=VDD}
C {devices/lab_pin.sym} 1810 320 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {IKRUM unit, L 19 um for matching and 15 nA} 1700 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 320 0 0 {name=M35
L=0.5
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
N 2040 350 2040 380 {lab=KRUM_CAS}
C {devices/lab_pin.sym} 2040 380 1 0 {name=l57 sig_type=std_logic lab=KRUM_CAS}
N 2000 320 1970 320 {lab=RANGE_N}
C {devices/lab_pin.sym} 1970 320 0 1 {name=l58 sig_type=std_logic lab=RANGE_N}
N 2040 290 2040 260 {lab=KRUM_U2}
C {devices/lab_pin.sym} 2040 260 3 0 {name=l59 sig_type=std_logic lab=KRUM_U2}
N 2040 320 2070 320 {lab=VDD}
C {devices/lab_pin.sym} 2070 320 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {RANGE switch, minimum size: carries one 15 nA unit} 1960 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 540 0 0 {name=M36
L=19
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
N 220 570 220 600 {lab=KRUM_U3}
C {devices/lab_pin.sym} 220 600 1 0 {name=l61 sig_type=std_logic lab=KRUM_U3}
N 180 540 150 540 {lab=VBK}
C {devices/lab_pin.sym} 150 540 0 1 {name=l62 sig_type=std_logic lab=VBK}
N 220 510 220 480 {lab=VDD}
C {devices/lab_pin.sym} 220 480 3 0 {name=l63 sig_type=std_logic lab=VDD}
N 220 540 250 540 {lab=VDD}
C {devices/lab_pin.sym} 250 540 0 0 {name=l64 sig_type=std_logic lab=VDD}
T {IKRUM unit, L 19 um for matching and 15 nA} 140 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 540 0 0 {name=M37
L=0.5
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
N 480 570 480 600 {lab=KRUM_CAS}
C {devices/lab_pin.sym} 480 600 1 0 {name=l65 sig_type=std_logic lab=KRUM_CAS}
N 440 540 410 540 {lab=RANGE_N}
C {devices/lab_pin.sym} 410 540 0 1 {name=l66 sig_type=std_logic lab=RANGE_N}
N 480 510 480 480 {lab=KRUM_U3}
C {devices/lab_pin.sym} 480 480 3 0 {name=l67 sig_type=std_logic lab=KRUM_U3}
N 480 540 510 540 {lab=VDD}
C {devices/lab_pin.sym} 510 540 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {RANGE switch, minimum size: carries one 15 nA unit} 400 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 540 0 0 {name=M38
L=0.5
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
N 740 570 740 600 {lab=RANGE_N}
C {devices/lab_pin.sym} 740 600 1 0 {name=l69 sig_type=std_logic lab=RANGE_N}
N 700 540 670 540 {lab=RANGE}
C {devices/lab_pin.sym} 670 540 0 1 {name=l70 sig_type=std_logic lab=RANGE}
N 740 510 740 480 {lab=VDD}
C {devices/lab_pin.sym} 740 480 3 0 {name=l71 sig_type=std_logic lab=VDD}
N 740 540 770 540 {lab=VDD}
C {devices/lab_pin.sym} 770 540 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {RANGE inverter, minimum size: static} 660 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 540 0 0 {name=M39
L=0.5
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
N 1000 510 1000 480 {lab=RANGE_N}
C {devices/lab_pin.sym} 1000 480 3 0 {name=l73 sig_type=std_logic lab=RANGE_N}
N 960 540 930 540 {lab=RANGE}
C {devices/lab_pin.sym} 930 540 0 1 {name=l74 sig_type=std_logic lab=RANGE}
N 1000 570 1000 600 {lab=VSS}
C {devices/lab_pin.sym} 1000 600 1 0 {name=l75 sig_type=std_logic lab=VSS}
N 1000 540 1030 540 {lab=VSS}
C {devices/lab_pin.sym} 1030 540 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {RANGE inverter, minimum size: static} 920 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 540 0 0 {name=M7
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
model=pfet_01v8
spiceprefix=X
}
N 1260 570 1260 600 {lab=KRUM_TAIL}
C {devices/lab_pin.sym} 1260 600 1 0 {name=l77 sig_type=std_logic lab=KRUM_TAIL}
N 1220 540 1190 540 {lab=VCP}
C {devices/lab_pin.sym} 1190 540 0 1 {name=l78 sig_type=std_logic lab=VCP}
N 1260 510 1260 480 {lab=KRUM_CAS}
C {devices/lab_pin.sym} 1260 480 3 0 {name=l79 sig_type=std_logic lab=KRUM_CAS}
N 1260 540 1290 540 {lab=VDD}
C {devices/lab_pin.sym} 1290 540 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {tail cascode, L 1 um: isolates the unit and switch drains from the tail node} 1180 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 540 0 0 {name=M8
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1520 570 1520 600 {lab=IN}
C {devices/lab_pin.sym} 1520 600 1 0 {name=l81 sig_type=std_logic lab=IN}
N 1480 540 1450 540 {lab=VREF}
C {devices/lab_pin.sym} 1450 540 0 1 {name=l82 sig_type=std_logic lab=VREF}
N 1520 510 1520 480 {lab=KRUM_TAIL}
C {devices/lab_pin.sym} 1520 480 3 0 {name=l83 sig_type=std_logic lab=KRUM_TAIL}
N 1520 540 1550 540 {lab=KRUM_TAIL}
C {devices/lab_pin.sym} 1550 540 0 0 {name=l84 sig_type=std_logic lab=KRUM_TAIL}
T {Krummenacher pair, lvt W/L 0.42/1: tail pole above the fast crossover, headroom over IN} 1440 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 540 0 0 {name=M9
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
model=pfet_01v8_lvt
spiceprefix=X
}
N 1780 570 1780 600 {lab=COMP}
C {devices/lab_pin.sym} 1780 600 1 0 {name=l85 sig_type=std_logic lab=COMP}
N 1740 540 1710 540 {lab=FB_KRUM}
C {devices/lab_pin.sym} 1710 540 0 1 {name=l86 sig_type=std_logic lab=FB_KRUM}
N 1780 510 1780 480 {lab=KRUM_TAIL}
C {devices/lab_pin.sym} 1780 480 3 0 {name=l87 sig_type=std_logic lab=KRUM_TAIL}
N 1780 540 1810 540 {lab=KRUM_TAIL}
C {devices/lab_pin.sym} 1810 540 0 0 {name=l88 sig_type=std_logic lab=KRUM_TAIL}
T {matches M8, short: little load on CSA_OUT, headroom over COMP} 1700 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 540 0 0 {name=M10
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
model=nfet_01v8
spiceprefix=X
}
N 2040 510 2040 480 {lab=COMP_D0}
C {devices/lab_pin.sym} 2040 480 3 0 {name=l89 sig_type=std_logic lab=COMP_D0}
N 2000 540 1970 540 {lab=COMP}
C {devices/lab_pin.sym} 1970 540 0 1 {name=l90 sig_type=std_logic lab=COMP}
N 2040 570 2040 600 {lab=VSS}
C {devices/lab_pin.sym} 2040 600 1 0 {name=l91 sig_type=std_logic lab=VSS}
N 2040 540 2070 540 {lab=VSS}
C {devices/lab_pin.sym} 2070 540 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {compensation diode unit, long L: weak inversion at 7.5 nA} 1960 615 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 760 0 0 {name=M11
L=0.5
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
N 220 730 220 700 {lab=COMP}
C {devices/lab_pin.sym} 220 700 3 0 {name=l93 sig_type=std_logic lab=COMP}
N 180 760 150 760 {lab=VDD}
C {devices/lab_pin.sym} 150 760 0 1 {name=l94 sig_type=std_logic lab=VDD}
N 220 790 220 820 {lab=COMP_D0}
C {devices/lab_pin.sym} 220 820 1 0 {name=l95 sig_type=std_logic lab=COMP_D0}
N 220 760 250 760 {lab=VSS}
C {devices/lab_pin.sym} 250 760 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {always on, minimum size: matches the range switches} 140 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 760 0 0 {name=M12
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
model=nfet_01v8
spiceprefix=X
}
N 480 730 480 700 {lab=COMP_M0}
C {devices/lab_pin.sym} 480 700 3 0 {name=l97 sig_type=std_logic lab=COMP_M0}
N 440 760 410 760 {lab=COMP}
C {devices/lab_pin.sym} 410 760 0 1 {name=l98 sig_type=std_logic lab=COMP}
N 480 790 480 820 {lab=VSS}
C {devices/lab_pin.sym} 480 820 1 0 {name=l99 sig_type=std_logic lab=VSS}
N 480 760 510 760 {lab=VSS}
C {devices/lab_pin.sym} 510 760 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {compensation mirror unit, matches the diode unit} 400 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 760 0 0 {name=M13
L=0.5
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
N 740 730 740 700 {lab=IN}
C {devices/lab_pin.sym} 740 700 3 0 {name=l101 sig_type=std_logic lab=IN}
N 700 760 670 760 {lab=VDD}
C {devices/lab_pin.sym} 670 760 0 1 {name=l102 sig_type=std_logic lab=VDD}
N 740 790 740 820 {lab=COMP_M0}
C {devices/lab_pin.sym} 740 820 1 0 {name=l103 sig_type=std_logic lab=COMP_M0}
N 740 760 770 760 {lab=VSS}
C {devices/lab_pin.sym} 770 760 0 0 {name=l104 sig_type=std_logic lab=VSS}
T {always on, minimum size: matches the range switches} 660 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 760 0 0 {name=M14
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
model=nfet_01v8
spiceprefix=X
}
N 1000 730 1000 700 {lab=COMP_D1}
C {devices/lab_pin.sym} 1000 700 3 0 {name=l105 sig_type=std_logic lab=COMP_D1}
N 960 760 930 760 {lab=COMP}
C {devices/lab_pin.sym} 930 760 0 1 {name=l106 sig_type=std_logic lab=COMP}
N 1000 790 1000 820 {lab=VSS}
C {devices/lab_pin.sym} 1000 820 1 0 {name=l107 sig_type=std_logic lab=VSS}
N 1000 760 1030 760 {lab=VSS}
C {devices/lab_pin.sym} 1030 760 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {compensation diode unit, long L: weak inversion at 7.5 nA} 920 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 760 0 0 {name=M15
L=0.5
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
N 1260 730 1260 700 {lab=COMP}
C {devices/lab_pin.sym} 1260 700 3 0 {name=l109 sig_type=std_logic lab=COMP}
N 1220 760 1190 760 {lab=RANGE}
C {devices/lab_pin.sym} 1190 760 0 1 {name=l110 sig_type=std_logic lab=RANGE}
N 1260 790 1260 820 {lab=COMP_D1}
C {devices/lab_pin.sym} 1260 820 1 0 {name=l111 sig_type=std_logic lab=COMP_D1}
N 1260 760 1290 760 {lab=VSS}
C {devices/lab_pin.sym} 1290 760 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {RANGE switch, minimum size: carries one 7.5 nA unit} 1180 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 760 0 0 {name=M16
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
model=nfet_01v8
spiceprefix=X
}
N 1520 730 1520 700 {lab=COMP_M1}
C {devices/lab_pin.sym} 1520 700 3 0 {name=l113 sig_type=std_logic lab=COMP_M1}
N 1480 760 1450 760 {lab=COMP}
C {devices/lab_pin.sym} 1450 760 0 1 {name=l114 sig_type=std_logic lab=COMP}
N 1520 790 1520 820 {lab=VSS}
C {devices/lab_pin.sym} 1520 820 1 0 {name=l115 sig_type=std_logic lab=VSS}
N 1520 760 1550 760 {lab=VSS}
C {devices/lab_pin.sym} 1550 760 0 0 {name=l116 sig_type=std_logic lab=VSS}
T {compensation mirror unit, matches the diode unit} 1440 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 760 0 0 {name=M17
L=0.5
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
N 1780 730 1780 700 {lab=IN}
C {devices/lab_pin.sym} 1780 700 3 0 {name=l117 sig_type=std_logic lab=IN}
N 1740 760 1710 760 {lab=RANGE}
C {devices/lab_pin.sym} 1710 760 0 1 {name=l118 sig_type=std_logic lab=RANGE}
N 1780 790 1780 820 {lab=COMP_M1}
C {devices/lab_pin.sym} 1780 820 1 0 {name=l119 sig_type=std_logic lab=COMP_M1}
N 1780 760 1810 760 {lab=VSS}
C {devices/lab_pin.sym} 1810 760 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {RANGE switch, small: little charge on IN} 1700 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2020 760 0 0 {name=M18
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
model=nfet_01v8
spiceprefix=X
}
N 2040 730 2040 700 {lab=COMP_D2}
C {devices/lab_pin.sym} 2040 700 3 0 {name=l121 sig_type=std_logic lab=COMP_D2}
N 2000 760 1970 760 {lab=COMP}
C {devices/lab_pin.sym} 1970 760 0 1 {name=l122 sig_type=std_logic lab=COMP}
N 2040 790 2040 820 {lab=VSS}
C {devices/lab_pin.sym} 2040 820 1 0 {name=l123 sig_type=std_logic lab=VSS}
N 2040 760 2070 760 {lab=VSS}
C {devices/lab_pin.sym} 2070 760 0 0 {name=l124 sig_type=std_logic lab=VSS}
T {compensation diode unit, long L: weak inversion at 7.5 nA} 1960 835 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 980 0 0 {name=M19
L=0.5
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
N 220 950 220 920 {lab=COMP}
C {devices/lab_pin.sym} 220 920 3 0 {name=l125 sig_type=std_logic lab=COMP}
N 180 980 150 980 {lab=RANGE}
C {devices/lab_pin.sym} 150 980 0 1 {name=l126 sig_type=std_logic lab=RANGE}
N 220 1010 220 1040 {lab=COMP_D2}
C {devices/lab_pin.sym} 220 1040 1 0 {name=l127 sig_type=std_logic lab=COMP_D2}
N 220 980 250 980 {lab=VSS}
C {devices/lab_pin.sym} 250 980 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {RANGE switch, minimum size: carries one 7.5 nA unit} 140 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 980 0 0 {name=M20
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
model=nfet_01v8
spiceprefix=X
}
N 480 950 480 920 {lab=COMP_M2}
C {devices/lab_pin.sym} 480 920 3 0 {name=l129 sig_type=std_logic lab=COMP_M2}
N 440 980 410 980 {lab=COMP}
C {devices/lab_pin.sym} 410 980 0 1 {name=l130 sig_type=std_logic lab=COMP}
N 480 1010 480 1040 {lab=VSS}
C {devices/lab_pin.sym} 480 1040 1 0 {name=l131 sig_type=std_logic lab=VSS}
N 480 980 510 980 {lab=VSS}
C {devices/lab_pin.sym} 510 980 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {compensation mirror unit, matches the diode unit} 400 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 980 0 0 {name=M21
L=0.5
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
N 740 950 740 920 {lab=IN}
C {devices/lab_pin.sym} 740 920 3 0 {name=l133 sig_type=std_logic lab=IN}
N 700 980 670 980 {lab=RANGE}
C {devices/lab_pin.sym} 670 980 0 1 {name=l134 sig_type=std_logic lab=RANGE}
N 740 1010 740 1040 {lab=COMP_M2}
C {devices/lab_pin.sym} 740 1040 1 0 {name=l135 sig_type=std_logic lab=COMP_M2}
N 740 980 770 980 {lab=VSS}
C {devices/lab_pin.sym} 770 980 0 0 {name=l136 sig_type=std_logic lab=VSS}
T {RANGE switch, small: little charge on IN} 660 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 980 0 0 {name=M22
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
model=nfet_01v8
spiceprefix=X
}
N 1000 950 1000 920 {lab=COMP_D3}
C {devices/lab_pin.sym} 1000 920 3 0 {name=l137 sig_type=std_logic lab=COMP_D3}
N 960 980 930 980 {lab=COMP}
C {devices/lab_pin.sym} 930 980 0 1 {name=l138 sig_type=std_logic lab=COMP}
N 1000 1010 1000 1040 {lab=VSS}
C {devices/lab_pin.sym} 1000 1040 1 0 {name=l139 sig_type=std_logic lab=VSS}
N 1000 980 1030 980 {lab=VSS}
C {devices/lab_pin.sym} 1030 980 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {compensation diode unit, long L: weak inversion at 7.5 nA} 920 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 980 0 0 {name=M23
L=0.5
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
N 1260 950 1260 920 {lab=COMP}
C {devices/lab_pin.sym} 1260 920 3 0 {name=l141 sig_type=std_logic lab=COMP}
N 1220 980 1190 980 {lab=RANGE}
C {devices/lab_pin.sym} 1190 980 0 1 {name=l142 sig_type=std_logic lab=RANGE}
N 1260 1010 1260 1040 {lab=COMP_D3}
C {devices/lab_pin.sym} 1260 1040 1 0 {name=l143 sig_type=std_logic lab=COMP_D3}
N 1260 980 1290 980 {lab=VSS}
C {devices/lab_pin.sym} 1290 980 0 0 {name=l144 sig_type=std_logic lab=VSS}
T {RANGE switch, minimum size: carries one 7.5 nA unit} 1180 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 980 0 0 {name=M24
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
model=nfet_01v8
spiceprefix=X
}
N 1520 950 1520 920 {lab=COMP_M3}
C {devices/lab_pin.sym} 1520 920 3 0 {name=l145 sig_type=std_logic lab=COMP_M3}
N 1480 980 1450 980 {lab=COMP}
C {devices/lab_pin.sym} 1450 980 0 1 {name=l146 sig_type=std_logic lab=COMP}
N 1520 1010 1520 1040 {lab=VSS}
C {devices/lab_pin.sym} 1520 1040 1 0 {name=l147 sig_type=std_logic lab=VSS}
N 1520 980 1550 980 {lab=VSS}
C {devices/lab_pin.sym} 1550 980 0 0 {name=l148 sig_type=std_logic lab=VSS}
T {compensation mirror unit, matches the diode unit} 1440 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 980 0 0 {name=M25
L=0.5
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
N 1780 950 1780 920 {lab=IN}
C {devices/lab_pin.sym} 1780 920 3 0 {name=l149 sig_type=std_logic lab=IN}
N 1740 980 1710 980 {lab=RANGE}
C {devices/lab_pin.sym} 1710 980 0 1 {name=l150 sig_type=std_logic lab=RANGE}
N 1780 1010 1780 1040 {lab=COMP_M3}
C {devices/lab_pin.sym} 1780 1040 1 0 {name=l151 sig_type=std_logic lab=COMP_M3}
N 1780 980 1810 980 {lab=VSS}
C {devices/lab_pin.sym} 1810 980 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {RANGE switch, small: little charge on IN} 1700 1055 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2020 980 0 0 {name=M26
L=6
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
N 2040 1010 2040 1040 {lab=VSS}
C {devices/lab_pin.sym} 2040 1040 1 0 {name=l153 sig_type=std_logic lab=VSS}
N 2000 980 1970 980 {lab=COMP}
C {devices/lab_pin.sym} 1970 980 0 1 {name=l154 sig_type=std_logic lab=COMP}
N 2040 950 2040 920 {lab=VSS}
C {devices/lab_pin.sym} 2040 920 3 0 {name=l155 sig_type=std_logic lab=VSS}
N 2040 980 2070 980 {lab=VSS}
C {devices/lab_pin.sym} 2070 980 0 0 {name=l156 sig_type=std_logic lab=VSS}
T {MOS capacitor, 6 x 6 um: keeps COMP quiet at the loop crossover} 1960 1055 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1200 0 0 {name=C3
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 200 1170 200 1140 {lab=IN}
C {devices/lab_pin.sym} 200 1140 3 0 {name=l157 sig_type=std_logic lab=IN}
N 200 1230 200 1260 {lab=VSS}
C {devices/lab_pin.sym} 200 1260 1 0 {name=l158 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 460 1200 0 0 {name=C4
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 460 1170 460 1140 {lab=CSA_OUT}
C {devices/lab_pin.sym} 460 1140 3 0 {name=l159 sig_type=std_logic lab=CSA_OUT}
N 460 1230 460 1260 {lab=VSS}
C {devices/lab_pin.sym} 460 1260 1 0 {name=l160 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 1200 0 0 {name=C5
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 720 1170 720 1140 {lab=FOLD}
C {devices/lab_pin.sym} 720 1140 3 0 {name=l161 sig_type=std_logic lab=FOLD}
N 720 1230 720 1260 {lab=VSS}
C {devices/lab_pin.sym} 720 1260 1 0 {name=l162 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 980 1200 0 0 {name=C6
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 980 1170 980 1140 {lab=VBP_F}
C {devices/lab_pin.sym} 980 1140 3 0 {name=l163 sig_type=std_logic lab=VBP_F}
N 980 1230 980 1260 {lab=VSS}
C {devices/lab_pin.sym} 980 1260 1 0 {name=l164 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1240 1200 0 0 {name=C7
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1240 1170 1240 1140 {lab=LOAD}
C {devices/lab_pin.sym} 1240 1140 3 0 {name=l165 sig_type=std_logic lab=LOAD}
N 1240 1230 1240 1260 {lab=VSS}
C {devices/lab_pin.sym} 1240 1260 1 0 {name=l166 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1500 1200 0 0 {name=C8
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1500 1170 1500 1140 {lab=CF_MID}
C {devices/lab_pin.sym} 1500 1140 3 0 {name=l167 sig_type=std_logic lab=CF_MID}
N 1500 1230 1500 1260 {lab=VSS}
C {devices/lab_pin.sym} 1500 1260 1 0 {name=l168 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1760 1200 0 0 {name=C9
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1760 1170 1760 1140 {lab=KRUM_CAS}
C {devices/lab_pin.sym} 1760 1140 3 0 {name=l169 sig_type=std_logic lab=KRUM_CAS}
N 1760 1230 1760 1260 {lab=VSS}
C {devices/lab_pin.sym} 1760 1260 1 0 {name=l170 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2020 1200 0 0 {name=C10
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 2020 1170 2020 1140 {lab=KRUM_TAIL}
C {devices/lab_pin.sym} 2020 1140 3 0 {name=l171 sig_type=std_logic lab=KRUM_TAIL}
N 2020 1230 2020 1260 {lab=VSS}
C {devices/lab_pin.sym} 2020 1260 1 0 {name=l172 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 1420 0 0 {name=C11
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 200 1390 200 1360 {lab=COMP}
C {devices/lab_pin.sym} 200 1360 3 0 {name=l173 sig_type=std_logic lab=COMP}
N 200 1450 200 1480 {lab=VSS}
C {devices/lab_pin.sym} 200 1480 1 0 {name=l174 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 460 1420 0 0 {name=C12
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
N 460 1390 460 1360 {lab=COMP_D0}
C {devices/lab_pin.sym} 460 1360 3 0 {name=l175 sig_type=std_logic lab=COMP_D0}
N 460 1450 460 1480 {lab=VSS}
C {devices/lab_pin.sym} 460 1480 1 0 {name=l176 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 1420 0 0 {name=C13
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
N 720 1390 720 1360 {lab=COMP_D1}
C {devices/lab_pin.sym} 720 1360 3 0 {name=l177 sig_type=std_logic lab=COMP_D1}
N 720 1450 720 1480 {lab=VSS}
C {devices/lab_pin.sym} 720 1480 1 0 {name=l178 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 980 1420 0 0 {name=C14
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
N 980 1390 980 1360 {lab=COMP_D2}
C {devices/lab_pin.sym} 980 1360 3 0 {name=l179 sig_type=std_logic lab=COMP_D2}
N 980 1450 980 1480 {lab=VSS}
C {devices/lab_pin.sym} 980 1480 1 0 {name=l180 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1240 1420 0 0 {name=C15
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
N 1240 1390 1240 1360 {lab=COMP_D3}
C {devices/lab_pin.sym} 1240 1360 3 0 {name=l181 sig_type=std_logic lab=COMP_D3}
N 1240 1450 1240 1480 {lab=VSS}
C {devices/lab_pin.sym} 1240 1480 1 0 {name=l182 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1500 1420 0 0 {name=C16
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
N 1500 1390 1500 1360 {lab=COMP_M0}
C {devices/lab_pin.sym} 1500 1360 3 0 {name=l183 sig_type=std_logic lab=COMP_M0}
N 1500 1450 1500 1480 {lab=VSS}
C {devices/lab_pin.sym} 1500 1480 1 0 {name=l184 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1760 1420 0 0 {name=C17
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
N 1760 1390 1760 1360 {lab=COMP_M1}
C {devices/lab_pin.sym} 1760 1360 3 0 {name=l185 sig_type=std_logic lab=COMP_M1}
N 1760 1450 1760 1480 {lab=VSS}
C {devices/lab_pin.sym} 1760 1480 1 0 {name=l186 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 2020 1420 0 0 {name=C18
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
N 2020 1390 2020 1360 {lab=COMP_M2}
C {devices/lab_pin.sym} 2020 1360 3 0 {name=l187 sig_type=std_logic lab=COMP_M2}
N 2020 1450 2020 1480 {lab=VSS}
C {devices/lab_pin.sym} 2020 1480 1 0 {name=l188 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 200 1640 0 0 {name=C19
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
N 200 1610 200 1580 {lab=COMP_M3}
C {devices/lab_pin.sym} 200 1580 3 0 {name=l189 sig_type=std_logic lab=COMP_M3}
N 200 1670 200 1700 {lab=VSS}
C {devices/lab_pin.sym} 200 1700 1 0 {name=l190 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 460 1640 0 0 {name=C20
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
N 460 1610 460 1580 {lab=KRUM_U0}
C {devices/lab_pin.sym} 460 1580 3 0 {name=l191 sig_type=std_logic lab=KRUM_U0}
N 460 1670 460 1700 {lab=VSS}
C {devices/lab_pin.sym} 460 1700 1 0 {name=l192 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 720 1640 0 0 {name=C21
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
N 720 1610 720 1580 {lab=KRUM_U1}
C {devices/lab_pin.sym} 720 1580 3 0 {name=l193 sig_type=std_logic lab=KRUM_U1}
N 720 1670 720 1700 {lab=VSS}
C {devices/lab_pin.sym} 720 1700 1 0 {name=l194 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 980 1640 0 0 {name=C22
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
N 980 1610 980 1580 {lab=KRUM_U2}
C {devices/lab_pin.sym} 980 1580 3 0 {name=l195 sig_type=std_logic lab=KRUM_U2}
N 980 1670 980 1700 {lab=VSS}
C {devices/lab_pin.sym} 980 1700 1 0 {name=l196 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1240 1640 0 0 {name=C23
m=1
value=0.5f
footprint=1206
device="ceramic capacitor"}
N 1240 1610 1240 1580 {lab=KRUM_U3}
C {devices/lab_pin.sym} 1240 1580 3 0 {name=l197 sig_type=std_logic lab=KRUM_U3}
N 1240 1670 1240 1700 {lab=VSS}
C {devices/lab_pin.sym} 1240 1700 1 0 {name=l198 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1500 1640 0 0 {name=C24
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1500 1610 1500 1580 {lab=RANGE_N}
C {devices/lab_pin.sym} 1500 1580 3 0 {name=l199 sig_type=std_logic lab=RANGE_N}
N 1500 1670 1500 1700 {lab=VSS}
C {devices/lab_pin.sym} 1500 1700 1 0 {name=l200 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 1760 1640 0 0 {name=C25
m=1
value=0.9f
footprint=1206
device="ceramic capacitor"}
N 1760 1610 1760 1580 {lab=CF_MID}
C {devices/lab_pin.sym} 1760 1580 3 0 {name=l201 sig_type=std_logic lab=CF_MID}
N 1760 1670 1760 1700 {lab=VSS}
C {devices/lab_pin.sym} 1760 1700 1 0 {name=l202 sig_type=std_logic lab=VSS}
T {bottom plate, 10% of a unit} 1780 1705 0 0 0.2 0.2 {}
C {devices/capa.sym} 2020 1640 0 0 {name=C26
m=1
value=0.9f
footprint=1206
device="ceramic capacitor"}
N 2020 1610 2020 1580 {lab=FB_CF}
C {devices/lab_pin.sym} 2020 1580 3 0 {name=l203 sig_type=std_logic lab=FB_CF}
N 2020 1670 2020 1700 {lab=VSS}
C {devices/lab_pin.sym} 2020 1700 1 0 {name=l204 sig_type=std_logic lab=VSS}
T {bottom plate, 10% of a unit} 2040 1705 0 0 0.2 0.2 {}
T {Fast range: extra source and load units switched at the drain by RANGE} 0 1780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1860 0 0 {name=M40
L=2
W=1
nf=1
mult=55
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 220 1830 220 1800 {lab=VDD}
C {devices/lab_pin.sym} 220 1800 3 0 {name=l205 sig_type=std_logic lab=VDD}
N 180 1860 150 1860 {lab=VBP_F}
C {devices/lab_pin.sym} 150 1860 0 1 {name=l206 sig_type=std_logic lab=VBP_F}
N 220 1890 220 1920 {lab=FAST_SRC}
C {devices/lab_pin.sym} 220 1920 1 0 {name=l207 sig_type=std_logic lab=FAST_SRC}
N 220 1860 250 1860 {lab=VDD}
C {devices/lab_pin.sym} 250 1860 0 0 {name=l208 sig_type=std_logic lab=VDD}
T {55 bias units, 27.5 uA in the fast range: Cf loop over 3x the Krummenacher crossover at ff} 140 1935 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 1860 0 0 {name=M41
L=0.15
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
N 480 1830 480 1800 {lab=FAST_SRC}
C {devices/lab_pin.sym} 480 1800 3 0 {name=l209 sig_type=std_logic lab=FAST_SRC}
N 440 1860 410 1860 {lab=RANGE_N}
C {devices/lab_pin.sym} 410 1860 0 1 {name=l210 sig_type=std_logic lab=RANGE_N}
N 480 1890 480 1920 {lab=FOLD}
C {devices/lab_pin.sym} 480 1920 1 0 {name=l211 sig_type=std_logic lab=FOLD}
N 480 1860 510 1860 {lab=VDD}
C {devices/lab_pin.sym} 510 1860 0 0 {name=l212 sig_type=std_logic lab=VDD}
T {RANGE switch, W 2 um: 27.5 uA at 0.1 V, the units keep their current} 400 1935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1860 0 0 {name=M42
L=4
W=1
nf=1
mult=20
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 740 1830 740 1800 {lab=LOAD_X}
C {devices/lab_pin.sym} 740 1800 3 0 {name=l213 sig_type=std_logic lab=LOAD_X}
N 700 1860 670 1860 {lab=VBN}
C {devices/lab_pin.sym} 670 1860 0 1 {name=l214 sig_type=std_logic lab=VBN}
N 740 1890 740 1920 {lab=VSS}
C {devices/lab_pin.sym} 740 1920 1 0 {name=l215 sig_type=std_logic lab=VSS}
N 740 1860 770 1860 {lab=VSS}
C {devices/lab_pin.sym} 770 1860 0 0 {name=l216 sig_type=std_logic lab=VSS}
T {20 load units: sink the extra output current, LOAD stays low} 660 1935 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 980 1860 0 0 {name=M43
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
N 1000 1830 1000 1800 {lab=LOAD}
C {devices/lab_pin.sym} 1000 1800 3 0 {name=l217 sig_type=std_logic lab=LOAD}
N 960 1860 930 1860 {lab=RANGE}
C {devices/lab_pin.sym} 930 1860 0 1 {name=l218 sig_type=std_logic lab=RANGE}
N 1000 1890 1000 1920 {lab=LOAD_X}
C {devices/lab_pin.sym} 1000 1920 1 0 {name=l219 sig_type=std_logic lab=LOAD_X}
N 1000 1860 1030 1860 {lab=VSS}
C {devices/lab_pin.sym} 1030 1860 0 0 {name=l220 sig_type=std_logic lab=VSS}
T {RANGE switch, W 1 um} 920 1935 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 1860 0 0 {name=C27
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1240 1830 1240 1800 {lab=FAST_SRC}
C {devices/lab_pin.sym} 1240 1800 3 0 {name=l221 sig_type=std_logic lab=FAST_SRC}
N 1240 1890 1240 1920 {lab=VSS}
C {devices/lab_pin.sym} 1240 1920 1 0 {name=l222 sig_type=std_logic lab=VSS}
T {wire, local net} 1260 1925 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1860 0 0 {name=C28
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1500 1830 1500 1800 {lab=LOAD_X}
C {devices/lab_pin.sym} 1500 1800 3 0 {name=l223 sig_type=std_logic lab=LOAD_X}
N 1500 1890 1500 1920 {lab=VSS}
C {devices/lab_pin.sym} 1500 1920 1 0 {name=l224 sig_type=std_logic lab=VSS}
T {wire, local net} 1520 1925 0 0 0.2 0.2 {}
T {Wire loads are estimates until layout: 2 fF on the long nets (IN, CSA_OUT, FOLD, COMP), 1 fF on local nets, 0.5 fF between a unit and its switch} 0 1120 0 0 0.3 0.3 {}
T {Slow range: extra COMP filter capacitance switched in by RANGE_N} 0 2000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2120 0 0 {name=M44
L=6
W=12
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
N 180 2120 150 2120 {lab=COMP}
C {devices/lab_pin.sym} 150 2120 0 1 {name=l225 sig_type=std_logic lab=COMP}
N 220 2090 220 2060 {lab=COMP_SW}
C {devices/lab_pin.sym} 220 2060 3 0 {name=l226 sig_type=std_logic lab=COMP_SW}
N 220 2150 220 2180 {lab=COMP_SW}
C {devices/lab_pin.sym} 220 2180 1 0 {name=l227 sig_type=std_logic lab=COMP_SW}
N 220 2120 250 2120 {lab=COMP_SW}
C {devices/lab_pin.sym} 250 2120 0 0 {name=l228 sig_type=std_logic lab=COMP_SW}
T {MOS capacitor, 12 x 6 um: twice M26, so a large hit moves COMP less; more slows start-up} 140 2195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2120 0 0 {name=M45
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
N 700 2120 670 2120 {lab=RANGE_N}
C {devices/lab_pin.sym} 670 2120 0 1 {name=l229 sig_type=std_logic lab=RANGE_N}
N 740 2090 740 2060 {lab=COMP_SW}
C {devices/lab_pin.sym} 740 2060 3 0 {name=l230 sig_type=std_logic lab=COMP_SW}
N 740 2150 740 2180 {lab=VSS}
C {devices/lab_pin.sym} 740 2180 1 0 {name=l231 sig_type=std_logic lab=VSS}
N 740 2120 770 2120 {lab=VSS}
C {devices/lab_pin.sym} 770 2120 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {RANGE_N switch, minimum size: off in the fast range, where COMP must stay fast} 640 2195 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 2120 0 0 {name=C29
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1240 2090 1240 2060 {lab=COMP_SW}
C {devices/lab_pin.sym} 1240 2060 3 0 {name=l233 sig_type=std_logic lab=COMP_SW}
N 1240 2150 1240 2180 {lab=VSS}
C {devices/lab_pin.sym} 1240 2180 1 0 {name=l234 sig_type=std_logic lab=VSS}
T {wire, local net} 1260 2185 0 0 0.2 0.2 {}
