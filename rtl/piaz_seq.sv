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
  logic [3:0] step;
  logic       run;

  // Stop the clock once strobing runs. AZ clears run asynchronously, which
  // reopens the gate while every flop below is still held by AZ.
  sky130_fd_sc_hd__dlclkp_1 seq_gate (.CLK(CLK40), .GATE(~run), .GCLK(seq_clk));

  // Synchronise the end of AZ and step the switch phases
  always_ff @(posedge seq_clk or posedge AZ) begin
    if (AZ) begin
      az_meta <= 1'b1;
      az_sync <= 1'b1;
      step    <= 4'd0;
      AZ_LAT  <= 1'b1;
      TH_EN   <= 1'b0;
      run     <= 1'b0;
    end else begin
      az_meta <= 1'b0;
      az_sync <= az_meta;
      if (!az_sync && step != RUN_STEP)
        step <= step + 4'd1;
      AZ_LAT  <= step < LAT_STEP;
      TH_EN   <= step >= TH_STEP;
      run     <= step >= RUN_STEP;
    end
  end

  assign AZ_IN     = az_sync;
  assign STROBE_EN = run;
  assign RST_N     = run;

endmodule
