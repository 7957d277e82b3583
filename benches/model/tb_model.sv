// Model testbench: one hit a frame, charges from the plusargs
`timescale 1ns/1ps
module tb_model;

  logic       clk40 = 1'b0;
  logic       az = 1'b1;
  logic       range_fast = 1'b1;
  logic       qin = 1'b0;
  real        qin_e = 0.0;
  real        vth = 0.105;
  real        decide_ns = -1.0;
  wire        hit, disc, strobe, busy;
  wire  [5:0] count;

  real        arrival_ns = 12.5;
  real        frame_ns = 2000.0;
  real        charge;
  integer     first_e = 10000;
  integer     last_e = 10000;
  integer     step_e = 1000;
  integer     decisions;
  integer     strobes;
  realtime    first_above;
  realtime    last_above;
  realtime    frame_start;
  realtime    charge_time;
  realtime    crossing;
  real        previous_v = 0.0;

  `include "model_parameters.svh"

  piaz_model dut (.CLK40(clk40), .AZ(az), .RANGE(range_fast), .QIN(qin), .QIN_E(qin_e), .VTH(vth),
                  .DECIDE_NS(decide_ns), .HIT(hit), .COUNT(count), .DISC(disc), .STROBE(strobe),
                  .BUSY(busy));

  // Run CLK40 with its rising edges at multiples of 25 ns
  initial begin
    #0.25;
    forever begin
      clk40 = 1'b1;
      #12.5 clk40 = 1'b0;
      #12.5;
    end
  end

  // Count above decisions as the counter does, on the fall of STROBE
  always @(negedge strobe) begin
    strobes = strobes + 1;
    if (disc) begin
      if (decisions == 0) first_above = $realtime;
      last_above = $realtime;
      decisions = decisions + 1;
    end
  end

  // Find the first rise of the latch input through balance after the charge
  always #0.01 begin
    if (crossing < 0 && $realtime > charge_time && previous_v <= 0.0 && dut.front.latch_v > 0.0)
      crossing = $realtime - charge_time;
    previous_v = dut.front.latch_v;
  end

  initial begin
    void'($value$plusargs("range=%d", range_fast));
    void'($value$plusargs("first=%d", first_e));
    void'($value$plusargs("last=%d", last_e));
    void'($value$plusargs("step=%d", step_e));
    void'($value$plusargs("vth=%f", vth));
    void'($value$plusargs("arrival=%f", arrival_ns));
    void'($value$plusargs("frame=%f", frame_ns));
    void'($value$plusargs("decide=%f", decide_ns));

    // Run the baseline phase once
    #260 az = 1'b0;
    #1000;

    // Deliver one hit a frame, at the arrival phase after a CLK40 edge
    for (integer charge_e = first_e; charge_e <= last_e; charge_e = charge_e + step_e) begin
      frame_start = $realtime;
      decisions = 0;
      strobes = 0;
      #(25.0 * $ceil(($realtime + 25.0) / 25.0) - $realtime + arrival_ns);
      qin_e = charge_e;
      charge_time = $realtime;
      crossing = -1.0;
      qin = 1'b1;
      #1 qin = 1'b0;
      // Give up on a hit after a frame, so that a lost hit reads as a count of 0
      fork : one_hit
        begin
          wait (hit === 1'b1);
          wait (hit === 1'b0);
          #5;
        end
        #(frame_ns) $display("lost hit charge_e %0d", charge_e);
      join_any
      disable one_hit;
      $display("hit charge_e %0d count %0d decisions %0d crossing_ns %.3f first_above_ns %.3f last_above_ns %.3f",
               charge_e, count, decisions, crossing, first_above - charge_time, last_above - charge_time);
      #(frame_ns - ($realtime - frame_start) > 0 ? frame_ns - ($realtime - frame_start) : 0);
    end
    $display("done");
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #2e5;
    $display("timeout");
    $fatal(1, "model testbench timed out");
  end

endmodule
