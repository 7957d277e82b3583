// ToT counter and hit flag

module piaz_tot (
  input  logic       CLK40,
  input  logic       STROBE,
  input  logic       DISC,
  input  logic       BUSY,
  input  logic       RANGE,
  input  logic       RST_N,
  output logic       HIT,
  output logic [5:0] COUNT,
  output logic       BUSY_CLR
);

  // Watchdog wait in CLK40 cycles. The echo needs two cycles to pass its
  // synchroniser, so a shorter wait clears busy inside a healthy burst.
  localparam int WATCH_CYCLES = 3;

  logic       strobe_clock;
  logic       strobe_clk;
  logic       armed;
  logic       decision;
  logic       previous;
  logic       busy_strobe;
  logic [5:0] count;
  logic       echo;

  logic       hit_active;
  logic       flag_clk;
  logic       hit_clk;
  logic       load_clk;
  logic       busy_meta;
  logic       busy_sync;
  logic       echo_meta;
  logic       echo_sync;
  logic       epoch;
  logic [1:0] waited;

  // Gate the rising edge of STROBE
  // Each rise takes the decision that the strobe before it left on DISC. A
  // loop strobe falls only after its decision, and a fixed-width strobe whose
  // decision ends after its fall is followed by a low phase of at least
  // 12 ns, so DISC is steady while the gate's latch is open (STROBE low) and
  // at the rise. The counter clock is the high phase of STROBE, which lasts
  // at least one decision time, never the short low phase of a fast burst.
  // The clock is held low through the reset, so that the gate's latch is
  // cleared rather than left at its power-up state.
  assign strobe_clock = STROBE & RST_N;

  // Keep the clock for one more strobe after each above decision
  // busy_strobe is set by the reset and holds decision or previous as they
  // will be after the next rise, so the gate's enable is one gate from a
  // flop. The enable must settle within one strobe period at ss.
  sky130_fd_sc_hd__dlclkp_4 strobe_gate (
    .CLK(strobe_clock), .GATE(DISC | busy_strobe), .GCLK(strobe_clk));

  // Take the held decision and count above decisions
  // DISC goes only to the decision flop and the gate, because the latch may
  // leave it until late in the low phase. The counter works on the taken
  // decision one strobe later, at the same rise that takes the next one, so
  // the count is final at the strobe that clears decision. The first strobe
  // after the reset only arms the capture, because DISC then still holds a
  // decision from before the baseline phase. The first above decision after
  // a below one starts a new hit at 1.
  always_ff @(posedge strobe_clk or negedge RST_N) begin
    if (!RST_N) begin
      armed       <= 1'b0;
      decision    <= 1'b0;
      previous    <= 1'b0;
      busy_strobe <= 1'b1;
      count       <= 6'd0;
      echo        <= 1'b0;
    end else begin
      armed       <= 1'b1;
      decision    <= DISC & armed;
      previous    <= decision;
      busy_strobe <= (DISC & armed) | decision;
      if (decision) begin
        if (!previous)
          count <= 6'd1;
        else if (count != 6'd63)
          count <= count + 6'd1;
        echo <= epoch;
      end
    end
  end

  // Gate CLK40
  // In the slow range CLK40 runs only around a hit. The fast range keeps it
  // for the watchdog, and the hit flag gate below saves its flops then.
  assign hit_active = decision | HIT;

  sky130_fd_sc_hd__dlclkp_1 flag_gate (.CLK(CLK40), .GATE(RANGE | hit_active), .GCLK(flag_clk));
  sky130_fd_sc_hd__dlclkp_1 hit_gate (.CLK(flag_clk), .GATE(hit_active), .GCLK(hit_clk));

  // Flag the hit on CLK40
  // The decision falls only at a strobe fired by a CLK40 edge (a slow strobe
  // or a start pulse), a strobe delay after that edge. In the fast range it
  // rises at the first loop strobe, about 10 ns into the cycle of the start
  // pulse, or at a start pulse when the first decision ended late. So one
  // flop samples it in both ranges.
  always_ff @(posedge hit_clk or negedge RST_N) begin
    if (!RST_N)
      HIT <= 1'b0;
    else
      HIT <= decision;
  end

  // Load the output count where HIT falls
  // The count is final at the strobe that clears decision, a strobe delay
  // after the CLK40 edge before the one where HIT falls.
  sky130_fd_sc_hd__dlclkp_1 load_gate (.CLK(flag_clk), .GATE(HIT & ~decision), .GCLK(load_clk));

  always_ff @(posedge load_clk or negedge RST_N) begin
    if (!RST_N)
      COUNT <= 6'd0;
    else
      COUNT <= count;
  end

  // Watch for a lost decision in the fast range
  // Each epoch flip must come back through an above decision within
  // WATCH_CYCLES cycles while busy is set, otherwise busy is cleared for one
  // cycle. The epoch is realigned with the echo while busy is low, so that
  // every burst starts with an answered flip. In the slow range BUSY stays
  // low and these flops hold their state.
  always_ff @(posedge flag_clk or negedge RST_N) begin
    if (!RST_N) begin
      busy_meta <= 1'b0;
      busy_sync <= 1'b0;
      echo_meta <= 1'b0;
      echo_sync <= 1'b0;
      epoch     <= 1'b0;
      waited    <= 2'd0;
      BUSY_CLR  <= 1'b0;
    end else begin
      busy_meta <= BUSY;
      busy_sync <= busy_meta;
      echo_meta <= echo;
      echo_sync <= echo_meta;
      BUSY_CLR  <= 1'b0;
      if (!busy_sync) begin
        epoch  <= echo_sync;
        waited <= 2'd0;
      end else if (echo_sync == epoch) begin
        epoch  <= ~epoch;
        waited <= 2'd0;
      end else if (waited == 2'(WATCH_CYCLES - 1)) begin
        BUSY_CLR <= 1'b1;
        waited   <= 2'd0;
      end else begin
        waited <= waited + 2'd1;
      end
    end
  end

endmodule
