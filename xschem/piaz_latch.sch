v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Clocked regenerative latch with output SR latch} 0 -100 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 80 0 0 {name=p3 lab=STROBE}
C {opin.sym} -200 120 0 0 {name=p4 lab=DISC}
C {opin.sym} -200 160 0 0 {name=p5 lab=DEC}
C {iopin.sym} -200 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MTAIL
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
N 220 70 220 50 {lab=TAILN}
C {lab_pin.sym} 220 50 0 1 {name=l0_D lab=TAILN}
N 180 100 160 100 {lab=STROBE}
C {lab_pin.sym} 160 100 0 0 {name=l0_G lab=STROBE}
N 220 130 220 150 {lab=VSS}
C {lab_pin.sym} 220 150 0 1 {name=l0_S lab=VSS}
N 220 100 240 100 {lab=VSS}
C {lab_pin.sym} 240 100 0 1 {name=l0_B lab=VSS}
T {clocked tail, short L for a fast start} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 100 0 0 {name=MINP
L=0.8
W=3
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
N 580 70 580 50 {lab=DRP}
C {lab_pin.sym} 580 50 0 1 {name=l1_D lab=DRP}
N 540 100 520 100 {lab=INP}
C {lab_pin.sym} 520 100 0 0 {name=l1_G lab=INP}
N 580 130 580 150 {lab=TAILN}
C {lab_pin.sym} 580 150 0 1 {name=l1_S lab=TAILN}
N 580 100 600 100 {lab=VSS}
C {lab_pin.sym} 600 100 0 1 {name=l1_B lab=VSS}
T {input pair, 2.4 um2 for offset sigma under 6 mV, low Vt for drive at VCM} 620 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 100 0 0 {name=MINN
L=0.8
W=3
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
N 940 70 940 50 {lab=DRN}
C {lab_pin.sym} 940 50 0 1 {name=l2_D lab=DRN}
N 900 100 880 100 {lab=INN}
C {lab_pin.sym} 880 100 0 0 {name=l2_G lab=INN}
N 940 130 940 150 {lab=TAILN}
C {lab_pin.sym} 940 150 0 1 {name=l2_S lab=TAILN}
N 940 100 960 100 {lab=VSS}
C {lab_pin.sym} 960 100 0 1 {name=l2_B lab=VSS}
T {matched to MINP} 980 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 100 0 0 {name=MXNP
L=0.15
W=0.6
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
N 1300 70 1300 50 {lab=XN}
C {lab_pin.sym} 1300 50 0 1 {name=l3_D lab=XN}
N 1260 100 1240 100 {lab=XP}
C {lab_pin.sym} 1240 100 0 0 {name=l3_G lab=XP}
N 1300 130 1300 150 {lab=DRP}
C {lab_pin.sym} 1300 150 0 1 {name=l3_S lab=DRP}
N 1300 100 1320 100 {lab=VSS}
C {lab_pin.sym} 1320 100 0 1 {name=l3_B lab=VSS}
T {cross-coupled NMOS, sets regeneration gm} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 100 0 0 {name=MXNN
L=0.15
W=0.6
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
N 1660 70 1660 50 {lab=XP}
C {lab_pin.sym} 1660 50 0 1 {name=l4_D lab=XP}
N 1620 100 1600 100 {lab=XN}
C {lab_pin.sym} 1600 100 0 0 {name=l4_G lab=XN}
N 1660 130 1660 150 {lab=DRN}
C {lab_pin.sym} 1660 150 0 1 {name=l4_S lab=DRN}
N 1660 100 1680 100 {lab=VSS}
C {lab_pin.sym} 1680 100 0 1 {name=l4_B lab=VSS}
T {matched to MXNP} 1700 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 100 0 0 {name=MXPP
L=0.35
W=0.6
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
N 2020 130 2020 150 {lab=XN}
C {lab_pin.sym} 2020 150 0 1 {name=l5_D lab=XN}
N 1980 100 1960 100 {lab=XP}
C {lab_pin.sym} 1960 100 0 0 {name=l5_G lab=XP}
N 2020 70 2020 50 {lab=VDD}
C {lab_pin.sym} 2020 50 0 1 {name=l5_S lab=VDD}
N 2020 100 2040 100 {lab=VDD}
C {lab_pin.sym} 2040 100 0 1 {name=l5_B lab=VDD}
T {cross-coupled PMOS, low Vt so it joins the regeneration early} 2060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2360 100 0 0 {name=MXPN
L=0.35
W=0.6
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
N 2380 130 2380 150 {lab=XP}
C {lab_pin.sym} 2380 150 0 1 {name=l6_D lab=XP}
N 2340 100 2320 100 {lab=XN}
C {lab_pin.sym} 2320 100 0 0 {name=l6_G lab=XN}
N 2380 70 2380 50 {lab=VDD}
C {lab_pin.sym} 2380 50 0 1 {name=l6_S lab=VDD}
N 2380 100 2400 100 {lab=VDD}
C {lab_pin.sym} 2400 100 0 1 {name=l6_B lab=VDD}
T {matched to MXPP} 2420 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 100 0 0 {name=MRXN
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
N 2740 130 2740 150 {lab=XN}
C {lab_pin.sym} 2740 150 0 1 {name=l7_D lab=XN}
N 2700 100 2680 100 {lab=STROBE}
C {lab_pin.sym} 2680 100 0 0 {name=l7_G lab=STROBE}
N 2740 70 2740 50 {lab=VDD}
C {lab_pin.sym} 2740 50 0 1 {name=l7_S lab=VDD}
N 2740 100 2760 100 {lab=VDD}
C {lab_pin.sym} 2760 100 0 1 {name=l7_B lab=VDD}
T {reset, minimum for low strobe load} 2780 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 360 0 0 {name=MRXP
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
N 220 390 220 410 {lab=XP}
C {lab_pin.sym} 220 410 0 1 {name=l8_D lab=XP}
N 180 360 160 360 {lab=STROBE}
C {lab_pin.sym} 160 360 0 0 {name=l8_G lab=STROBE}
N 220 330 220 310 {lab=VDD}
C {lab_pin.sym} 220 310 0 1 {name=l8_S lab=VDD}
N 220 360 240 360 {lab=VDD}
C {lab_pin.sym} 240 360 0 1 {name=l8_B lab=VDD}
T {reset, minimum for low strobe load} 260 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 360 0 0 {name=MISP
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
N 580 390 580 410 {lab=SETP}
C {lab_pin.sym} 580 410 0 1 {name=l9_D lab=SETP}
N 540 360 520 360 {lab=XN}
C {lab_pin.sym} 520 360 0 0 {name=l9_G lab=XN}
N 580 330 580 310 {lab=VDD}
C {lab_pin.sym} 580 310 0 1 {name=l9_S lab=VDD}
N 580 360 600 360 {lab=VDD}
C {lab_pin.sym} 600 360 0 1 {name=l9_B lab=VDD}
T {minimum inverter, equal load on both outputs} 620 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 360 0 0 {name=MISN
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
N 940 330 940 310 {lab=SETP}
C {lab_pin.sym} 940 310 0 1 {name=l10_D lab=SETP}
N 900 360 880 360 {lab=XN}
C {lab_pin.sym} 880 360 0 0 {name=l10_G lab=XN}
N 940 390 940 410 {lab=VSS}
C {lab_pin.sym} 940 410 0 1 {name=l10_S lab=VSS}
N 940 360 960 360 {lab=VSS}
C {lab_pin.sym} 960 360 0 1 {name=l10_B lab=VSS}
T {minimum inverter, equal load on both outputs} 980 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 360 0 0 {name=MIRP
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
N 1300 390 1300 410 {lab=SETN}
C {lab_pin.sym} 1300 410 0 1 {name=l11_D lab=SETN}
N 1260 360 1240 360 {lab=XP}
C {lab_pin.sym} 1240 360 0 0 {name=l11_G lab=XP}
N 1300 330 1300 310 {lab=VDD}
C {lab_pin.sym} 1300 310 0 1 {name=l11_S lab=VDD}
N 1300 360 1320 360 {lab=VDD}
C {lab_pin.sym} 1320 360 0 1 {name=l11_B lab=VDD}
T {minimum inverter, equal load on both outputs} 1340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 360 0 0 {name=MIRN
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
N 1660 330 1660 310 {lab=SETN}
C {lab_pin.sym} 1660 310 0 1 {name=l12_D lab=SETN}
N 1620 360 1600 360 {lab=XP}
C {lab_pin.sym} 1600 360 0 0 {name=l12_G lab=XP}
N 1660 390 1660 410 {lab=VSS}
C {lab_pin.sym} 1660 410 0 1 {name=l12_S lab=VSS}
N 1660 360 1680 360 {lab=VSS}
C {lab_pin.sym} 1680 360 0 1 {name=l12_B lab=VSS}
T {minimum inverter, equal load on both outputs} 1700 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 360 0 0 {name=MQP0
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
N 2020 390 2020 410 {lab=DISC}
C {lab_pin.sym} 2020 410 0 1 {name=l13_D lab=DISC}
N 1980 360 1960 360 {lab=SETN}
C {lab_pin.sym} 1960 360 0 0 {name=l13_G lab=SETN}
N 2020 330 2020 310 {lab=MQ_p0}
C {lab_pin.sym} 2020 310 0 1 {name=l13_S lab=MQ_p0}
N 2020 360 2040 360 {lab=VDD}
C {lab_pin.sym} 2040 360 0 1 {name=l13_B lab=VDD}
T {SR latch NOR, minimum, series stack} 2060 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2360 360 0 0 {name=MQP1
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
N 2380 390 2380 410 {lab=MQ_p0}
C {lab_pin.sym} 2380 410 0 1 {name=l14_D lab=MQ_p0}
N 2340 360 2320 360 {lab=DISCB}
C {lab_pin.sym} 2320 360 0 0 {name=l14_G lab=DISCB}
N 2380 330 2380 310 {lab=VDD}
C {lab_pin.sym} 2380 310 0 1 {name=l14_S lab=VDD}
N 2380 360 2400 360 {lab=VDD}
C {lab_pin.sym} 2400 360 0 1 {name=l14_B lab=VDD}
T {SR latch NOR, minimum, series stack} 2420 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2720 360 0 0 {name=MQN0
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
N 2740 330 2740 310 {lab=DISC}
C {lab_pin.sym} 2740 310 0 1 {name=l15_D lab=DISC}
N 2700 360 2680 360 {lab=SETN}
C {lab_pin.sym} 2680 360 0 0 {name=l15_G lab=SETN}
N 2740 390 2740 410 {lab=VSS}
C {lab_pin.sym} 2740 410 0 1 {name=l15_S lab=VSS}
N 2740 360 2760 360 {lab=VSS}
C {lab_pin.sym} 2760 360 0 1 {name=l15_B lab=VSS}
T {SR latch NOR, minimum} 2780 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MQN1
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
N 220 590 220 570 {lab=DISC}
C {lab_pin.sym} 220 570 0 1 {name=l16_D lab=DISC}
N 180 620 160 620 {lab=DISCB}
C {lab_pin.sym} 160 620 0 0 {name=l16_G lab=DISCB}
N 220 650 220 670 {lab=VSS}
C {lab_pin.sym} 220 670 0 1 {name=l16_S lab=VSS}
N 220 620 240 620 {lab=VSS}
C {lab_pin.sym} 240 620 0 1 {name=l16_B lab=VSS}
T {SR latch NOR, minimum} 260 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 620 0 0 {name=MQBP0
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
N 580 650 580 670 {lab=DISCB}
C {lab_pin.sym} 580 670 0 1 {name=l17_D lab=DISCB}
N 540 620 520 620 {lab=SETP}
C {lab_pin.sym} 520 620 0 0 {name=l17_G lab=SETP}
N 580 590 580 570 {lab=MQB_p0}
C {lab_pin.sym} 580 570 0 1 {name=l17_S lab=MQB_p0}
N 580 620 600 620 {lab=VDD}
C {lab_pin.sym} 600 620 0 1 {name=l17_B lab=VDD}
T {SR latch NOR, minimum, series stack} 620 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 620 0 0 {name=MQBP1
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
N 940 650 940 670 {lab=MQB_p0}
C {lab_pin.sym} 940 670 0 1 {name=l18_D lab=MQB_p0}
N 900 620 880 620 {lab=DISC}
C {lab_pin.sym} 880 620 0 0 {name=l18_G lab=DISC}
N 940 590 940 570 {lab=VDD}
C {lab_pin.sym} 940 570 0 1 {name=l18_S lab=VDD}
N 940 620 960 620 {lab=VDD}
C {lab_pin.sym} 960 620 0 1 {name=l18_B lab=VDD}
T {SR latch NOR, minimum, series stack} 980 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 620 0 0 {name=MQBN0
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
N 1300 590 1300 570 {lab=DISCB}
C {lab_pin.sym} 1300 570 0 1 {name=l19_D lab=DISCB}
N 1260 620 1240 620 {lab=SETP}
C {lab_pin.sym} 1240 620 0 0 {name=l19_G lab=SETP}
N 1300 650 1300 670 {lab=VSS}
C {lab_pin.sym} 1300 670 0 1 {name=l19_S lab=VSS}
N 1300 620 1320 620 {lab=VSS}
C {lab_pin.sym} 1320 620 0 1 {name=l19_B lab=VSS}
T {SR latch NOR, minimum} 1340 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 620 0 0 {name=MQBN1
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
N 1660 590 1660 570 {lab=DISCB}
C {lab_pin.sym} 1660 570 0 1 {name=l20_D lab=DISCB}
N 1620 620 1600 620 {lab=DISC}
C {lab_pin.sym} 1600 620 0 0 {name=l20_G lab=DISC}
N 1660 650 1660 670 {lab=VSS}
C {lab_pin.sym} 1660 670 0 1 {name=l20_S lab=VSS}
N 1660 620 1680 620 {lab=VSS}
C {lab_pin.sym} 1680 620 0 1 {name=l20_B lab=VSS}
T {SR latch NOR, minimum} 1700 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 620 0 0 {name=MSBIP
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
N 2020 650 2020 670 {lab=STROBE_B}
C {lab_pin.sym} 2020 670 0 1 {name=l21_D lab=STROBE_B}
N 1980 620 1960 620 {lab=STROBE}
C {lab_pin.sym} 1960 620 0 0 {name=l21_G lab=STROBE}
N 2020 590 2020 570 {lab=VDD}
C {lab_pin.sym} 2020 570 0 1 {name=l21_S lab=VDD}
N 2020 620 2040 620 {lab=VDD}
C {lab_pin.sym} 2040 620 0 1 {name=l21_B lab=VDD}
T {minimum, adds little strobe load} 2060 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2360 620 0 0 {name=MSBIN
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
N 2380 590 2380 570 {lab=STROBE_B}
C {lab_pin.sym} 2380 570 0 1 {name=l22_D lab=STROBE_B}
N 2340 620 2320 620 {lab=STROBE}
C {lab_pin.sym} 2320 620 0 0 {name=l22_G lab=STROBE}
N 2380 650 2380 670 {lab=VSS}
C {lab_pin.sym} 2380 670 0 1 {name=l22_S lab=VSS}
N 2380 620 2400 620 {lab=VSS}
C {lab_pin.sym} 2400 620 0 1 {name=l22_B lab=VSS}
T {minimum, adds little strobe load} 2420 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2720 620 0 0 {name=MDECP0
L=0.15
W=0.84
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
N 2740 650 2740 670 {lab=DEC_PA}
C {lab_pin.sym} 2740 670 0 1 {name=l23_D lab=DEC_PA}
N 2700 620 2680 620 {lab=XN}
C {lab_pin.sym} 2680 620 0 0 {name=l23_G lab=XN}
N 2740 590 2740 570 {lab=VDD}
C {lab_pin.sym} 2740 570 0 1 {name=l23_S lab=VDD}
N 2740 620 2760 620 {lab=VDD}
C {lab_pin.sym} 2760 620 0 1 {name=l23_B lab=VDD}
T {decision flag pull-up, series pair sized up} 2780 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 880 0 0 {name=MDECP1
L=0.15
W=0.84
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
N 220 910 220 930 {lab=DEC_PA}
C {lab_pin.sym} 220 930 0 1 {name=l24_D lab=DEC_PA}
N 180 880 160 880 {lab=XP}
C {lab_pin.sym} 160 880 0 0 {name=l24_G lab=XP}
N 220 850 220 830 {lab=VDD}
C {lab_pin.sym} 220 830 0 1 {name=l24_S lab=VDD}
N 220 880 240 880 {lab=VDD}
C {lab_pin.sym} 240 880 0 1 {name=l24_B lab=VDD}
T {decision flag pull-up, series pair sized up} 260 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 880 0 0 {name=MDECP2
L=0.15
W=0.84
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
N 580 910 580 930 {lab=DEC}
C {lab_pin.sym} 580 930 0 1 {name=l25_D lab=DEC}
N 540 880 520 880 {lab=STROBE_B}
C {lab_pin.sym} 520 880 0 0 {name=l25_G lab=STROBE_B}
N 580 850 580 830 {lab=DEC_PA}
C {lab_pin.sym} 580 830 0 1 {name=l25_S lab=DEC_PA}
N 580 880 600 880 {lab=VDD}
C {lab_pin.sym} 600 880 0 1 {name=l25_B lab=VDD}
T {decision flag pull-up, series pair sized up} 620 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 920 880 0 0 {name=MDECN0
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
N 940 850 940 830 {lab=DEC}
C {lab_pin.sym} 940 830 0 1 {name=l26_D lab=DEC}
N 900 880 880 880 {lab=XN}
C {lab_pin.sym} 880 880 0 0 {name=l26_G lab=XN}
N 940 910 940 930 {lab=DEC_NA}
C {lab_pin.sym} 940 930 0 1 {name=l26_S lab=DEC_NA}
N 940 880 960 880 {lab=VSS}
C {lab_pin.sym} 960 880 0 1 {name=l26_B lab=VSS}
T {decision flag pull-down, minimum} 980 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 880 0 0 {name=MDECN1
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
N 1300 850 1300 830 {lab=DEC_NA}
C {lab_pin.sym} 1300 830 0 1 {name=l27_D lab=DEC_NA}
N 1260 880 1240 880 {lab=XP}
C {lab_pin.sym} 1240 880 0 0 {name=l27_G lab=XP}
N 1300 910 1300 930 {lab=VSS}
C {lab_pin.sym} 1300 930 0 1 {name=l27_S lab=VSS}
N 1300 880 1320 880 {lab=VSS}
C {lab_pin.sym} 1320 880 0 1 {name=l27_B lab=VSS}
T {decision flag pull-down, minimum} 1340 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1640 880 0 0 {name=MDECN2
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
N 1660 850 1660 830 {lab=DEC}
C {lab_pin.sym} 1660 830 0 1 {name=l28_D lab=DEC}
N 1620 880 1600 880 {lab=STROBE_B}
C {lab_pin.sym} 1600 880 0 0 {name=l28_G lab=STROBE_B}
N 1660 910 1660 930 {lab=VSS}
C {lab_pin.sym} 1660 930 0 1 {name=l28_S lab=VSS}
N 1660 880 1680 880 {lab=VSS}
C {lab_pin.sym} 1680 880 0 1 {name=l28_B lab=VSS}
T {clears the flag as soon as the strobe falls} 1700 920 0 0 0.2 0.2 {}
C {capa.sym} 2000 880 0 0 {name=CW_TAILN
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 2000 850 2000 830 {lab=TAILN}
C {lab_pin.sym} 2000 830 0 1 {name=l29_p lab=TAILN}
N 2000 910 2000 930 {lab=VSS}
C {lab_pin.sym} 2000 930 0 1 {name=l29_m lab=VSS}
T {wire estimate} 2060 920 0 0 0.2 0.2 {}
C {capa.sym} 2360 880 0 0 {name=CW_DRP
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 2360 850 2360 830 {lab=DRP}
C {lab_pin.sym} 2360 830 0 1 {name=l30_p lab=DRP}
N 2360 910 2360 930 {lab=VSS}
C {lab_pin.sym} 2360 930 0 1 {name=l30_m lab=VSS}
T {wire estimate} 2420 920 0 0 0.2 0.2 {}
C {capa.sym} 2720 880 0 0 {name=CW_DRN
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 2720 850 2720 830 {lab=DRN}
C {lab_pin.sym} 2720 830 0 1 {name=l31_p lab=DRN}
N 2720 910 2720 930 {lab=VSS}
C {lab_pin.sym} 2720 930 0 1 {name=l31_m lab=VSS}
T {wire estimate} 2780 920 0 0 0.2 0.2 {}
C {capa.sym} 200 1140 0 0 {name=CW_XN
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 200 1110 200 1090 {lab=XN}
C {lab_pin.sym} 200 1090 0 1 {name=l32_p lab=XN}
N 200 1170 200 1190 {lab=VSS}
C {lab_pin.sym} 200 1190 0 1 {name=l32_m lab=VSS}
T {wire estimate} 260 1180 0 0 0.2 0.2 {}
C {capa.sym} 560 1140 0 0 {name=CW_XP
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 560 1110 560 1090 {lab=XP}
C {lab_pin.sym} 560 1090 0 1 {name=l33_p lab=XP}
N 560 1170 560 1190 {lab=VSS}
C {lab_pin.sym} 560 1190 0 1 {name=l33_m lab=VSS}
T {wire estimate} 620 1180 0 0 0.2 0.2 {}
C {capa.sym} 920 1140 0 0 {name=CW_SETP
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 920 1110 920 1090 {lab=SETP}
C {lab_pin.sym} 920 1090 0 1 {name=l34_p lab=SETP}
N 920 1170 920 1190 {lab=VSS}
C {lab_pin.sym} 920 1190 0 1 {name=l34_m lab=VSS}
T {wire estimate} 980 1180 0 0 0.2 0.2 {}
C {capa.sym} 1280 1140 0 0 {name=CW_SETN
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1280 1110 1280 1090 {lab=SETN}
C {lab_pin.sym} 1280 1090 0 1 {name=l35_p lab=SETN}
N 1280 1170 1280 1190 {lab=VSS}
C {lab_pin.sym} 1280 1190 0 1 {name=l35_m lab=VSS}
T {wire estimate} 1340 1180 0 0 0.2 0.2 {}
C {capa.sym} 1640 1140 0 0 {name=CW_DISCB
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 1640 1110 1640 1090 {lab=DISCB}
C {lab_pin.sym} 1640 1090 0 1 {name=l36_p lab=DISCB}
N 1640 1170 1640 1190 {lab=VSS}
C {lab_pin.sym} 1640 1190 0 1 {name=l36_m lab=VSS}
T {wire estimate} 1700 1180 0 0 0.2 0.2 {}
C {capa.sym} 2000 1140 0 0 {name=CW_STROBE_B
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 2000 1110 2000 1090 {lab=STROBE_B}
C {lab_pin.sym} 2000 1090 0 1 {name=l37_p lab=STROBE_B}
N 2000 1170 2000 1190 {lab=VSS}
C {lab_pin.sym} 2000 1190 0 1 {name=l37_m lab=VSS}
T {wire estimate} 2060 1180 0 0 0.2 0.2 {}
C {capa.sym} 2360 1140 0 0 {name=CW_DEC_PA
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 2360 1110 2360 1090 {lab=DEC_PA}
C {lab_pin.sym} 2360 1090 0 1 {name=l38_p lab=DEC_PA}
N 2360 1170 2360 1190 {lab=VSS}
C {lab_pin.sym} 2360 1190 0 1 {name=l38_m lab=VSS}
T {wire estimate} 2420 1180 0 0 0.2 0.2 {}
C {capa.sym} 2720 1140 0 0 {name=CW_DEC_NA
m=1
value=1f
footprint=1206
device="ceramic capacitor"}
N 2720 1110 2720 1090 {lab=DEC_NA}
C {lab_pin.sym} 2720 1090 0 1 {name=l39_p lab=DEC_NA}
N 2720 1170 2720 1190 {lab=VSS}
C {lab_pin.sym} 2720 1190 0 1 {name=l39_m lab=VSS}
T {wire estimate} 2780 1180 0 0 0.2 0.2 {}
C {capa.sym} 200 1400 0 0 {name=CW_DISC
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 200 1370 200 1350 {lab=DISC}
C {lab_pin.sym} 200 1350 0 1 {name=l40_p lab=DISC}
N 200 1430 200 1450 {lab=VSS}
C {lab_pin.sym} 200 1450 0 1 {name=l40_m lab=VSS}
T {wire estimate} 260 1440 0 0 0.2 0.2 {}
C {capa.sym} 560 1400 0 0 {name=CW_DEC
m=1
value=2f
footprint=1206
device="ceramic capacitor"}
N 560 1370 560 1350 {lab=DEC}
C {lab_pin.sym} 560 1350 0 1 {name=l41_p lab=DEC}
N 560 1430 560 1450 {lab=VSS}
C {lab_pin.sym} 560 1450 0 1 {name=l41_m lab=VSS}
T {wire estimate} 620 1440 0 0 0.2 0.2 {}
