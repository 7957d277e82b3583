// Baseline sequencer

module piaz_seq (
  input  logic CLK40,
  input  logic AZ,
  output logic AZ_IN,
  output logic AZ_LAT,
  output logic TH_EN,
  output logic STROBE_EN,
  output logic RST_N
);

  // CLK40 cycles from TH_EN rising to STROBE_EN rising, 1 to 8. The threshold step must have
  // settled at the latch input before the first strobe.
  localparam int SETTLE_CYCLES = 4;

  // Step numbers after AZ_IN opens
  localparam logic [3:0] LAT_STEP = 4'd3;
  localparam logic [3:0] TH_STEP  = 4'd4;
  localparam logic [3:0] RUN_STEP = TH_STEP + 4'(SETTLE_CYCLES);

  logic       seq_clk;
  logic       az_meta;
  logic       az_sync;
  logic [1:0] stopping;
  logic       held;
  logic       releasing;
  logic [3:0] step;
  logic       run;

  // Stop the clock once strobing runs
  // AZ reopens the gate through its latch, so the first gated edge is a whole
  // CLK40 pulse. While strobing runs, every flop below except az_meta holds
  // its own value, so an edge cut short by AZ arriving at the gate changes
  // nothing but the synchroniser.
  sky130_fd_sc_hd__dlclkp_1 seq_gate (
    .CLK(CLK40), .GATE(AZ | az_meta | az_sync | (|stopping) | held | ~run), .GCLK(seq_clk));

  // Synchronise AZ and stop in order
  // After the synchronised edge the strobe stops on the next falling edge,
  // two edges pass for a finished hit to load its count, the falling edge
  // after the third resets the logic and the fourth moves the switches.
  // Every step is written as a plain expression of the flops, so that a long
  // AZ also clears them from their power-up state.
  assign releasing = held & ~az_sync & (step == RUN_STEP);

  always_ff @(posedge seq_clk) begin
    az_meta  <= AZ;
    az_sync  <= az_meta;
    stopping <= {stopping[0], az_sync};
    held     <= stopping[1] | (held & ~releasing);
    run      <= ~stopping[1] & (~held | releasing);
    step     <= az_sync ? 4'd0 : step + 4'(step != RUN_STEP);
    AZ_IN    <= held & az_meta;
    AZ_LAT   <= held & (az_sync | step < LAT_STEP);
    TH_EN    <= ~held | (~az_sync & step >= TH_STEP);
  end

  // Change the strobe enable and the reset on falling edges
  // The slow-range strobe is CLK40 gated by STROBE_EN in the oscillator, so a
  // change while CLK40 is low never cuts a strobe into a runt. The reset
  // changes half a period away from the rising edges of piaz_tot's CLK40
  // flops, which leaves their recovery and removal checks a half period.
  always_ff @(negedge seq_clk) begin
    STROBE_EN <= run & ~az_sync;
    RST_N     <= run;
  end

endmodule
