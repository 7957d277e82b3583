v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Auto-zeroed preamplifier} 0 -100 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=CSA_OUT}
C {ipin.sym} -200 40 0 0 {name=p2 lab=VTH}
C {ipin.sym} -200 80 0 0 {name=p3 lab=VCM}
C {ipin.sym} -200 120 0 0 {name=p4 lab=IPRE}
C {ipin.sym} -200 160 0 0 {name=p5 lab=AZ_IN}
C {ipin.sym} -200 200 0 0 {name=p6 lab=AZ_LAT}
C {ipin.sym} -200 240 0 0 {name=p7 lab=TH_EN}
C {opin.sym} -200 280 0 0 {name=p8 lab=OUTP}
C {opin.sym} -200 320 0 0 {name=p9 lab=OUTN}
C {iopin.sym} -200 360 0 0 {name=p10 lab=VDD}
C {iopin.sym} -200 400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 100 0 0 {name=CAC0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 200 70 200 50 {lab=A}
C {lab_pin.sym} 200 50 0 1 {name=l0_c0 lab=A}
N 200 130 200 150 {lab=CSA_OUT}
C {lab_pin.sym} 200 150 0 1 {name=l0_c1 lab=CSA_OUT}
T {CAC unit 1 of 4, bottom plate on the driven CSA output} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 100 0 0 {name=CAC1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 560 70 560 50 {lab=A}
C {lab_pin.sym} 560 50 0 1 {name=l1_c0 lab=A}
N 560 130 560 150 {lab=CSA_OUT}
C {lab_pin.sym} 560 150 0 1 {name=l1_c1 lab=CSA_OUT}
T {CAC unit 2 of 4, bottom plate on the driven CSA output} 620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 100 0 0 {name=CAC2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 920 70 920 50 {lab=A}
C {lab_pin.sym} 920 50 0 1 {name=l2_c0 lab=A}
N 920 130 920 150 {lab=CSA_OUT}
C {lab_pin.sym} 920 150 0 1 {name=l2_c1 lab=CSA_OUT}
T {CAC unit 3 of 4, bottom plate on the driven CSA output} 980 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 100 0 0 {name=CAC3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1280 70 1280 50 {lab=A}
C {lab_pin.sym} 1280 50 0 1 {name=l3_c0 lab=A}
N 1280 130 1280 150 {lab=CSA_OUT}
C {lab_pin.sym} 1280 150 0 1 {name=l3_c1 lab=CSA_OUT}
T {CAC unit 4 of 4, bottom plate on the driven CSA output} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 100 0 0 {name=CACD0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1640 70 1640 50 {lab=B}
C {lab_pin.sym} 1640 50 0 1 {name=l4_c0 lab=B}
N 1640 130 1640 150 {lab=VSS}
C {lab_pin.sym} 1640 150 0 1 {name=l4_c1 lab=VSS}
T {dummy CAC unit 1 of 4 matches input B to A} 1700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 100 0 0 {name=CACD1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2000 70 2000 50 {lab=B}
C {lab_pin.sym} 2000 50 0 1 {name=l5_c0 lab=B}
N 2000 130 2000 150 {lab=VSS}
C {lab_pin.sym} 2000 150 0 1 {name=l5_c1 lab=VSS}
T {dummy CAC unit 2 of 4 matches input B to A} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 100 0 0 {name=CACD2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2360 70 2360 50 {lab=B}
C {lab_pin.sym} 2360 50 0 1 {name=l6_c0 lab=B}
N 2360 130 2360 150 {lab=VSS}
C {lab_pin.sym} 2360 150 0 1 {name=l6_c1 lab=VSS}
T {dummy CAC unit 3 of 4 matches input B to A} 2420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 100 0 0 {name=CACD3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2720 70 2720 50 {lab=B}
C {lab_pin.sym} 2720 50 0 1 {name=l7_c0 lab=B}
N 2720 130 2720 150 {lab=VSS}
C {lab_pin.sym} 2720 150 0 1 {name=l7_c1 lab=VSS}
T {dummy CAC unit 4 of 4 matches input B to A} 2780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 360 0 0 {name=CTH model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 200 330 200 310 {lab=B}
C {lab_pin.sym} 200 310 0 1 {name=l8_c0 lab=B}
N 200 390 200 410 {lab=TH_BOT}
C {lab_pin.sym} 200 410 0 1 {name=l8_c1 lab=TH_BOT}
T {Cth, bottom plate stepped VSS to VTH} 260 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 360 0 0 {name=CTHD model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 560 330 560 310 {lab=A}
C {lab_pin.sym} 560 310 0 1 {name=l9_c0 lab=A}
N 560 390 560 410 {lab=VSS}
C {lab_pin.sym} 560 410 0 1 {name=l9_c1 lab=VSS}
T {dummy Cth matches input A to B} 620 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 360 0 0 {name=MTHIP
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
N 940 390 940 410 {lab=TH_ENB}
C {lab_pin.sym} 940 410 0 1 {name=l10_D lab=TH_ENB}
N 900 360 880 360 {lab=TH_EN}
C {lab_pin.sym} 880 360 0 0 {name=l10_G lab=TH_EN}
N 940 330 940 310 {lab=VDD}
C {lab_pin.sym} 940 310 0 1 {name=l10_S lab=VDD}
N 940 360 960 360 {lab=VDD}
C {lab_pin.sym} 960 360 0 1 {name=l10_B lab=VDD}
T {minimum inverter, drives two switch gates} 980 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 360 0 0 {name=MTHIN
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
N 1300 330 1300 310 {lab=TH_ENB}
C {lab_pin.sym} 1300 310 0 1 {name=l11_D lab=TH_ENB}
N 1260 360 1240 360 {lab=TH_EN}
C {lab_pin.sym} 1240 360 0 0 {name=l11_G lab=TH_EN}
N 1300 390 1300 410 {lab=VSS}
C {lab_pin.sym} 1300 410 0 1 {name=l11_S lab=VSS}
N 1300 360 1320 360 {lab=VSS}
C {lab_pin.sym} 1320 360 0 1 {name=l11_B lab=VSS}
T {minimum inverter} 1340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 360 0 0 {name=MTHLO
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
N 1660 330 1660 310 {lab=TH_BOT}
C {lab_pin.sym} 1660 310 0 1 {name=l12_D lab=TH_BOT}
N 1620 360 1600 360 {lab=TH_ENB}
C {lab_pin.sym} 1600 360 0 0 {name=l12_G lab=TH_ENB}
N 1660 390 1660 410 {lab=VSS}
C {lab_pin.sym} 1660 410 0 1 {name=l12_S lab=VSS}
N 1660 360 1680 360 {lab=VSS}
C {lab_pin.sym} 1680 360 0 1 {name=l12_B lab=VSS}
T {bottom plate to VSS, driven node so minimum size} 1700 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 360 0 0 {name=MTHHI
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
N 2020 330 2020 310 {lab=TH_BOT}
C {lab_pin.sym} 2020 310 0 1 {name=l13_D lab=TH_BOT}
N 1980 360 1960 360 {lab=TH_EN}
C {lab_pin.sym} 1960 360 0 0 {name=l13_G lab=TH_EN}
N 2020 390 2020 410 {lab=VTH}
C {lab_pin.sym} 2020 410 0 1 {name=l13_S lab=VTH}
N 2020 360 2040 360 {lab=VSS}
C {lab_pin.sym} 2040 360 0 1 {name=l13_B lab=VSS}
T {bottom plate to VTH, NMOS passes the low VTH level} 2060 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 360 0 0 {name=MRA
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
spiceprefix=X
}
N 2380 330 2380 310 {lab=A}
C {lab_pin.sym} 2380 310 0 1 {name=l14_D lab=A}
N 2340 360 2320 360 {lab=AZ_IN}
C {lab_pin.sym} 2320 360 0 0 {name=l14_G lab=AZ_IN}
N 2380 390 2380 410 {lab=VCM}
C {lab_pin.sym} 2380 410 0 1 {name=l14_S lab=VCM}
N 2380 360 2400 360 {lab=VSS}
C {lab_pin.sym} 2400 360 0 1 {name=l14_B lab=VSS}
T {long L: low subthreshold leakage at 60 C on a held node} 2420 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 360 0 0 {name=MRB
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
spiceprefix=X
}
N 2740 330 2740 310 {lab=B}
C {lab_pin.sym} 2740 310 0 1 {name=l15_D lab=B}
N 2700 360 2680 360 {lab=AZ_IN}
C {lab_pin.sym} 2680 360 0 0 {name=l15_G lab=AZ_IN}
N 2740 390 2740 410 {lab=VCM}
C {lab_pin.sym} 2740 410 0 1 {name=l15_S lab=VCM}
N 2740 360 2760 360 {lab=VSS}
C {lab_pin.sym} 2760 360 0 1 {name=l15_B lab=VSS}
T {matches MRA so the reset injection is common mode} 2780 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 620 0 0 {name=MINA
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 590 220 570 {lab=ON}
C {lab_pin.sym} 220 570 0 1 {name=l16_D lab=ON}
N 180 620 160 620 {lab=A}
C {lab_pin.sym} 160 620 0 0 {name=l16_G lab=A}
N 220 650 220 670 {lab=TAIL}
C {lab_pin.sym} 220 670 0 1 {name=l16_S lab=TAIL}
N 220 620 240 620 {lab=VSS}
C {lab_pin.sym} 240 620 0 1 {name=l16_B lab=VSS}
T {input pair: low Vt leaves the tail headroom at ss} 260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 620 0 0 {name=MINB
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
model=nfet_01v8_lvt
spiceprefix=X
}
N 580 590 580 570 {lab=OP}
C {lab_pin.sym} 580 570 0 1 {name=l17_D lab=OP}
N 540 620 520 620 {lab=B}
C {lab_pin.sym} 520 620 0 0 {name=l17_G lab=B}
N 580 650 580 670 {lab=TAIL}
C {lab_pin.sym} 580 670 0 1 {name=l17_S lab=TAIL}
N 580 620 600 620 {lab=VSS}
C {lab_pin.sym} 600 620 0 1 {name=l17_B lab=VSS}
T {matched to MINA} 620 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 620 0 0 {name=MLDN
L=1
W=0.56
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
N 940 650 940 670 {lab=ON}
C {lab_pin.sym} 940 670 0 1 {name=l18_D lab=ON}
N 900 620 880 620 {lab=ON}
C {lab_pin.sym} 880 620 0 0 {name=l18_G lab=ON}
N 940 590 940 570 {lab=VDD}
C {lab_pin.sym} 940 570 0 1 {name=l18_S lab=VDD}
N 940 620 960 620 {lab=VDD}
C {lab_pin.sym} 960 620 0 1 {name=l18_B lab=VDD}
T {diode load, long L sets the output level and low gm} 980 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 620 0 0 {name=MLDP
L=1
W=0.56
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
N 1300 650 1300 670 {lab=OP}
C {lab_pin.sym} 1300 670 0 1 {name=l19_D lab=OP}
N 1260 620 1240 620 {lab=OP}
C {lab_pin.sym} 1240 620 0 0 {name=l19_G lab=OP}
N 1300 590 1300 570 {lab=VDD}
C {lab_pin.sym} 1300 570 0 1 {name=l19_S lab=VDD}
N 1300 620 1320 620 {lab=VDD}
C {lab_pin.sym} 1320 620 0 1 {name=l19_B lab=VDD}
T {diode load} 1340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1640 620 0 0 {name=MLXN
L=1
W=0.46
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
N 1660 650 1660 670 {lab=ON}
C {lab_pin.sym} 1660 670 0 1 {name=l20_D lab=ON}
N 1620 620 1600 620 {lab=OP}
C {lab_pin.sym} 1600 620 0 0 {name=l20_G lab=OP}
N 1660 590 1660 570 {lab=VDD}
C {lab_pin.sym} 1660 570 0 1 {name=l20_S lab=VDD}
N 1660 620 1680 620 {lab=VDD}
C {lab_pin.sym} 1680 620 0 1 {name=l20_B lab=VDD}
T {cross-coupled, cancels part of the diode gm for gain} 1700 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 620 0 0 {name=MLXP
L=1
W=0.46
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
N 2020 650 2020 670 {lab=OP}
C {lab_pin.sym} 2020 670 0 1 {name=l21_D lab=OP}
N 1980 620 1960 620 {lab=ON}
C {lab_pin.sym} 1960 620 0 0 {name=l21_G lab=ON}
N 2020 590 2020 570 {lab=VDD}
C {lab_pin.sym} 2020 570 0 1 {name=l21_S lab=VDD}
N 2020 620 2040 620 {lab=VDD}
C {lab_pin.sym} 2040 620 0 1 {name=l21_B lab=VDD}
T {cross-coupled, width under the diode so no hysteresis} 2060 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 620 0 0 {name=MBIAS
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
spiceprefix=X
}
N 2380 590 2380 570 {lab=IPRE}
C {lab_pin.sym} 2380 570 0 1 {name=l22_D lab=IPRE}
N 2340 620 2320 620 {lab=IPRE}
C {lab_pin.sym} 2320 620 0 0 {name=l22_G lab=IPRE}
N 2380 650 2380 670 {lab=VSS}
C {lab_pin.sym} 2380 670 0 1 {name=l22_S lab=VSS}
N 2380 620 2400 620 {lab=VSS}
C {lab_pin.sym} 2400 620 0 1 {name=l22_B lab=VSS}
T {diode for IPRE, long L for matching} 2420 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 620 0 0 {name=MTAIL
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
spiceprefix=X
}
N 2740 590 2740 570 {lab=TAIL}
C {lab_pin.sym} 2740 570 0 1 {name=l23_D lab=TAIL}
N 2700 620 2680 620 {lab=IPRE}
C {lab_pin.sym} 2680 620 0 0 {name=l23_G lab=IPRE}
N 2740 650 2740 670 {lab=VSS}
C {lab_pin.sym} 2740 670 0 1 {name=l23_S lab=VSS}
N 2740 620 2760 620 {lab=VSS}
C {lab_pin.sym} 2760 620 0 1 {name=l23_B lab=VSS}
T {tail 1.5 uA, 1:1 with MBIAS} 2780 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 880 0 0 {name=CAZP0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 200 850 200 830 {lab=OUTP}
C {lab_pin.sym} 200 830 0 1 {name=l24_c0 lab=OUTP}
N 200 910 200 930 {lab=OP}
C {lab_pin.sym} 200 930 0 1 {name=l24_c1 lab=OP}
T {Caz unit 1 of 5, bottom plate on the driven output} 260 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 880 0 0 {name=CAZP1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 560 850 560 830 {lab=OUTP}
C {lab_pin.sym} 560 830 0 1 {name=l25_c0 lab=OUTP}
N 560 910 560 930 {lab=OP}
C {lab_pin.sym} 560 930 0 1 {name=l25_c1 lab=OP}
T {Caz unit 2 of 5, bottom plate on the driven output} 620 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 880 0 0 {name=CAZP2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 920 850 920 830 {lab=OUTP}
C {lab_pin.sym} 920 830 0 1 {name=l26_c0 lab=OUTP}
N 920 910 920 930 {lab=OP}
C {lab_pin.sym} 920 930 0 1 {name=l26_c1 lab=OP}
T {Caz unit 3 of 5, bottom plate on the driven output} 980 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 880 0 0 {name=CAZP3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1280 850 1280 830 {lab=OUTP}
C {lab_pin.sym} 1280 830 0 1 {name=l27_c0 lab=OUTP}
N 1280 910 1280 930 {lab=OP}
C {lab_pin.sym} 1280 930 0 1 {name=l27_c1 lab=OP}
T {Caz unit 4 of 5, bottom plate on the driven output} 1340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 880 0 0 {name=CAZP4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 1640 850 1640 830 {lab=OUTP}
C {lab_pin.sym} 1640 830 0 1 {name=l28_c0 lab=OUTP}
N 1640 910 1640 930 {lab=OP}
C {lab_pin.sym} 1640 930 0 1 {name=l28_c1 lab=OP}
T {Caz unit 5 of 5, bottom plate on the driven output} 1700 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 880 0 0 {name=CAZN0 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2000 850 2000 830 {lab=OUTN}
C {lab_pin.sym} 2000 830 0 1 {name=l29_c0 lab=OUTN}
N 2000 910 2000 930 {lab=ON}
C {lab_pin.sym} 2000 930 0 1 {name=l29_c1 lab=ON}
T {Caz unit 1 of 5, bottom plate on the driven output} 2060 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2360 880 0 0 {name=CAZN1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2360 850 2360 830 {lab=OUTN}
C {lab_pin.sym} 2360 830 0 1 {name=l30_c0 lab=OUTN}
N 2360 910 2360 930 {lab=ON}
C {lab_pin.sym} 2360 930 0 1 {name=l30_c1 lab=ON}
T {Caz unit 2 of 5, bottom plate on the driven output} 2420 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2720 880 0 0 {name=CAZN2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 2720 850 2720 830 {lab=OUTN}
C {lab_pin.sym} 2720 830 0 1 {name=l31_c0 lab=OUTN}
N 2720 910 2720 930 {lab=ON}
C {lab_pin.sym} 2720 930 0 1 {name=l31_c1 lab=ON}
T {Caz unit 3 of 5, bottom plate on the driven output} 2780 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1140 0 0 {name=CAZN3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 200 1110 200 1090 {lab=OUTN}
C {lab_pin.sym} 200 1090 0 1 {name=l32_c0 lab=OUTN}
N 200 1170 200 1190 {lab=ON}
C {lab_pin.sym} 200 1190 0 1 {name=l32_c1 lab=ON}
T {Caz unit 4 of 5, bottom plate on the driven output} 260 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1140 0 0 {name=CAZN4 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
N 560 1110 560 1090 {lab=OUTN}
C {lab_pin.sym} 560 1090 0 1 {name=l33_c0 lab=OUTN}
N 560 1170 560 1190 {lab=ON}
C {lab_pin.sym} 560 1190 0 1 {name=l33_c1 lab=ON}
T {Caz unit 5 of 5, bottom plate on the driven output} 620 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 1140 0 0 {name=MZP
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
spiceprefix=X
}
N 940 1110 940 1090 {lab=OUTP}
C {lab_pin.sym} 940 1090 0 1 {name=l34_D lab=OUTP}
N 900 1140 880 1140 {lab=AZ_LAT}
C {lab_pin.sym} 880 1140 0 0 {name=l34_G lab=AZ_LAT}
N 940 1170 940 1190 {lab=VCM}
C {lab_pin.sym} 940 1190 0 1 {name=l34_S lab=VCM}
N 940 1140 960 1140 {lab=VSS}
C {lab_pin.sym} 960 1140 0 1 {name=l34_B lab=VSS}
T {long L: holds the stored offset for one orbit} 980 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1140 0 0 {name=MZN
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
spiceprefix=X
}
N 1300 1110 1300 1090 {lab=OUTN}
C {lab_pin.sym} 1300 1090 0 1 {name=l35_D lab=OUTN}
N 1260 1140 1240 1140 {lab=AZ_LAT}
C {lab_pin.sym} 1240 1140 0 0 {name=l35_G lab=AZ_LAT}
N 1300 1170 1300 1190 {lab=VCM}
C {lab_pin.sym} 1300 1190 0 1 {name=l35_S lab=VCM}
N 1300 1140 1320 1140 {lab=VSS}
C {lab_pin.sym} 1320 1140 0 1 {name=l35_B lab=VSS}
T {matches MZP} 1340 1180 0 0 0.2 0.2 {}
C {capa.sym} 1640 1140 0 0 {name=CW_A
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 1640 1110 1640 1090 {lab=A}
C {lab_pin.sym} 1640 1090 0 1 {name=l36_p lab=A}
N 1640 1170 1640 1190 {lab=VSS}
C {lab_pin.sym} 1640 1190 0 1 {name=l36_m lab=VSS}
T {wire estimate} 1700 1180 0 0 0.2 0.2 {}
C {capa.sym} 2000 1140 0 0 {name=CW_B
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 2000 1110 2000 1090 {lab=B}
C {lab_pin.sym} 2000 1090 0 1 {name=l37_p lab=B}
N 2000 1170 2000 1190 {lab=VSS}
C {lab_pin.sym} 2000 1190 0 1 {name=l37_m lab=VSS}
T {wire estimate} 2060 1180 0 0 0.2 0.2 {}
C {capa.sym} 2360 1140 0 0 {name=CW_TAIL
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 2360 1110 2360 1090 {lab=TAIL}
C {lab_pin.sym} 2360 1090 0 1 {name=l38_p lab=TAIL}
N 2360 1170 2360 1190 {lab=VSS}
C {lab_pin.sym} 2360 1190 0 1 {name=l38_m lab=VSS}
T {wire estimate} 2420 1180 0 0 0.2 0.2 {}
C {capa.sym} 2720 1140 0 0 {name=CW_ON
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 2720 1110 2720 1090 {lab=ON}
C {lab_pin.sym} 2720 1090 0 1 {name=l39_p lab=ON}
N 2720 1170 2720 1190 {lab=VSS}
C {lab_pin.sym} 2720 1190 0 1 {name=l39_m lab=VSS}
T {wire estimate} 2780 1180 0 0 0.2 0.2 {}
C {capa.sym} 200 1400 0 0 {name=CW_OP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 200 1370 200 1350 {lab=OP}
C {lab_pin.sym} 200 1350 0 1 {name=l40_p lab=OP}
N 200 1430 200 1450 {lab=VSS}
C {lab_pin.sym} 200 1450 0 1 {name=l40_m lab=VSS}
T {wire estimate} 260 1440 0 0 0.2 0.2 {}
C {capa.sym} 560 1400 0 0 {name=CW_OUTP
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 560 1370 560 1350 {lab=OUTP}
C {lab_pin.sym} 560 1350 0 1 {name=l41_p lab=OUTP}
N 560 1430 560 1450 {lab=VSS}
C {lab_pin.sym} 560 1450 0 1 {name=l41_m lab=VSS}
T {wire estimate} 620 1440 0 0 0.2 0.2 {}
C {capa.sym} 920 1400 0 0 {name=CW_OUTN
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 920 1370 920 1350 {lab=OUTN}
C {lab_pin.sym} 920 1350 0 1 {name=l42_p lab=OUTN}
N 920 1430 920 1450 {lab=VSS}
C {lab_pin.sym} 920 1450 0 1 {name=l42_m lab=VSS}
T {wire estimate} 980 1440 0 0 0.2 0.2 {}
C {capa.sym} 1280 1400 0 0 {name=CW_TH_ENB
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 1280 1370 1280 1350 {lab=TH_ENB}
C {lab_pin.sym} 1280 1350 0 1 {name=l43_p lab=TH_ENB}
N 1280 1430 1280 1450 {lab=VSS}
C {lab_pin.sym} 1280 1450 0 1 {name=l43_m lab=VSS}
T {wire estimate} 1340 1440 0 0 0.2 0.2 {}
C {capa.sym} 1640 1400 0 0 {name=CW_IPRE
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 1640 1370 1640 1350 {lab=IPRE}
C {lab_pin.sym} 1640 1350 0 1 {name=l44_p lab=IPRE}
N 1640 1430 1640 1450 {lab=VSS}
C {lab_pin.sym} 1640 1450 0 1 {name=l44_m lab=VSS}
T {wire estimate} 1700 1440 0 0 0.2 0.2 {}
C {capa.sym} 2000 1400 0 0 {name=CW_TH_BOT
m=1
value=2.9f
footprint=1206
device="ceramic capacitor"}
N 2000 1370 2000 1350 {lab=TH_BOT}
C {lab_pin.sym} 2000 1350 0 1 {name=l45_p lab=TH_BOT}
N 2000 1430 2000 1450 {lab=VSS}
C {lab_pin.sym} 2000 1450 0 1 {name=l45_m lab=VSS}
T {wire 2 fF plus bottom plate 10 %} 2060 1440 0 0 0.2 0.2 {}
C {capa.sym} 2360 1400 0 0 {name=CBP_CSA
m=1
value=3.7f
footprint=1206
device="ceramic capacitor"}
N 2360 1370 2360 1350 {lab=CSA_OUT}
C {lab_pin.sym} 2360 1350 0 1 {name=l46_p lab=CSA_OUT}
N 2360 1430 2360 1450 {lab=VSS}
C {lab_pin.sym} 2360 1450 0 1 {name=l46_m lab=VSS}
T {CAC bottom plate 10 %} 2420 1440 0 0 0.2 0.2 {}
C {capa.sym} 2720 1400 0 0 {name=CBP_ON
m=1
value=4.6f
footprint=1206
device="ceramic capacitor"}
N 2720 1370 2720 1350 {lab=ON}
C {lab_pin.sym} 2720 1350 0 1 {name=l47_p lab=ON}
N 2720 1430 2720 1450 {lab=VSS}
C {lab_pin.sym} 2720 1450 0 1 {name=l47_m lab=VSS}
T {Caz bottom plate 10 %} 2780 1440 0 0 0.2 0.2 {}
C {capa.sym} 200 1660 0 0 {name=CBP_OP
m=1
value=4.6f
footprint=1206
device="ceramic capacitor"}
N 200 1630 200 1610 {lab=OP}
C {lab_pin.sym} 200 1610 0 1 {name=l48_p lab=OP}
N 200 1690 200 1710 {lab=VSS}
C {lab_pin.sym} 200 1710 0 1 {name=l48_m lab=VSS}
T {Caz bottom plate 10 %} 260 1700 0 0 0.2 0.2 {}
