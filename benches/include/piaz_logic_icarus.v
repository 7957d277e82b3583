// Channel logic for Icarus under d_cosim
`timescale 1ns/1ps

module piaz_logic_icarus (
  input  wire CLK40,
  input  wire AZ,
  input  wire STROBE,
  input  wire DISC,
  input  wire BUSY,
  input  wire RANGE,
  output wire AZ_IN_N,
  output wire AZ_LAT_N,
  output wire TH_EN,
  output wire STROBE_EN,
  output wire BUSY_CLR,
  output wire HIT,
  output wire COUNT5,
  output wire COUNT4,
  output wire COUNT3,
  output wire COUNT2,
  output wire COUNT1,
  output wire COUNT0
);

  wire rst_n;
  wire az_in;
  wire az_lat;

  // Send the closed-switch phases inverted. The bridges hold 0 through the operating point,
  // and the analog core must start with its switches closed, as the logic's reset leaves them.
  assign AZ_IN_N  = ~az_in;
  assign AZ_LAT_N = ~az_lat;

  piaz_seq seq (.CLK40(CLK40), .AZ(AZ), .AZ_IN(az_in), .AZ_LAT(az_lat), .TH_EN(TH_EN),
                .STROBE_EN(STROBE_EN), .RST_N(rst_n));

  piaz_tot tot (.CLK40(CLK40), .STROBE(STROBE), .DISC(DISC), .BUSY(BUSY), .RANGE(RANGE),
                .RST_N(rst_n), .HIT(HIT), .COUNT({COUNT5, COUNT4, COUNT3, COUNT2, COUNT1, COUNT0}),
                .BUSY_CLR(BUSY_CLR));

endmodule
