v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 100 -480 0 0 {name=p1 lab=CLK40}
C {ipin.sym} 100 -440 0 0 {name=p2 lab=STROBE_EN}
C {ipin.sym} 1560 -480 0 0 {name=p4 lab=BUSY_CLR}
C {ipin.sym} 100 -400 0 0 {name=p3 lab=RANGE}
C {ipin.sym} 1560 -400 0 0 {name=p5 lab=DISC}
C {ipin.sym} 600 145 0 0 {name=p8 lab=DEC}
C {ipin.sym} 240 270 0 0 {name=p7 lab=IOSC}
C {opin.sym} 1760 260 0 0 {name=p9 lab=STROBE}
C {opin.sym} 2240 -300 0 0 {name=p6 lab=BUSY}
C {iopin.sym} 100 560 0 0 {name=p10 lab=VDD}
C {iopin.sym} 100 600 0 0 {name=p11 lab=VSS}
T {Strobe select, start one-shot, busy flag and current-starved loop} 100 -760 0 0 0.4 0.4 {}
T {Slow range: STROBE follows CLK40. Fast range: a CLK40 edge fires a start pulse and sets BUSY, each above decision returns} 100 -720 0 0 0.25 0.25 {}
T {through the starved pair as the next strobe, and a below decision clears BUSY. CLK40 starts are blocked while BUSY is set.} 100 -695 0 0 0.25 0.25 {}
T {Strobe select and start one-shot} 100 -620 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} 200 -400 0 0 {name=x_rangeb VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 100 -400 160 -400 {}
C {sky130_stdcells/nand3_1.sym} 400 -440 0 0 {name=x_slow VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {slow strobe gate} 350 -500 0 0 0.2 0.2 {}
N 240 -400 340 -400 {}
C {lab_wire.sym} 290 -400 0 0 {name=l9 lab=RANGE_B}
N 100 -440 340 -440 {}
N 100 -480 340 -480 {}
N 460 -440 520 -440 {}
C {lab_pin.sym} 520 -440 0 1 {name=l13 lab=SLOW_N}
C {sky130_stdcells/nand2_1.sym} 400 -260 0 0 {name=x_clkf VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {fast clock gate, idle in the slow range} 330 -200 0 0 0.2 0.2 {}
N 300 -480 300 -280 {}
N 300 -280 340 -280 {}
N 130 -400 130 -240 {}
N 130 -240 340 -240 {}
C {sky130_stdcells/inv_1.sym} 540 -260 0 0 {name=x_clkfi VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 460 -260 500 -260 {}
C {lab_wire.sym} 480 -260 0 0 {name=l22 lab=CLKF_N}
N 580 -260 620 -260 {}
N 620 -260 620 -100 {}
N 620 -100 680 -100 {}
N 620 -260 620 -320 {}
N 620 -320 1150 -320 {}
N 1150 -320 1150 -260 {}
N 1150 -260 1180 -260 {}
C {lab_wire.sym} 700 -320 0 0 {name=l30 lab=CLKF}
C {sky130_stdcells/nor2b_1.sym} 700 -500 0 0 {name=x_enable VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {start enable: STROBE_EN and not BUSY} 640 -560 0 0 0.2 0.2 {}
N 640 -520 620 -520 {}
C {lab_pin.sym} 620 -520 0 0 {name=l34 lab=BUSY}
N 640 -480 620 -480 {}
C {lab_pin.sym} 620 -480 0 0 {name=l36 lab=STROBE_EN}
C {sky130_stdcells/dlxtn_1.sym} 900 -400 0 0 {name=x_enlatch VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {holds the enable while CLKF is high, so BUSY never cuts a start pulse} 820 -350 0 0 0.2 0.2 {}
N 760 -500 790 -500 {}
N 790 -500 790 -410 {}
N 790 -410 810 -410 {}
C {lab_wire.sym} 790 -460 0 0 {name=l42 lab=EN_D}
N 780 -320 780 -390 {}
N 780 -390 810 -390 {}
N 990 -410 1140 -410 {}
N 1140 -410 1140 -180 {}
N 1140 -180 1180 -180 {}
C {lab_wire.sym} 1060 -410 0 0 {name=l48 lab=EN_LAT}
C {sky130_fd_pr/pfet_01v8.sym} 720 -140 0 0 {name=MDL0P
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
spiceprefix=X}
N 740 -140 760 -140 {}
C {lab_pin.sym} 760 -140 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 720 -60 0 0 {name=MDL0N
L=2.5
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
N 740 -60 760 -60 {}
C {lab_pin.sym} 760 -60 0 1 {name=l54 lab=VSS}
N 740 -170 740 -190 {}
C {lab_pin.sym} 740 -190 0 0 {name=l56 lab=VDD}
N 740 -30 740 -10 {}
C {lab_pin.sym} 740 -10 0 0 {name=l58 lab=VSS}
N 700 -140 700 -60 {}
N 680 -100 700 -100 {}
N 740 -110 740 -90 {}
N 740 -100 820 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 -140 0 0 {name=MDL1P
L=2.5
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
N 880 -140 900 -140 {}
C {lab_pin.sym} 900 -140 0 1 {name=l65 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 860 -60 0 0 {name=MDL1N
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
spiceprefix=X}
N 880 -60 900 -60 {}
C {lab_pin.sym} 900 -60 0 1 {name=l68 lab=VSS}
N 880 -170 880 -190 {}
C {lab_pin.sym} 880 -190 0 0 {name=l70 lab=VDD}
N 880 -30 880 -10 {}
C {lab_pin.sym} 880 -10 0 0 {name=l72 lab=VSS}
N 840 -140 840 -60 {}
N 820 -100 840 -100 {}
N 880 -110 880 -90 {}
N 880 -100 960 -100 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -140 0 0 {name=MDL2P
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
spiceprefix=X}
N 1020 -140 1040 -140 {}
C {lab_pin.sym} 1040 -140 0 1 {name=l79 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=MDL2N
L=2.5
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
N 1020 -60 1040 -60 {}
C {lab_pin.sym} 1040 -60 0 1 {name=l82 lab=VSS}
N 1020 -170 1020 -190 {}
C {lab_pin.sym} 1020 -190 0 0 {name=l84 lab=VDD}
N 1020 -30 1020 -10 {}
C {lab_pin.sym} 1020 -10 0 0 {name=l86 lab=VSS}
N 980 -140 980 -60 {}
N 960 -100 980 -100 {}
N 1020 -110 1020 -90 {}
N 1020 -100 1100 -100 {}
N 680 -100 700 -100 {}
C {lab_wire.sym} 800 -100 0 0 {name=l92 lab=DLY1}
C {lab_wire.sym} 940 -100 0 0 {name=l93 lab=DLY2}
T {MDL0N, MDL1P, MDL2N: W 0.42 L 2.5 set the start pulse near 2.5 ns, longer than a slow first decision.} 680 20 0 0 0.2 0.2 {}
T {MDL0P, MDL1N, MDL2P: L 0.5, so the chain recovers inside the low half of CLK40 at ss} 680 40 0 0 0.2 0.2 {}
N 1100 -100 1120 -100 {}
N 1120 -100 1120 -220 {}
N 1120 -220 1180 -220 {}
C {lab_wire.sym} 1080 -100 0 0 {name=l99 lab=CLKD_N}
C {sky130_stdcells/nand3_1.sym} 1240 -220 0 0 {name=x_start VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {start pulse: CLKF and not delayed CLKF} 1180 -140 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1380 -220 0 0 {name=x_starti VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 1300 -220 1340 -220 {}
C {lab_wire.sym} 1320 -220 0 0 {name=l104 lab=START_N}
T {Busy flag} 1600 -620 0 0 0.4 0.4 {}
T {BUSY = START or (BUSY and HOLD). BUSY_CLR or STROBE_EN low clears it.} 1600 -585 0 0 0.2 0.2 {}
C {sky130_stdcells/and4b_1.sym} 1700 -420 0 0 {name=x_hold VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {HOLD while above, enabled and not cleared} 1640 -330 0 0 0.2 0.2 {}
N 1560 -480 1640 -480 {}
N 1640 -440 1620 -440 {}
C {lab_pin.sym} 1620 -440 0 0 {name=l111 lab=STROBE_EN}
N 1560 -400 1640 -400 {}
N 1640 -360 1620 -360 {}
C {lab_pin.sym} 1620 -360 0 0 {name=l114 lab=RANGE}
C {sky130_stdcells/a21oi_1.sym} 1900 -300 0 0 {name=x_busy VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {set-dominant AOI} 1840 -240 0 0 0.2 0.2 {}
N 1760 -420 1790 -420 {}
N 1790 -420 1790 -300 {}
N 1790 -300 1820 -300 {}
C {lab_wire.sym} 1780 -420 0 0 {name=l120 lab=HOLD}
N 1420 -220 1810 -220 {}
N 1810 -220 1810 -260 {}
N 1810 -260 1820 -260 {}
C {lab_wire.sym} 1500 -220 0 0 {name=l124 lab=START}
C {sky130_stdcells/inv_1.sym} 2060 -300 0 0 {name=x_busyi VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
N 1980 -300 2020 -300 {}
C {lab_wire.sym} 2000 -300 0 0 {name=l127 lab=BUSY_N}
N 2100 -300 2240 -300 {}
N 2140 -300 2140 -380 {}
N 2140 -380 1800 -380 {}
N 1800 -380 1800 -340 {}
N 1800 -340 1820 -340 {}
C {sky130_stdcells/nand2_1.sym} 2300 -140 0 0 {name=x_bd VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
T {loop runs while busy and above} 2240 -80 0 0 0.2 0.2 {}
N 2200 -300 2200 -160 {}
N 2200 -160 2240 -160 {}
N 2240 -120 2220 -120 {}
C {lab_pin.sym} 2220 -120 0 0 {name=l138 lab=DISC}
N 2360 -140 2400 -140 {}
C {lab_pin.sym} 2400 -140 0 1 {name=l140 lab=BD_N}
T {Starving bias and current-starved pair} 100 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MOSCB
L=2
W=0.5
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
N 320 300 340 300 {}
C {lab_pin.sym} 340 300 0 1 {name=l144 lab=VSS}
N 240 270 280 270 {}
N 280 270 320 270 {}
N 280 270 280 300 {}
N 320 330 320 350 {}
C {lab_pin.sym} 320 350 0 0 {name=l149 lab=VSS}
T {MOSCB: IOSC diode, L 2 for mirror accuracy} 180 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=MOSCC
L=3
W=4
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
N 480 300 500 300 {}
C {lab_pin.sym} 500 300 0 1 {name=l153 lab=VSS}
N 480 270 480 330 {}
N 480 330 480 350 {}
C {lab_pin.sym} 480 350 0 0 {name=l156 lab=VSS}
T {MOSCC: W 4 L 3 gate capacitor keeps loop edges off the bias} 380 230 0 0 0.2 0.2 {}
N 280 300 280 380 {}
N 280 380 440 380 {}
N 440 380 660 380 {}
N 660 380 960 380 {}
N 440 300 440 380 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 100 0 0 {name=MSA_P0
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
N 720 100 740 100 {}
C {lab_pin.sym} 740 100 0 1 {name=l165 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 100 0 1 {name=MSA_P1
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
N 820 100 800 100 {}
C {lab_pin.sym} 800 100 0 0 {name=l168 lab=VDD}
N 720 70 720 50 {}
C {lab_pin.sym} 720 50 0 0 {name=l170 lab=VDD}
N 820 70 820 50 {}
C {lab_pin.sym} 820 50 0 0 {name=l172 lab=VDD}
N 860 100 880 100 {}
C {lab_pin.sym} 880 100 0 1 {name=l174 lab=RANGE}
N 720 130 720 160 {}
N 720 160 820 160 {}
N 820 160 820 130 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 190 0 0 {name=MSA_N0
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
N 720 190 700 190 {}
C {lab_pin.sym} 700 190 0 0 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MSA_N1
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
N 720 250 700 250 {}
C {lab_pin.sym} 700 250 0 0 {name=l183 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 310 0 0 {name=MSA_NS
L=2
W=12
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
N 720 310 700 310 {}
C {lab_pin.sym} 700 310 0 0 {name=l186 lab=VSS}
N 720 340 720 360 {}
C {lab_pin.sym} 720 360 0 0 {name=l188 lab=VSS}
N 680 100 680 145 {}
N 680 145 680 190 {}
N 600 145 680 145 {}
N 680 250 660 250 {}
C {lab_pin.sym} 660 250 0 0 {name=l193 lab=RANGE}
N 680 310 660 310 {}
N 660 310 660 380 {}
C {lab_wire.sym} 720 220 0 0 {name=l196 lab=SA_M}
C {lab_wire.sym} 720 280 0 0 {name=l197 lab=SA_S}
T {MSA_NS W 12, MSB_NS W 6 (L 2): the IOSC ratio sets the loop period. MSB_NS starves the low phase of STROBE, so it is the weaker one.} 540 470 0 0 0.2 0.2 {}
T {MSA_P1, MSA_N1: hold the pair idle in the slow range. MSB_P W 0.84 for the DEC_D rise at ss. Other switches minimum.} 540 490 0 0 0.2 0.2 {}
N 820 160 880 160 {}
N 880 160 960 160 {}
N 960 160 980 160 {}
C {lab_wire.sym} 930 160 0 0 {name=l203 lab=DLD1}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MLD1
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
spiceprefix=X}
N 880 220 880 160 {}
N 920 190 920 220 {}
N 920 220 920 250 {}
N 920 250 920 270 {}
C {lab_pin.sym} 920 270 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=MSB_P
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
N 1020 100 1040 100 {}
C {lab_pin.sym} 1040 100 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 190 0 0 {name=MSB_N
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
N 1020 190 1040 190 {}
C {lab_pin.sym} 1040 190 0 1 {name=l215 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MSB_NS
L=2
W=6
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
N 1020 250 1040 250 {}
C {lab_pin.sym} 1040 250 0 1 {name=l218 lab=VSS}
N 1020 70 1020 50 {}
C {lab_pin.sym} 1020 50 0 0 {name=l220 lab=VDD}
N 980 100 980 160 {}
N 980 160 980 190 {}
N 1020 130 1020 145 {}
N 1020 145 1020 160 {}
N 1020 280 1020 300 {}
C {lab_pin.sym} 1020 300 0 0 {name=l226 lab=VSS}
N 980 250 960 250 {}
N 960 250 960 380 {}
C {lab_wire.sym} 1020 220 0 0 {name=l229 lab=SB_S}
N 1020 145 1080 145 {}
N 1080 145 1200 145 {}
C {lab_pin.sym} 1200 145 0 1 {name=l232 lab=DEC_D}
C {sky130_fd_pr/nfet_01v8.sym} 1100 210 0 0 {name=MLD2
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
spiceprefix=X}
N 1080 210 1080 145 {}
N 1120 180 1120 210 {}
N 1120 210 1120 240 {}
N 1120 240 1120 260 {}
C {lab_pin.sym} 1120 260 0 0 {name=l238 lab=VSS}
T {MLD1, MLD2: W 0.42 L 0.5 gate loads (cut from W 1.4 L 1) and about 8 to 9 fF of drawn core wiring each set the starved fall, most of the loop period} 860 300 0 0 0.2 0.2 {}
T {Strobe driver} 1400 0 0 0 0.4 0.4 {}
T {STROBE = not (SLOW_N and START_N and (BD_N or DEC_D))} 1400 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 200 0 0 {name=MSOP0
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
model=pfet_01v8
spiceprefix=X}
N 1380 200 1400 200 {}
C {lab_pin.sym} 1400 200 0 1 {name=l244 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 200 0 0 {name=MSOP1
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
model=pfet_01v8
spiceprefix=X}
N 1500 200 1520 200 {}
C {lab_pin.sym} 1520 200 0 1 {name=l247 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 140 0 0 {name=MSOP3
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
spiceprefix=X}
N 1620 140 1640 140 {}
C {lab_pin.sym} 1640 140 0 1 {name=l250 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MSOP2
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
spiceprefix=X}
N 1620 200 1640 200 {}
C {lab_pin.sym} 1640 200 0 1 {name=l253 lab=VDD}
N 1380 170 1380 150 {}
C {lab_pin.sym} 1380 150 0 0 {name=l255 lab=VDD}
N 1500 170 1500 150 {}
C {lab_pin.sym} 1500 150 0 0 {name=l257 lab=VDD}
N 1620 110 1620 90 {}
C {lab_pin.sym} 1620 90 0 0 {name=l259 lab=VDD}
C {lab_wire.sym} 1620 170 0 0 {name=l260 lab=SO_P1}
N 1380 230 1380 260 {}
N 1380 260 1500 260 {}
N 1500 260 1620 260 {}
N 1620 260 1760 260 {}
N 1500 230 1500 260 {}
N 1620 230 1620 260 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 320 0 0 {name=MSON0
L=0.15
W=1.5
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
N 1500 320 1520 320 {}
C {lab_pin.sym} 1520 320 0 1 {name=l269 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 380 0 0 {name=MSON1
L=0.15
W=1.5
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
N 1500 380 1520 380 {}
C {lab_pin.sym} 1520 380 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 440 0 0 {name=MSON2
L=0.15
W=1.5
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
N 1500 440 1520 440 {}
C {lab_pin.sym} 1520 440 0 1 {name=l275 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 440 0 0 {name=MSON3
L=0.15
W=1.5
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
N 1620 440 1640 440 {}
C {lab_pin.sym} 1640 440 0 1 {name=l278 lab=VSS}
N 1500 290 1500 260 {}
C {lab_wire.sym} 1500 350 0 0 {name=l280 lab=SO_N1}
N 1500 410 1620 410 {}
C {lab_wire.sym} 1560 410 0 0 {name=l282 lab=SO_N2}
N 1500 470 1500 490 {}
C {lab_pin.sym} 1500 490 0 0 {name=l284 lab=VSS}
N 1620 470 1620 490 {}
C {lab_pin.sym} 1620 490 0 0 {name=l286 lab=VSS}
N 1340 200 1320 200 {}
C {lab_pin.sym} 1320 200 0 0 {name=l288 lab=SLOW_N}
N 1460 200 1440 200 {}
C {lab_pin.sym} 1440 200 0 0 {name=l290 lab=START_N}
N 1580 140 1560 140 {}
C {lab_pin.sym} 1560 140 0 0 {name=l292 lab=DEC_D}
N 1580 200 1560 200 {}
C {lab_pin.sym} 1560 200 0 0 {name=l294 lab=BD_N}
N 1460 320 1440 320 {}
C {lab_pin.sym} 1440 320 0 0 {name=l296 lab=SLOW_N}
N 1460 380 1440 380 {}
C {lab_pin.sym} 1440 380 0 0 {name=l298 lab=START_N}
N 1460 440 1440 440 {}
C {lab_pin.sym} 1440 440 0 0 {name=l300 lab=BD_N}
N 1580 440 1560 440 {}
C {lab_pin.sym} 1560 440 0 0 {name=l302 lab=DEC_D}
T {pull-downs W 1.5, start pull-up W 1, series pair W 2, sized for about 20 fF of STROBE wiring} 1680 320 0 0 0.2 0.2 {}
T {and latch gates. MSOP0 W 0.6: the 40 MHz edge needs little, and SLOW_N toggles every cycle.} 1680 340 0 0 0.2 0.2 {}
T {DEC_D drives the driver directly, so the loop edge} 1680 360 0 0 0.2 0.2 {}
T {passes no extra gate. MSOP2 (BD_N) sits next to STROBE, so SO_P1 stays idle in the slow range.} 1680 380 0 0 0.2 0.2 {}
N 100 560 140 560 {}
C {lab_pin.sym} 140 560 0 1 {name=l308 lab=VDD}
N 100 600 140 600 {}
C {lab_pin.sym} 140 600 0 1 {name=l310 lab=VSS}
