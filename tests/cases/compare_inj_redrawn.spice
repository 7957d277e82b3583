** hand-built test netlist: compare_inj.spice in another order and line split
.subckt inj IN INJ VCAL_HI VCAL_LO VDD VSS
C2 PLATE   VSS 0.9f m=1
XM2 INJ_N INJ VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 sa=0
+ sb=0 sd=0 mult=1 m=1
XC1 IN PLATE sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
XM1 INJ_N INJ VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
.ends
