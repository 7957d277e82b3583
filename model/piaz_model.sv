// PIAZ real-number channel model
`timescale 1ns/1ps

// Analog front end: CSA, Krummenacher discharge, preamplifier, latch and strobe
module piaz_model_front #(
  // CSA
  parameter real GAIN_UV_PER_E       = 27.0,   // CSA_OUT step per electron
  parameter real RISE_SLOW_NS        = 9.0,    // CSA rise time constant, slow range
  parameter real RISE_FAST_NS        = 4.0,    // CSA rise time constant, fast range
  parameter real SLOPE_SLOW_MV_PER_NS = 1.8,   // Krummenacher discharge, IKRUM/2 over Cf
  parameter real SLOPE_FAST_MV_PER_NS = 7.1,
  parameter real KNEE_SLOW_MV        = 40.0,   // level below which the discharge slows down
  parameter real KNEE_FAST_MV        = 60.0,
  parameter real CHARGE_DELAY_NS     = 0.0,    // charge arrival to the start of the CSA rise, either sign
  // preamplifier, referred from CSA_OUT to the latch input
  parameter real TH_SLOW_MV_PER_VTH  = 250.0,  // threshold at CSA_OUT per volt on VTH
  parameter real TH_FAST_MV_PER_VTH  = 250.0,
  parameter real PRE_GAIN_SLOW       = 5.0,    // latch input volts per CSA_OUT volt
  parameter real PRE_GAIN_FAST       = 5.0,
  parameter real PRE_SWING_SLOW_MV   = 1000.0, // latch input at which the pair saturates
  parameter real PRE_SWING_FAST_MV   = 1000.0,
  parameter real PRE_TAU_SLOW_NS     = 30.0,   // small-signal time constant
  parameter real PRE_TAU_FAST_NS     = 16.0,
  // latch, decision time t0 + tau ln(1 mV / |v|)
  parameter real OFFSET_MV           = 0.0,    // residual offset at the latch input after auto-zero
  parameter real DECIDE_T0_NS        = 0.83,   // latch alone, clocked strobes
  parameter real DECIDE_TAU_NS       = 0.07,
  // latch inside the drawn core, loop strobes: min + tau ln(1 + knee / |v|)
  parameter real LOOP_DECIDE_MIN_NS  = 0.6,
  parameter real LOOP_DECIDE_TAU_NS  = 1.0,
  parameter real LOOP_DECIDE_KNEE_MV = 100.0,
  parameter real DECIDE_MIN_NS       = 0.1,
  parameter real DECIDE_MAX_NS       = 12.0,
  // strobe and oscillator
  parameter real START_WIDTH_NS      = 8.2,    // start pulse fired by a CLK40 edge
  parameter real STROBE_DELAY_NS     = 0.3,    // CLK40 to STROBE
  parameter real LOOP_FALL_NS        = 0.7,    // decision to the end of a loop strobe
  parameter real LOOP_LOW_NS         = 1.9,    // end of a loop strobe to the next one
  parameter real STEP_NS             = 0.02
) (
  input  logic CLK40,
  input  logic RANGE,
  input  logic QIN,
  input  real  QIN_E,
  input  real  VTH,
  input  real  DECIDE_NS,
  input  logic AZ_LAT,
  input  logic TH_EN,
  input  logic STROBE_EN,
  input  logic BUSY_CLR,
  output logic DISC,
  output logic STROBE,
  output logic BUSY
);

  real stored_v   = 0.0;   // signal held on Cf, volts
  real csa_v      = 0.0;   // CSA_OUT above its baseline
  real latch_v    = 0.0;   // preamplifier output at the latch input
  real target_v;
  real slope_v_per_ns;
  real knee_v;
  real rise_ns;
  real pre_tau_ns;
  real pre_gain;
  real swing_v;
  real threshold_v;
  real step_v;

  initial begin
    DISC   = 1'b0;
    STROBE = 1'b0;
    BUSY   = 1'b0;
  end

  // Deliver each charge to Cf
  // A negative delay is applied by stepping the quiet front ahead at the moment of the charge,
  // which is exact because nothing moves before the charge arrives.
  always @(posedge QIN) begin
    real electrons;
    electrons = QIN_E;
    if (CHARGE_DELAY_NS > 0.0) #(CHARGE_DELAY_NS);
    stored_v = stored_v + electrons * GAIN_UV_PER_E * 1e-6;
    for (integer n = 0; n < $rtoi(-CHARGE_DELAY_NS / STEP_NS + 0.5); n = n + 1)
      advance();
  end

  // Step the CSA and the preamplifier
  always begin
    #(STEP_NS);
    advance();
  end

  task automatic advance();
    slope_v_per_ns = (RANGE ? SLOPE_FAST_MV_PER_NS : SLOPE_SLOW_MV_PER_NS) * 1e-3;
    knee_v         = (RANGE ? KNEE_FAST_MV : KNEE_SLOW_MV) * 1e-3;
    rise_ns        = RANGE ? RISE_FAST_NS : RISE_SLOW_NS;
    pre_tau_ns     = RANGE ? PRE_TAU_FAST_NS : PRE_TAU_SLOW_NS;
    pre_gain       = RANGE ? PRE_GAIN_FAST : PRE_GAIN_SLOW;
    swing_v        = (RANGE ? PRE_SWING_FAST_MV : PRE_SWING_SLOW_MV) * 1e-3;

    // Discharge Cf at IKRUM/2, slowing down as the pair leaves saturation
    stored_v = stored_v - STEP_NS * slope_v_per_ns * tanh(stored_v / knee_v);
    csa_v    = csa_v + (stored_v - csa_v) * STEP_NS / rise_ns;

    // Amplify against the threshold and saturate as a differential pair does
    threshold_v = TH_EN ? VTH * (RANGE ? TH_FAST_MV_PER_VTH : TH_SLOW_MV_PER_VTH) * 1e-3 : 0.0;
    target_v    = swing_v * tanh((pre_gain * (csa_v - threshold_v) + OFFSET_MV * 1e-3) / swing_v);
    step_v      = (target_v - latch_v) * STEP_NS / pre_tau_ns;
    latch_v     = AZ_LAT ? 0.0 : latch_v + step_v;
  endtask

  function automatic real tanh(input real x);
    real e;
    if (x > 20.0) return 1.0;
    if (x < -20.0) return -1.0;
    e = $exp(2.0 * x);
    return (e - 1.0) / (e + 1.0);
  endfunction

  // Decision time, or the fixed value of a logic testbench
  function automatic real decision_ns(input real v, input logic loop);
    real magnitude, t;
    if (DECIDE_NS >= 0.0) return DECIDE_NS;
    magnitude = v < 0.0 ? -v : v;
    if (magnitude < 1e-9) magnitude = 1e-9;
    if (loop)
      t = LOOP_DECIDE_MIN_NS + LOOP_DECIDE_TAU_NS * $ln(1.0 + LOOP_DECIDE_KNEE_MV * 1e-3 / magnitude);
    else
      t = DECIDE_T0_NS + DECIDE_TAU_NS * $ln(1e-3 / magnitude);
    if (t < DECIDE_MIN_NS) t = DECIDE_MIN_NS;
    if (t > DECIDE_MAX_NS) t = DECIDE_MAX_NS;
    return t;
  endfunction

  // Take one decision on the input seen at the strobe's rise
  task automatic decide(input logic loop, output logic above);
    real v, t;
    v = latch_v;
    t = decision_ns(v, loop);
    above = v > 0.0;
    #(t);
    DISC = above;
  endtask

  // Slow range: CLK40 strobes the latch
  always @(posedge CLK40) begin
    if (!RANGE && STROBE_EN) begin
      logic above;
      #(STROBE_DELAY_NS);
      STROBE = 1'b1;
      decide(1'b0, above);
    end
  end

  always @(negedge CLK40)
    if (!RANGE) #(STROBE_DELAY_NS) STROBE = 1'b0;

  // Fast range: a CLK40 edge fires the start pulse, each above decision returns as the next strobe
  always @(posedge CLK40)
    if (RANGE && STROBE_EN && !BUSY)
      run_burst();

  task automatic run_burst();
    logic above;
    real  v, t;
    #(STROBE_DELAY_NS);
    BUSY   = 1'b1;
    STROBE = 1'b1;

    // End the start pulse at its fixed width, whenever its decision ends
    // Busy holds only while DISC is high at the end of the start pulse, so a
    // decision that ends later still reaches DISC but starts no loop strobe.
    v     = latch_v;
    t     = decision_ns(v, 1'b0);
    above = v > 0.0;
    DISC <= #(t) above;
    #(START_WIDTH_NS);
    STROBE = 1'b0;
    if (t > START_WIDTH_NS) above = 1'b0;

    // Loop while the latch decides above
    while (above && BUSY && STROBE_EN) begin
      #(LOOP_LOW_NS);
      STROBE = 1'b1;
      decide(1'b1, above);
      #(LOOP_FALL_NS);
      STROBE = 1'b0;
    end
    BUSY = 1'b0;
  endtask

  // Clear busy on the watchdog pulse
  always @(posedge BUSY_CLR) BUSY = 1'b0;

  // Keep the latch idle while strobing is held off
  always @(negedge STROBE_EN) begin
    STROBE = 1'b0;
    BUSY   = 1'b0;
  end

endmodule

// Channel: real-number front end around the counter logic of rtl/
module piaz_model (
  input  logic       CLK40, AZ, RANGE,
  input  logic       QIN,        // each rising edge delivers QIN_E electrons to the sensor node
  input  real        QIN_E,
  input  real        VTH,        // threshold pin in volts
  input  real        DECIDE_NS,  // >= 0: every latch decision ends exactly this long after STROBE rises; < 0: the model's own law
  output logic       HIT,
  output logic [5:0] COUNT,
  output logic       DISC, STROBE, BUSY
);

  logic az_in, az_lat, th_en, strobe_en, rst_n, busy_clr;

  piaz_seq seq (.CLK40(CLK40), .AZ(AZ), .AZ_IN(az_in), .AZ_LAT(az_lat), .TH_EN(th_en),
                .STROBE_EN(strobe_en), .RST_N(rst_n));

  piaz_model_front front (.CLK40(CLK40), .RANGE(RANGE), .QIN(QIN), .QIN_E(QIN_E), .VTH(VTH),
                          .DECIDE_NS(DECIDE_NS), .AZ_LAT(az_lat), .TH_EN(th_en),
                          .STROBE_EN(strobe_en), .BUSY_CLR(busy_clr),
                          .DISC(DISC), .STROBE(STROBE), .BUSY(BUSY));

  piaz_tot tot (.CLK40(CLK40), .STROBE(STROBE), .DISC(DISC), .BUSY(BUSY), .RANGE(RANGE),
                .RST_N(rst_n), .HIT(HIT), .COUNT(COUNT), .BUSY_CLR(busy_clr));

endmodule
