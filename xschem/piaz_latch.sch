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
T {STROBE high evaluates INP - INN into XN and XP. The SR latch holds DISC while STROBE is low. DEC pulses once a decision is made.} 200 -520 0 0 0.25 0.25 {}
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
T {DEC = STROBE and not (XN and XP). It falls with the strobe, without waiting for the reset.} 1900 -400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1950 -270 0 0 {name=MSBIP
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
N 1970 -270 1990 -270 {}
C {lab_pin.sym} 1990 -270 0 1 {name=l182 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -190 0 0 {name=MSBIN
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
N 1970 -190 1990 -190 {}
C {lab_pin.sym} 1990 -190 0 1 {name=l185 lab=VSS}
N 1970 -300 1970 -320 {}
C {lab_pin.sym} 1970 -320 0 0 {name=l187 lab=VDD}
N 1970 -160 1970 -140 {}
C {lab_pin.sym} 1970 -140 0 0 {name=l189 lab=VSS}
N 1930 -270 1930 -190 {}
N 1910 -230 1930 -230 {}
C {lab_pin.sym} 1910 -230 0 0 {name=l192 lab=STROBE}
N 1970 -240 1970 -220 {}
N 1970 -230 2030 -230 {}
T {MSBI: minimum, little strobe load} 1910 -120 0 0 0.2 0.2 {}
C {lab_wire.sym} 2010 -230 0 0 {name=l196 lab=STROBE_B}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -280 0 0 {name=MDECP0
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
spiceprefix=X}
N 2220 -280 2240 -280 {}
C {lab_pin.sym} 2240 -280 0 1 {name=l199 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -280 0 0 {name=MDECP1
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
spiceprefix=X}
N 2340 -280 2360 -280 {}
C {lab_pin.sym} 2360 -280 0 1 {name=l202 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -190 0 0 {name=MDECP2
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
spiceprefix=X}
N 2340 -190 2360 -190 {}
C {lab_pin.sym} 2360 -190 0 1 {name=l205 lab=VDD}
N 2220 -310 2220 -330 {}
N 2220 -330 2340 -330 {}
N 2340 -310 2340 -330 {}
C {lab_pin.sym} 2220 -330 0 0 {name=l209 lab=VDD}
N 2220 -250 2220 -230 {}
N 2220 -230 2340 -230 {}
N 2340 -230 2340 -250 {}
N 2340 -230 2340 -220 {}
C {lab_wire.sym} 2280 -230 0 0 {name=l214 lab=DEC_PA}
N 2180 -280 2160 -280 {}
C {lab_pin.sym} 2160 -280 0 0 {name=l216 lab=XN}
N 2300 -280 2280 -280 {}
C {lab_pin.sym} 2280 -280 0 0 {name=l218 lab=XP}
N 2300 -190 2280 -190 {}
C {lab_pin.sym} 2280 -190 0 0 {name=l220 lab=STROBE_B}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -80 0 0 {name=MDECN0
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
N 2340 -80 2360 -80 {}
C {lab_pin.sym} 2360 -80 0 1 {name=l223 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2320 -10 0 0 {name=MDECN1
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
N 2340 -10 2360 -10 {}
C {lab_pin.sym} 2360 -10 0 1 {name=l226 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2460 -80 0 0 {name=MDECN2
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
N 2480 -80 2500 -80 {}
C {lab_pin.sym} 2500 -80 0 1 {name=l229 lab=VSS}
N 2340 -160 2340 -130 {}
N 2340 -130 2340 -110 {}
N 2340 -130 2480 -130 {}
N 2480 -130 2480 -110 {}
N 2340 -50 2340 -40 {}
C {lab_wire.sym} 2340 -45 0 0 {name=l235 lab=DEC_NA}
N 2340 20 2340 40 {}
C {lab_pin.sym} 2340 40 0 0 {name=l237 lab=VSS}
N 2480 -50 2480 -30 {}
C {lab_pin.sym} 2480 -30 0 0 {name=l239 lab=VSS}
N 2300 -80 2280 -80 {}
C {lab_pin.sym} 2280 -80 0 0 {name=l241 lab=XN}
N 2300 -10 2280 -10 {}
C {lab_pin.sym} 2280 -10 0 0 {name=l243 lab=XP}
N 2440 -80 2420 -80 {}
C {lab_pin.sym} 2420 -80 0 0 {name=l245 lab=STROBE_B}
N 2480 -130 2560 -130 {}
T {pull-ups W 0.84: series pair sized up} 2380 -300 0 0 0.2 0.2 {}
T {MDECN2 clears the flag as soon as the strobe falls} 2500 -60 0 0 0.2 0.2 {}
T {pull-downs minimum} 2360 60 0 0 0.2 0.2 {}
