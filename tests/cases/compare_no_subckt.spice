** hand-built test netlist: no subcircuit line
XM1 A B C D sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
