// Kit cell models for RTL simulation
`timescale 1ns/1ps
module sky130_fd_sc_hd__dlclkp_1 (input CLK, input GATE, output GCLK);
  reg enable;
  always @(CLK or GATE)
    if (!CLK) enable <= GATE;
  assign GCLK = CLK & enable;
endmodule

// Clock gate of four times the drive, same function
module sky130_fd_sc_hd__dlclkp_4 (input CLK, input GATE, output GCLK);
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(CLK), .GATE(GATE), .GCLK(GCLK));
endmodule
