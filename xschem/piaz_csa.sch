v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Charge-sensitive amplifier} 0 -1600 0 0 0.5 0.5 {}
T {FB_CF and FB_KRUM are tied to CSA_OUT at the level above. The stability testbench breaks the loops there.} 0 -1540 0 0 0.25 0.25 {}
T {Wire loads (C3 to C29) are estimates until layout: 2 fF on the long nets (IN, CSA_OUT, FOLD, COMP), 1 fF on local nets and 0.5 fF between a unit and its switch.} 0 -1510 0 0 0.25 0.25 {}
T {Input and feedback capacitor} 0 -1400 0 0 0.4 0.4 {}
T {Cf upper unit with its top plate on IN.
In series, Cf is half a unit.} 240 -650 0 1 0.2 0.2 {}
T {Cf lower unit, one MIM unit, so the
ratios with Cth, CAC and Cinj hold} 240 -490 0 1 0.2 0.2 {}
T {bottom plate,
10% of a unit} 520 -540 0 0 0.2 0.2 {}
T {M27: off device, minimum width. Its junction
gives the floating Cf node a DC level.} 700 -420 0 0 0.2 0.2 {}
T {bottom plate,
10% of a unit} 140 -340 0 1 0.2 0.2 {}
T {Bias filter} 500 -1220 0 0 0.3 0.3 {}
T {M29: MOS capacitor,
about 200 fF of filter
capacitance beside the
gates of the bias units} 500 -1170 0 0 0.2 0.2 {}
T {M28: MOS resistor, L 11 um. With the gates of all
64 bias units it keeps the filter settling time
of 22 fast units.} 660 -920 0 0 0.2 0.2 {}
T {Folded cascode} 1000 -1400 0 0 0.4 0.4 {}
T {Input device, W 8 um.
Near weak inversion at 4 uA,
about 28 uA in the fast range.} 880 -730 0 0 0.2 0.2 {}
T {9 bias units, 4.5 uA (4 uA input
plus 0.5 uA output branch)} 1440 -1120 0 0 0.2 0.2 {}
T {lvt cascode, 0.5 uA. Keeps FOLD low, so
the bias units stay saturated at ss.} 1440 -880 0 0 0.2 0.2 {}
T {Load cascode, W 2 um for little
drain capacitance on CSA_OUT} 1440 -720 0 0 0.2 0.2 {}
T {Load, 2 bias units, 0.5 uA.
Long L for output resistance.} 1440 -520 0 0 0.2 0.2 {}
T {Fast range} 1900 -1400 0 0 0.4 0.4 {}
T {Extra source and load units, switched at the drain by RANGE} 1900 -1360 0 0 0.25 0.25 {}
T {wire, local net} 2140 -1010 0 0 0.2 0.2 {}
T {55 bias units, 27.5 uA in the fast range, for
a Cf loop over 3x the Krummenacher crossover at ff} 2160 -1120 0 0 0.2 0.2 {}
T {RANGE switch, W 2 um. It drops 0.1 V
at 27.5 uA, so the units keep their current.} 2160 -960 0 0 0.2 0.2 {}
T {wire, local net} 2140 -550 0 0 0.2 0.2 {}
T {RANGE switch, W 1 um} 2160 -650 0 0 0.2 0.2 {}
T {20 load units sink the extra output
current, so LOAD stays low} 2160 -510 0 0 0.2 0.2 {}
T {Krummenacher feedback} 0 -150 0 0 0.4 0.4 {}
T {IKRUM is one unit in the slow range and four in the fast range.} 0 -110 0 0 0.25 0.25 {}
T {M30, M32, M34, M36: IKRUM units, 15 nA each,
L 19 um for matching and trimmed for the
stack current} 1200 60 0 0 0.2 0.2 {}
T {M31: always on, minimum width, matches
the range switches
M33, M35, M37: RANGE switches, minimum
size, each carries one 15 nA unit} 1200 260 0 0 0.2 0.2 {}
T {Tail cascode, L 1 um. Isolates the unit
and switch drains from the tail node.} 760 420 0 0 0.2 0.2 {}
T {M8: Krummenacher pair, lvt W/L 0.42/1. Tail pole
above the fast crossover, headroom over IN.} 160 610 0 0 0.2 0.2 {}
T {M9: matches M8, short. Little load
on CSA_OUT, headroom over COMP.} 1060 570 0 0 0.2 0.2 {}
T {Compensation mirror} 1300 500 0 0 0.4 0.4 {}
T {One diode and one mirror unit in the slow range, four of each in the fast range.} 1300 540 0 0 0.25 0.25 {}
T {M12, M16, M20, M24: compensation mirror units, matched to the diode units
M13: always on, minimum width, matches the range switches
M17, M21, M25: RANGE switches, small, for little charge on IN} 140 1120 0 0 0.2 0.2 {}
T {M10, M14, M18, M22: compensation diode units, long L for weak inversion at 7.5 nA
M11: always on, minimum width, matches the range switches
M15, M19, M23: RANGE switches, minimum width, each carries one 7.5 nA unit} 1300 1120 0 0 0.2 0.2 {}
T {M26: MOS capacitor,
6 x 6 um. Keeps COMP
quiet at the loop
crossover.} 2380 900 0 0 0.2 0.2 {}
T {Slow range} 2680 500 0 0 0.4 0.4 {}
T {Extra COMP filter capacitance, switched in by RANGE_N} 2680 540 0 0 0.25 0.25 {}
T {wire, local net} 2960 780 0 0 0.2 0.2 {}
T {M44: MOS capacitor, 12 x 6 um, twice M26, so a large
hit moves COMP less. A larger one slows start-up.} 2820 600 0 0 0.2 0.2 {}
T {RANGE_N switch, minimum width. Off in the
fast range, where COMP must stay fast.} 2880 900 0 0 0.2 0.2 {}
T {Range control} 1760 -150 0 0 0.4 0.4 {}
T {M38, M39: RANGE inverter,
minimum width, static} 2020 60 0 0 0.2 0.2 {}
N 0 -760 260 -760 {}
N 260 -760 560 -760 {}
N 560 -760 1080 -760 {}
N 560 -700 560 -680 {}
N 260 -760 260 -710 {}
N 260 -650 260 -580 {}
N 260 -580 260 -560 {}
N 260 -560 260 -470 {}
N 260 -560 380 -560 {}
N 380 -560 460 -560 {}
N 460 -560 660 -560 {}
N 380 -500 380 -260 {}
N 460 -500 460 -260 {}
N 660 -490 660 -560 {}
N 620 -460 600 -460 {}
N 600 -460 600 -260 {}
N 660 -430 660 -260 {}
N 660 -460 700 -460 {}
N 260 -410 260 -360 {}
N 260 -360 160 -360 {}
N 160 -360 0 -360 {}
N 160 -300 160 -260 {}
N 160 -260 380 -260 {}
N 380 -260 460 -260 {}
N 460 -260 600 -260 {}
N 600 -260 660 -260 {}
N 660 -260 1120 -260 {}
N 1120 -260 1340 -260 {}
N 440 -1260 820 -1260 {}
N 820 -1260 1340 -1260 {}
N 730 -1140 760 -1140 {}
N 760 -1140 790 -1140 {}
N 790 -1140 820 -1140 {}
N 820 -1140 820 -1260 {}
N 760 -1100 880 -1100 {}
N 880 -1100 1000 -1100 {}
N 1000 -1100 1080 -1100 {}
N 1080 -1100 1300 -1100 {}
N 880 -1040 880 -1020 {}
N 1000 -1050 1000 -1100 {}
N 960 -1020 940 -1020 {}
N 1000 -1020 1040 -1020 {}
N 900 -950 1000 -950 {}
N 1000 -950 1000 -990 {}
N 1120 -760 1160 -760 {}
N 1120 -730 1120 -260 {}
N 1120 -790 1120 -1000 {}
N 1120 -1000 1220 -1000 {}
N 1220 -1000 1340 -1000 {}
N 1340 -1130 1340 -1260 {}
N 1340 -1100 1380 -1100 {}
N 1340 -1070 1340 -1000 {}
N 1340 -1000 1340 -930 {}
N 1340 -930 1340 -890 {}
N 1340 -860 1380 -860 {}
N 1220 -860 1300 -860 {}
N 1340 -830 1340 -800 {}
N 1340 -800 1340 -730 {}
N 1340 -700 1380 -700 {}
N 1220 -700 1300 -700 {}
N 1340 -670 1340 -530 {}
N 1340 -500 1380 -500 {}
N 1220 -500 1300 -500 {}
N 1340 -470 1340 -260 {}
N 1340 -1260 1960 -1260 {}
N 1340 -260 1960 -260 {}
N 1340 -930 1780 -930 {}
N 1780 -930 1960 -930 {}
N 1780 -870 1780 -850 {}
N 1340 -800 2240 -800 {}
N 2240 -800 2360 -800 {}
N 2240 -740 2240 -720 {}
N 1340 -670 1720 -670 {}
N 1720 -670 1780 -670 {}
N 1780 -670 1960 -670 {}
N 1780 -610 1780 -590 {}
N 1960 -1130 1960 -1260 {}
N 1920 -1100 1900 -1100 {}
N 1960 -1100 2000 -1100 {}
N 1960 -1070 1960 -1030 {}
N 1960 -1030 1960 -990 {}
N 1920 -960 1900 -960 {}
N 1960 -960 2000 -960 {}
N 1960 -1030 2080 -1030 {}
N 2080 -970 2080 -950 {}
N 1920 -640 1900 -640 {}
N 1960 -640 2000 -640 {}
N 1960 -610 1960 -570 {}
N 1960 -570 1960 -530 {}
N 1920 -500 1900 -500 {}
N 1960 -500 2000 -500 {}
N 1960 -470 1960 -260 {}
N 1960 -570 2080 -570 {}
N 2080 -510 2080 -490 {}
N 80 0 220 0 {}
N 220 0 500 0 {}
N 500 0 780 0 {}
N 780 0 1060 0 {}
N 60 30 180 30 {}
N 180 30 460 30 {}
N 460 30 740 30 {}
N 740 30 1020 30 {}
N 220 50 220 0 {}
N 180 80 180 30 {}
N 220 80 260 80 {}
N 220 110 220 170 {}
N 220 170 220 250 {}
N 220 280 260 280 {}
N 180 280 160 280 {}
N 220 170 280 170 {}
N 280 230 320 230 {}
N 220 310 220 360 {}
N 500 50 500 0 {}
N 460 80 460 30 {}
N 500 80 540 80 {}
N 500 110 500 170 {}
N 500 170 500 250 {}
N 500 280 540 280 {}
N 460 280 440 280 {}
N 500 170 560 170 {}
N 560 230 600 230 {}
N 500 310 500 360 {}
N 780 50 780 0 {}
N 740 80 740 30 {}
N 780 80 820 80 {}
N 780 110 780 170 {}
N 780 170 780 250 {}
N 780 280 820 280 {}
N 740 280 720 280 {}
N 780 170 840 170 {}
N 840 230 880 230 {}
N 780 310 780 360 {}
N 1060 50 1060 0 {}
N 1020 80 1020 30 {}
N 1060 80 1100 80 {}
N 1060 110 1060 170 {}
N 1060 170 1060 250 {}
N 1060 280 1100 280 {}
N 1020 280 1000 280 {}
N 1060 170 1120 170 {}
N 1120 230 1160 230 {}
N 1060 310 1060 360 {}
N 220 360 360 360 {}
N 360 360 460 360 {}
N 460 360 500 360 {}
N 500 360 640 360 {}
N 640 360 780 360 {}
N 780 360 1060 360 {}
N 360 420 360 440 {}
N 640 360 640 410 {}
N 600 440 580 440 {}
N 640 440 680 440 {}
N 640 470 640 490 {}
N 640 490 640 520 {}
N 500 550 500 520 {}
N 500 520 600 520 {}
N 600 520 640 520 {}
N 780 550 780 520 {}
N 780 520 640 520 {}
N 500 580 640 580 {}
N 780 580 640 580 {}
N 640 580 640 520 {}
N 640 490 1000 490 {}
N 1000 550 1000 570 {}
N 380 580 460 580 {}
N 820 580 840 580 {}
N 500 610 500 700 {}
N 780 610 780 660 {}
N 180 750 180 700 {}
N 140 780 120 780 {}
N 180 780 220 780 {}
N 180 810 180 850 {}
N 180 850 180 930 {}
N 180 960 220 960 {}
N 180 990 180 1080 {}
N 140 960 140 1040 {}
N 180 850 240 850 {}
N 240 910 280 910 {}
N 460 750 460 700 {}
N 420 780 400 780 {}
N 460 780 500 780 {}
N 460 810 460 850 {}
N 460 850 460 930 {}
N 460 960 500 960 {}
N 460 990 460 1080 {}
N 420 960 420 1040 {}
N 460 850 520 850 {}
N 520 910 560 910 {}
N 740 750 740 700 {}
N 700 780 680 780 {}
N 740 780 780 780 {}
N 740 810 740 850 {}
N 740 850 740 930 {}
N 740 960 780 960 {}
N 740 990 740 1080 {}
N 700 960 700 1040 {}
N 740 850 800 850 {}
N 800 910 840 910 {}
N 1020 750 1020 700 {}
N 980 780 960 780 {}
N 1020 780 1060 780 {}
N 1020 810 1020 850 {}
N 1020 850 1020 930 {}
N 1020 960 1060 960 {}
N 1020 990 1020 1080 {}
N 980 960 980 1040 {}
N 1020 850 1080 850 {}
N 1080 910 1120 910 {}
N 1340 750 1340 660 {}
N 1300 780 1280 780 {}
N 1340 780 1380 780 {}
N 1340 810 1340 850 {}
N 1340 850 1340 930 {}
N 1340 960 1380 960 {}
N 1340 990 1340 1080 {}
N 1300 960 1300 1040 {}
N 1340 850 1400 850 {}
N 1400 910 1440 910 {}
N 1620 750 1620 660 {}
N 1580 780 1560 780 {}
N 1620 780 1660 780 {}
N 1620 810 1620 850 {}
N 1620 850 1620 930 {}
N 1620 960 1660 960 {}
N 1620 990 1620 1080 {}
N 1580 960 1580 1040 {}
N 1620 850 1680 850 {}
N 1680 910 1720 910 {}
N 1900 750 1900 660 {}
N 1860 780 1840 780 {}
N 1900 780 1940 780 {}
N 1900 810 1900 850 {}
N 1900 850 1900 930 {}
N 1900 960 1940 960 {}
N 1900 990 1900 1080 {}
N 1860 960 1860 1040 {}
N 1900 850 1960 850 {}
N 1960 910 2000 910 {}
N 2180 750 2180 660 {}
N 2140 780 2120 780 {}
N 2180 780 2220 780 {}
N 2180 810 2180 850 {}
N 2180 850 2180 930 {}
N 2180 960 2220 960 {}
N 2180 990 2180 1080 {}
N 2140 960 2140 1040 {}
N 2180 850 2240 850 {}
N 2240 910 2280 910 {}
N 180 700 460 700 {}
N 460 700 500 700 {}
N 500 700 740 700 {}
N 740 700 1020 700 {}
N 780 660 1160 660 {}
N 1160 660 1220 660 {}
N 1220 660 1340 660 {}
N 1340 660 1620 660 {}
N 1620 660 1900 660 {}
N 1900 660 2180 660 {}
N 2180 660 2420 660 {}
N 2420 660 2520 660 {}
N 2520 660 2740 660 {}
N 140 1040 420 1040 {}
N 420 1040 700 1040 {}
N 700 1040 980 1040 {}
N 980 1040 1220 1040 {}
N 1220 1040 1300 1040 {}
N 1300 1040 1580 1040 {}
N 1580 1040 1860 1040 {}
N 1860 1040 2140 1040 {}
N 1220 660 1220 1040 {}
N 180 1080 460 1080 {}
N 460 1080 740 1080 {}
N 740 1080 1020 1080 {}
N 1020 1080 1340 1080 {}
N 1340 1080 1620 1080 {}
N 1620 1080 1900 1080 {}
N 1900 1080 2180 1080 {}
N 2180 1080 2580 1080 {}
N 2580 1080 2800 1080 {}
N 2420 720 2420 740 {}
N 2520 680 2520 660 {}
N 2490 720 2520 720 {}
N 2520 720 2550 720 {}
N 2550 720 2580 720 {}
N 2580 720 2580 1080 {}
N 2740 680 2740 660 {}
N 2710 720 2740 720 {}
N 2740 720 2770 720 {}
N 2770 720 2800 720 {}
N 2800 720 2800 760 {}
N 2800 760 2800 840 {}
N 2760 870 2740 870 {}
N 2800 870 2840 870 {}
N 2800 900 2800 1080 {}
N 2800 760 2900 760 {}
N 2900 820 2900 840 {}
N 1900 50 1900 20 {}
N 1900 80 1940 80 {}
N 1900 280 1940 280 {}
N 1900 310 1900 340 {}
N 1860 80 1840 80 {}
N 1840 80 1840 180 {}
N 1840 180 1840 280 {}
N 1840 280 1860 280 {}
N 1740 180 1840 180 {}
N 1900 110 1900 180 {}
N 1900 180 1900 250 {}
N 1900 180 2040 180 {}
N 2040 180 2120 180 {}
N 2040 240 2040 260 {}
C {ipin.sym} 0 -760 0 0 {name=p1 lab=IN}
C {opin.sym} 2360 -800 0 0 {name=p2 lab=CSA_OUT}
C {ipin.sym} 1740 180 0 0 {name=p3 lab=RANGE}
C {ipin.sym} 900 -950 0 0 {name=p4 lab=VBP}
C {ipin.sym} 1220 -860 0 0 {name=p5 lab=VCP}
C {ipin.sym} 1220 -500 0 0 {name=p6 lab=VBN}
C {ipin.sym} 1220 -700 0 0 {name=p7 lab=VCN}
C {ipin.sym} 60 30 0 0 {name=p8 lab=VBK}
C {ipin.sym} 380 580 0 0 {name=p9 lab=VREF}
C {ipin.sym} 0 -360 0 0 {name=p10 lab=FB_CF}
C {ipin.sym} 840 580 0 1 {name=p11 lab=FB_KRUM}
C {iopin.sym} 440 -1260 0 1 {name=p12 lab=VDD}
C {iopin.sym} 2800 1080 0 0 {name=p13 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -760 0 0 {name=M1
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
C {sky130_fd_pr/pfet_01v8.sym} 1320 -1100 0 0 {name=M2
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -1020 0 0 {name=M28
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
C {sky130_fd_pr/pfet_01v8.sym} 760 -1120 3 0 {name=M29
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -860 0 0 {name=M3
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 -700 0 0 {name=M4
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 -500 0 0 {name=M5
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -680 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -440 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 640 -460 0 0 {name=M27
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
C {sky130_fd_pr/pfet_01v8.sym} 200 80 0 0 {name=M30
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
C {sky130_fd_pr/pfet_01v8.sym} 200 280 0 0 {name=M31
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
C {sky130_fd_pr/pfet_01v8.sym} 480 80 0 0 {name=M32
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
C {sky130_fd_pr/pfet_01v8.sym} 480 280 0 0 {name=M33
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
C {sky130_fd_pr/pfet_01v8.sym} 760 80 0 0 {name=M34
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
C {sky130_fd_pr/pfet_01v8.sym} 760 280 0 0 {name=M35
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
C {sky130_fd_pr/pfet_01v8.sym} 1040 80 0 0 {name=M36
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
C {sky130_fd_pr/pfet_01v8.sym} 1040 280 0 0 {name=M37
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
C {sky130_fd_pr/pfet_01v8.sym} 1880 80 0 0 {name=M38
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
C {sky130_fd_pr/nfet_01v8.sym} 1880 280 0 0 {name=M39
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
C {sky130_fd_pr/pfet_01v8.sym} 620 440 0 0 {name=M7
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 580 0 0 {name=M8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 580 0 1 {name=M9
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 960 0 0 {name=M10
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
C {sky130_fd_pr/nfet_01v8.sym} 1320 780 0 0 {name=M11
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
C {sky130_fd_pr/nfet_01v8.sym} 160 960 0 0 {name=M12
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
C {sky130_fd_pr/nfet_01v8.sym} 160 780 0 0 {name=M13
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 960 0 0 {name=M14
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 780 0 0 {name=M15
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
C {sky130_fd_pr/nfet_01v8.sym} 440 960 0 0 {name=M16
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
C {sky130_fd_pr/nfet_01v8.sym} 440 780 0 0 {name=M17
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
C {sky130_fd_pr/nfet_01v8.sym} 1880 960 0 0 {name=M18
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
C {sky130_fd_pr/nfet_01v8.sym} 1880 780 0 0 {name=M19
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
C {sky130_fd_pr/nfet_01v8.sym} 720 960 0 0 {name=M20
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
C {sky130_fd_pr/nfet_01v8.sym} 720 780 0 0 {name=M21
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
C {sky130_fd_pr/nfet_01v8.sym} 2160 960 0 0 {name=M22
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
C {sky130_fd_pr/nfet_01v8.sym} 2160 780 0 0 {name=M23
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 960 0 0 {name=M24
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 780 0 0 {name=M25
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
C {sky130_fd_pr/pfet_01v8.sym} 2520 700 1 0 {name=M26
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
C {capa.sym} 560 -730 0 0 {name=C3 m=1 value=2f}
C {capa.sym} 2240 -770 0 0 {name=C4 m=1 value=2f}
C {capa.sym} 1780 -900 0 0 {name=C5 m=1 value=2f}
C {capa.sym} 880 -1070 0 0 {name=C6 m=1 value=1f}
C {capa.sym} 1780 -640 0 0 {name=C7 m=1 value=1f}
C {capa.sym} 380 -530 0 0 {name=C8 m=1 value=1f}
C {capa.sym} 360 390 0 0 {name=C9 m=1 value=1f}
C {capa.sym} 1000 520 0 0 {name=C10 m=1 value=1f}
C {capa.sym} 2420 690 0 0 {name=C11 m=1 value=2f}
C {capa.sym} 1400 880 0 0 {name=C12 m=1 value=0.5f}
C {capa.sym} 1680 880 0 0 {name=C13 m=1 value=0.5f}
C {capa.sym} 1960 880 0 0 {name=C14 m=1 value=0.5f}
C {capa.sym} 2240 880 0 0 {name=C15 m=1 value=0.5f}
C {capa.sym} 240 880 0 0 {name=C16 m=1 value=0.5f}
C {capa.sym} 520 880 0 0 {name=C17 m=1 value=0.5f}
C {capa.sym} 800 880 0 0 {name=C18 m=1 value=0.5f}
C {capa.sym} 1080 880 0 0 {name=C19 m=1 value=0.5f}
C {capa.sym} 280 200 0 0 {name=C20 m=1 value=0.5f}
C {capa.sym} 560 200 0 0 {name=C21 m=1 value=0.5f}
C {capa.sym} 840 200 0 0 {name=C22 m=1 value=0.5f}
C {capa.sym} 1120 200 0 0 {name=C23 m=1 value=0.5f}
C {capa.sym} 2040 210 0 0 {name=C24 m=1 value=1f}
C {capa.sym} 460 -530 0 0 {name=C25 m=1 value=0.9f}
C {capa.sym} 160 -330 0 0 {name=C26 m=1 value=0.9f}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -1100 0 0 {name=M40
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
C {sky130_fd_pr/pfet_01v8.sym} 1940 -960 0 0 {name=M41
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
C {sky130_fd_pr/nfet_01v8.sym} 1940 -500 0 0 {name=M42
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
C {sky130_fd_pr/nfet_01v8.sym} 1940 -640 0 0 {name=M43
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
C {capa.sym} 2080 -1000 0 0 {name=C27 m=1 value=1f}
C {capa.sym} 2080 -540 0 0 {name=C28 m=1 value=1f}
C {sky130_fd_pr/pfet_01v8.sym} 2740 700 1 0 {name=M44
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
C {sky130_fd_pr/nfet_01v8.sym} 2780 870 0 0 {name=M45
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
C {capa.sym} 2900 790 0 0 {name=C29 m=1 value=1f}
C {lab_pin.sym} 560 -680 3 0 {name=l1 lab=VSS}
C {lab_wire.sym} 260 -580 1 0 {name=l2 lab=CF_MID}
C {lab_pin.sym} 700 -460 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 160 -260 0 0 {name=l4 lab=VSS}
C {lab_wire.sym} 1080 -1100 0 0 {name=l5 lab=VBP_F}
C {lab_pin.sym} 880 -1020 3 0 {name=l6 lab=VSS}
C {lab_pin.sym} 940 -1020 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 1040 -1020 0 1 {name=l8 lab=VBP}
C {lab_pin.sym} 1160 -760 0 1 {name=l9 lab=VSS}
C {lab_wire.sym} 1220 -1000 0 0 {name=l10 lab=FOLD}
C {lab_pin.sym} 1380 -1100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1380 -860 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 1380 -700 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 1380 -500 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 1780 -850 3 0 {name=l15 lab=VSS}
C {lab_pin.sym} 2240 -720 3 0 {name=l16 lab=VSS}
C {lab_wire.sym} 1720 -670 0 0 {name=l17 lab=LOAD}
C {lab_pin.sym} 1780 -590 3 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1900 -1100 0 0 {name=l19 lab=VBP_F}
C {lab_pin.sym} 2000 -1100 0 1 {name=l20 lab=VDD}
C {lab_pin.sym} 1900 -960 0 0 {name=l21 lab=RANGE_N}
C {lab_pin.sym} 2000 -960 0 1 {name=l22 lab=VDD}
C {lab_wire.sym} 2080 -1030 0 0 {name=l23 lab=FAST_SRC}
C {lab_pin.sym} 2080 -950 3 0 {name=l24 lab=VSS}
C {lab_pin.sym} 1900 -640 0 0 {name=l25 lab=RANGE}
C {lab_pin.sym} 2000 -640 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 1900 -500 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 2000 -500 0 1 {name=l28 lab=VSS}
C {lab_wire.sym} 2080 -570 0 0 {name=l29 lab=LOAD_X}
C {lab_pin.sym} 2080 -490 3 0 {name=l30 lab=VSS}
C {lab_pin.sym} 80 0 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 260 80 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 260 280 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 160 280 0 0 {name=l34 lab=VSS}
C {lab_wire.sym} 280 170 0 0 {name=l35 lab=KRUM_U0}
C {lab_pin.sym} 320 230 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 540 80 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 540 280 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 440 280 0 0 {name=l39 lab=RANGE_N}
C {lab_wire.sym} 560 170 0 0 {name=l40 lab=KRUM_U1}
C {lab_pin.sym} 600 230 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 820 80 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 820 280 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 720 280 0 0 {name=l44 lab=RANGE_N}
C {lab_wire.sym} 840 170 0 0 {name=l45 lab=KRUM_U2}
C {lab_pin.sym} 880 230 0 1 {name=l46 lab=VSS}
C {lab_pin.sym} 1100 80 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1100 280 0 1 {name=l48 lab=VDD}
C {lab_pin.sym} 1000 280 0 0 {name=l49 lab=RANGE_N}
C {lab_wire.sym} 1120 170 0 0 {name=l50 lab=KRUM_U3}
C {lab_pin.sym} 1160 230 0 1 {name=l51 lab=VSS}
C {lab_wire.sym} 460 360 0 0 {name=l52 lab=KRUM_CAS}
C {lab_pin.sym} 360 440 3 0 {name=l53 lab=VSS}
C {lab_pin.sym} 580 440 0 0 {name=l54 lab=VCP}
C {lab_pin.sym} 680 440 0 1 {name=l55 lab=VDD}
C {lab_wire.sym} 600 520 0 0 {name=l56 lab=KRUM_TAIL}
C {lab_pin.sym} 1000 570 3 0 {name=l57 lab=VSS}
C {lab_pin.sym} 120 780 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 220 780 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 220 960 0 1 {name=l60 lab=VSS}
C {lab_wire.sym} 240 850 0 0 {name=l61 lab=COMP_M0}
C {lab_pin.sym} 280 910 0 1 {name=l62 lab=VSS}
C {lab_pin.sym} 400 780 0 0 {name=l63 lab=RANGE}
C {lab_pin.sym} 500 780 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 500 960 0 1 {name=l65 lab=VSS}
C {lab_wire.sym} 520 850 0 0 {name=l66 lab=COMP_M1}
C {lab_pin.sym} 560 910 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 680 780 0 0 {name=l68 lab=RANGE}
C {lab_pin.sym} 780 780 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 780 960 0 1 {name=l70 lab=VSS}
C {lab_wire.sym} 800 850 0 0 {name=l71 lab=COMP_M2}
C {lab_pin.sym} 840 910 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 960 780 0 0 {name=l73 lab=RANGE}
C {lab_pin.sym} 1060 780 0 1 {name=l74 lab=VSS}
C {lab_pin.sym} 1060 960 0 1 {name=l75 lab=VSS}
C {lab_wire.sym} 1080 850 0 0 {name=l76 lab=COMP_M3}
C {lab_pin.sym} 1120 910 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1280 780 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1380 780 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1380 960 0 1 {name=l80 lab=VSS}
C {lab_wire.sym} 1400 850 0 0 {name=l81 lab=COMP_D0}
C {lab_pin.sym} 1440 910 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1560 780 0 0 {name=l83 lab=RANGE}
C {lab_pin.sym} 1660 780 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1660 960 0 1 {name=l85 lab=VSS}
C {lab_wire.sym} 1680 850 0 0 {name=l86 lab=COMP_D1}
C {lab_pin.sym} 1720 910 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1840 780 0 0 {name=l88 lab=RANGE}
C {lab_pin.sym} 1940 780 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1940 960 0 1 {name=l90 lab=VSS}
C {lab_wire.sym} 1960 850 0 0 {name=l91 lab=COMP_D2}
C {lab_pin.sym} 2000 910 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2120 780 0 0 {name=l93 lab=RANGE}
C {lab_pin.sym} 2220 780 0 1 {name=l94 lab=VSS}
C {lab_pin.sym} 2220 960 0 1 {name=l95 lab=VSS}
C {lab_wire.sym} 2240 850 0 0 {name=l96 lab=COMP_D3}
C {lab_pin.sym} 2280 910 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 180 700 0 0 {name=l98 lab=IN}
C {lab_wire.sym} 1160 660 0 0 {name=l99 lab=COMP}
C {lab_pin.sym} 180 1080 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 2420 740 3 0 {name=l101 lab=VSS}
C {lab_wire.sym} 2800 840 1 0 {name=l102 lab=COMP_SW}
C {lab_pin.sym} 2740 870 0 0 {name=l103 lab=RANGE_N}
C {lab_pin.sym} 2840 870 0 1 {name=l104 lab=VSS}
C {lab_pin.sym} 2900 840 3 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1900 20 1 0 {name=l106 lab=VDD}
C {lab_pin.sym} 1940 80 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1940 280 0 1 {name=l108 lab=VSS}
C {lab_pin.sym} 1900 340 3 0 {name=l109 lab=VSS}
C {lab_pin.sym} 2120 180 0 1 {name=l110 lab=RANGE_N}
C {lab_pin.sym} 2040 260 3 0 {name=l111 lab=VSS}
