// Logic block of the channel for the flow

module piaz_logic (
  input  logic       CLK40,
  input  logic       AZ,
  input  logic       STROBE,
  input  logic       DISC,
  input  logic       BUSY,
  input  logic       RANGE,
  output logic       AZ_IN,
  output logic       AZ_LAT,
  output logic       TH_EN,
  output logic       STROBE_EN,
  output logic       HIT,
  output logic [5:0] COUNT,
  output logic       BUSY_CLR
);

  logic RST_N;

  // Connect by name, as the channel's netlist wires the two modules, so that
  // a port added to either is either joined here or stops elaboration
  piaz_seq seq (.*);
  piaz_tot tot (.*);

endmodule
