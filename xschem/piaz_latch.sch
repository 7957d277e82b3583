v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 340 20 0 0 {name=p2 lab=INP}
C {ipin.sym} 860 20 0 1 {name=p3 lab=INN}
C {ipin.sym} 500 130 0 0 {name=p4 lab=STROBE}
C {opin.sym} 1690 -160 0 0 {name=p6 lab=DISC}
C {opin.sym} 2560 -130 0 0 {name=p7 lab=DEC}
C {iopin.sym} 240 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} 660 200 0 0 {name=p5 lab=VSS}
T {Clocked regenerative latch} 200 -560 0 0 0.4 0.4 {}
T {STROBE high evaluates INP - INN into XN and XP. The SR latch holds DISC while STROBE is low. DEC is high from the decision until XN and XP are reset.} 200 -520 0 0 0.25 0.25 {}
T {StrongARM stage} 200 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=MRXN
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
N 320 -250 300 -250 {}
C {lab_pin.sym} 300 -250 0 0 {name=l5 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -250 0 0 {name=MXPP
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
spiceprefix=X}
N 440 -250 460 -250 {}
C {lab_pin.sym} 460 -250 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -250 0 1 {name=MXPN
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
spiceprefix=X}
N 760 -250 740 -250 {}
C {lab_pin.sym} 740 -250 0 0 {name=l11 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 1 {name=MRXP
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
N 880 -250 900 -250 {}
C {lab_pin.sym} 900 -250 0 1 {name=l14 lab=VDD}
T {MRXN, MRXP: reset, minimum for a light strobe load} 140 -330 0 0 0.2 0.2 {}
T {MXPP, MXPN: lvt L 0.35,} 560 -380 0 0 0.2 0.2 {}
T {join the regeneration early} 560 -360 0 0 0.2 0.2 {}
N 320 -280 320 -300 {}
N 320 -300 440 -300 {}
N 440 -300 760 -300 {}
N 760 -300 880 -300 {}
N 440 -280 440 -300 {}
N 760 -280 760 -300 {}
N 880 -280 880 -300 {}
N 240 -300 320 -300 {}
N 280 -250 260 -250 {}
C {lab_pin.sym} 260 -250 0 0 {name=l27 lab=STROBE}
N 920 -250 940 -250 {}
C {lab_pin.sym} 940 -250 0 1 {name=l29 lab=STROBE}
N 320 -220 320 -200 {}
N 320 -200 440 -200 {}
N 880 -220 880 -200 {}
N 880 -200 760 -200 {}
N 440 -220 440 -130 {}
N 760 -220 760 -130 {}
C {lab_wire.sym} 440 -190 0 0 {name=l36 lab=XN}
C {lab_wire.sym} 760 -190 0 0 {name=l37 lab=XP}
C {sky130_fd_pr/nfet_01v8.sym} 420 -100 0 0 {name=MXNP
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
spiceprefix=X}
N 440 -100 420 -100 {}
C {lab_pin.sym} 420 -100 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 780 -100 0 1 {name=MXNN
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
spiceprefix=X}
N 760 -100 780 -100 {}
C {lab_pin.sym} 780 -100 0 1 {name=l43 lab=VSS}
T {MXNP, MXNN: cross-coupled NMOS,} 480 -120 0 0 0.2 0.2 {}
T {minimum L for regeneration gm} 480 -100 0 0 0.2 0.2 {}
N 400 -250 400 -100 {}
N 400 -175 760 -175 {}
N 800 -250 800 -100 {}
N 800 -155 440 -155 {}
N 440 -70 440 -10 {}
N 760 -70 760 -10 {}
C {lab_wire.sym} 440 -40 0 0 {name=l52 lab=DRP}
C {lab_wire.sym} 760 -40 0 0 {name=l53 lab=DRN}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 20 0 0 {name=MINP
L=0.8
W=3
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
N 440 20 420 20 {}
C {lab_pin.sym} 420 20 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 20 0 1 {name=MINN
L=0.8
W=3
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
N 760 20 780 20 {}
C {lab_pin.sym} 780 20 0 1 {name=l59 lab=VSS}
T {MINP, MINN: lvt W 3 nf 2 L 0.8, 2.4 um2 for an offset sigma under 6 mV} 470 120 0 0 0.2 0.2 {}
N 340 20 400 20 {}
N 800 20 860 20 {}
N 440 50 440 80 {}
N 440 80 600 80 {}
N 600 80 760 80 {}
N 760 80 760 50 {}
C {lab_wire.sym} 520 80 0 0 {name=l67 lab=TAILN}
N 600 80 600 100 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 130 0 0 {name=MTAIL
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
N 600 130 620 130 {}
C {lab_pin.sym} 620 130 0 1 {name=l71 lab=VSS}
T {MTAIL: clocked tail, short L for a fast start} 640 160 0 0 0.2 0.2 {}
N 500 130 560 130 {}
N 600 160 600 200 {}
N 600 200 660 200 {}
T {Output SR latch} 1150 -440 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -220 0 0 {name=MISP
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
N 1220 -220 1240 -220 {}
C {lab_pin.sym} 1240 -220 0 1 {name=l79 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -140 0 0 {name=MISN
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
N 1220 -140 1240 -140 {}
C {lab_pin.sym} 1240 -140 0 1 {name=l82 lab=VSS}
N 1220 -250 1220 -270 {}
C {lab_pin.sym} 1220 -270 0 0 {name=l84 lab=VDD}
N 1220 -110 1220 -90 {}
C {lab_pin.sym} 1220 -90 0 0 {name=l86 lab=VSS}
N 1180 -220 1180 -140 {}
N 1160 -180 1180 -180 {}
C {lab_pin.sym} 1160 -180 0 0 {name=l89 lab=XN}
N 1220 -190 1220 -170 {}
N 1220 -180 1280 -180 {}
C {lab_wire.sym} 1260 -180 0 0 {name=l92 lab=SETP}
C {sky130_fd_pr/pfet_01v8.sym} 1200 40 0 0 {name=MIRP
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
N 1220 40 1240 40 {}
C {lab_pin.sym} 1240 40 0 1 {name=l95 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MIRN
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
N 1220 120 1240 120 {}
C {lab_pin.sym} 1240 120 0 1 {name=l98 lab=VSS}
N 1220 10 1220 -10 {}
C {lab_pin.sym} 1220 -10 0 0 {name=l100 lab=VDD}
N 1220 150 1220 170 {}
C {lab_pin.sym} 1220 170 0 0 {name=l102 lab=VSS}
N 1180 40 1180 120 {}
N 1160 80 1180 80 {}
C {lab_pin.sym} 1160 80 0 0 {name=l105 lab=XP}
N 1220 70 1220 90 {}
N 1220 80 1280 80 {}
C {lab_wire.sym} 1260 80 0 0 {name=l108 lab=SETN}
T {MIS, MIR: minimum inverters, equal load on XN and XP} 1100 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -260 0 0 {name=MQP1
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
N 1470 -260 1490 -260 {}
C {lab_pin.sym} 1490 -260 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 -200 0 0 {name=MQP0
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
N 1470 -200 1490 -200 {}
C {lab_pin.sym} 1490 -200 0 1 {name=l115 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 -120 0 0 {name=MQN0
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
N 1470 -120 1490 -120 {}
C {lab_pin.sym} 1490 -120 0 1 {name=l118 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1570 -120 0 0 {name=MQN1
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
N 1590 -120 1610 -120 {}
C {lab_pin.sym} 1610 -120 0 1 {name=l121 lab=VSS}
N 1470 -290 1470 -310 {}
C {lab_pin.sym} 1470 -310 0 0 {name=l123 lab=VDD}
N 1470 -230 1470 -230 {}
C {lab_wire.sym} 1470 -230 0 0 {name=l125 lab=MQ_p0}
N 1470 -170 1470 -160 {}
N 1470 -160 1470 -150 {}
N 1470 -160 1590 -160 {}
N 1590 -160 1590 -150 {}
N 1470 -90 1470 -70 {}
C {lab_pin.sym} 1470 -70 0 0 {name=l131 lab=VSS}
N 1590 -90 1590 -70 {}
C {lab_pin.sym} 1590 -70 0 0 {name=l133 lab=VSS}
N 1430 -200 1430 -120 {}
N 1410 -160 1430 -160 {}
C {lab_pin.sym} 1410 -160 0 0 {name=l136 lab=SETN}
N 1430 -260 1410 -260 {}
C {lab_pin.sym} 1410 -260 0 0 {name=l138 lab=DISCB}
N 1550 -120 1530 -120 {}
C {lab_pin.sym} 1530 -120 0 0 {name=l140 lab=DISCB}
N 1590 -160 1650 -160 {}
C {lab_wire.sym} 1630 -160 0 0 {name=l142 lab=DISC}
N 1650 -160 1690 -160 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 60 0 0 {name=MQBP1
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
N 1470 60 1490 60 {}
C {lab_pin.sym} 1490 60 0 1 {name=l146 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 120 0 0 {name=MQBP0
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
N 1470 120 1490 120 {}
C {lab_pin.sym} 1490 120 0 1 {name=l149 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 200 0 0 {name=MQBN0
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
N 1470 200 1490 200 {}
C {lab_pin.sym} 1490 200 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1570 200 0 0 {name=MQBN1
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
N 1590 200 1610 200 {}
C {lab_pin.sym} 1610 200 0 1 {name=l155 lab=VSS}
N 1470 30 1470 10 {}
C {lab_pin.sym} 1470 10 0 0 {name=l157 lab=VDD}
N 1470 90 1470 90 {}
C {lab_wire.sym} 1470 90 0 0 {name=l159 lab=MQB_p0}
N 1470 150 1470 160 {}
N 1470 160 1470 170 {}
N 1470 160 1590 160 {}
N 1590 160 1590 170 {}
N 1470 230 1470 250 {}
C {lab_pin.sym} 1470 250 0 0 {name=l165 lab=VSS}
N 1590 230 1590 250 {}
C {lab_pin.sym} 1590 250 0 0 {name=l167 lab=VSS}
N 1430 120 1430 200 {}
N 1410 160 1430 160 {}
C {lab_pin.sym} 1410 160 0 0 {name=l170 lab=SETP}
N 1430 60 1410 60 {}
C {lab_pin.sym} 1410 60 0 0 {name=l172 lab=DISC}
N 1550 200 1530 200 {}
C {lab_pin.sym} 1530 200 0 0 {name=l174 lab=DISC}
N 1590 160 1650 160 {}
C {lab_wire.sym} 1630 160 0 0 {name=l176 lab=DISCB}
T {MQ, MQB: minimum NOR pair, holds DISC while STROBE is low} 1400 270 0 0 0.2 0.2 {}
T {Decision flag} 1900 -440 0 0 0.4 0.4 {}
T {DEC = not (XN and XP). It falls only once the reset has recharged the low side, which sets the shortest low phase of STROBE in the fast range.} 1900 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -300 0 0 {name=MDECP0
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
N 1980 -300 1960 -300 {}
C {lab_pin.sym} 1960 -300 0 0 {name=l401 lab=XN}
N 2020 -330 2020 -350 {}
C {lab_pin.sym} 2020 -350 0 0 {name=l402 lab=VDD}
N 2020 -270 2020 -250 {}
C {lab_pin.sym} 2020 -250 0 0 {name=l403 lab=DEC}
N 2020 -300 2040 -300 {}
C {lab_pin.sym} 2040 -300 0 1 {name=l404 lab=VDD}

C {sky130_fd_pr/pfet_01v8.sym} 2140 -300 0 0 {name=MDECP1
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
N 2120 -300 2100 -300 {}
C {lab_pin.sym} 2100 -300 0 0 {name=l405 lab=XP}
N 2160 -330 2160 -350 {}
C {lab_pin.sym} 2160 -350 0 0 {name=l406 lab=VDD}
N 2160 -270 2160 -250 {}
C {lab_pin.sym} 2160 -250 0 0 {name=l407 lab=DEC}
N 2160 -300 2180 -300 {}
C {lab_pin.sym} 2180 -300 0 1 {name=l408 lab=VDD}

C {sky130_fd_pr/nfet_01v8.sym} 2000 -160 0 0 {name=MDECN0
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
model=nfet_01v8
spiceprefix=X}
N 1980 -160 1960 -160 {}
C {lab_pin.sym} 1960 -160 0 0 {name=l409 lab=XN}
N 2020 -190 2020 -210 {}
C {lab_pin.sym} 2020 -210 0 0 {name=l410 lab=DEC}
N 2020 -130 2020 -110 {}
C {lab_pin.sym} 2020 -110 0 0 {name=l411 lab=DEC_NA}
N 2020 -160 2040 -160 {}
C {lab_pin.sym} 2040 -160 0 1 {name=l412 lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 2000 -40 0 0 {name=MDECN1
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
model=nfet_01v8
spiceprefix=X}
N 1980 -40 1960 -40 {}
C {lab_pin.sym} 1960 -40 0 0 {name=l413 lab=XP}
N 2020 -70 2020 -90 {}
C {lab_pin.sym} 2020 -90 0 0 {name=l414 lab=DEC_NA}
N 2020 -10 2020 10 {}
C {lab_pin.sym} 2020 10 0 0 {name=l415 lab=VSS}
N 2020 -40 2040 -40 {}
C {lab_pin.sym} 2040 -40 0 1 {name=l416 lab=VSS}

T {weak pull-ups W 0.42, strong pull-downs W 0.84: the flag trips only when one side is well below the set inverters,} 1900 60 0 0 0.2 0.2 {}
T {never on the common droop of XN and XP, so the loop cannot reset the latch before the SR latch is set} 1900 80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 -130 0 1 {name=l398 lab=DEC}
