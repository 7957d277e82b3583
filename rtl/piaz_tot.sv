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

  logic       decision;
  logic       previous;
  logic       strobe_fall;
  logic       reset_late;
  logic       strobe_clk;
  logic [5:0] count;
  logic       hit_toggle;
  logic       echo;

  logic       hit_active;
  logic       flag_clk;
  logic       hit_clk;
  logic       load_clk;
  logic       toggle_seen;
  logic       decision_sampled;
  logic       new_hit;
  logic       hit_next;
  logic       busy_meta;
  logic       busy_sync;
  logic       echo_meta;
  logic       echo_sync;
  logic       epoch;
  logic [1:0] waited;

  // Gate the falling edge of STROBE
  // The gate's latch is transparent while STROBE is high. Its clock is held
  // low through the reset, so that it is cleared rather than left at its
  // power-up state. Every flop of the STROBE domain sits on the one gated
  // clock, because a second gate level narrowed the short fast-range pulses
  // until the counter flops missed them.
  assign strobe_fall = ~STROBE & RST_N;

  // Keep DISC out of the gate until its latch has closed on the reset
  // release. Releasing the reset raises strobe_fall while STROBE is low, and
  // DISC may still hold a decision from before the baseline phase.
  sky130_fd_sc_hd__dlygate4sd3_1 reset_delay (.A(RST_N), .X(reset_late));

  sky130_fd_sc_hd__dlclkp_4 strobe_gate (
    .CLK(strobe_fall), .GATE((DISC & reset_late) | decision | previous), .GCLK(strobe_clk));

  // Capture the held decision and count above decisions
  // DISC goes straight to one flop and the gate, because near threshold it
  // settles late in the strobe. Everything else works on this copy one
  // strobe later. The first above decision after a below one starts a new
  // hit at 1.
  always_ff @(posedge strobe_clk or negedge RST_N) begin
    if (!RST_N) begin
      decision   <= 1'b0;
      previous   <= 1'b0;
      count      <= 6'd0;
      hit_toggle <= 1'b0;
      echo       <= 1'b0;
    end else begin
      decision <= DISC;
      previous <= decision;
      if (decision) begin
        if (!previous) begin
          count      <= 6'd1;
          hit_toggle <= ~hit_toggle;
        end else if (count != 6'd63) begin
          count <= count + 6'd1;
        end
        echo <= epoch;
      end
    end
  end

  // Derive the hit flag on CLK40
  // In the slow range STROBE is CLK40, so the decision is sampled directly.
  // In the fast range a new hit is flagged through the toggle, which changes
  // a few ns after the CLK40 edge that started the burst, and the end of the
  // burst, which is asynchronous, passes through a second flop.
  assign new_hit    = hit_toggle ^ toggle_seen;
  assign hit_next   = RANGE ? new_hit | decision_sampled : decision;
  assign hit_active = new_hit | decision | decision_sampled | HIT;

  // Gate CLK40
  // In the slow range CLK40 runs only around a hit. The fast range keeps it
  // for the watchdog, and the hit flag gate below saves its flops then.
  sky130_fd_sc_hd__dlclkp_1 flag_gate (.CLK(CLK40), .GATE(RANGE | hit_active), .GCLK(flag_clk));
  sky130_fd_sc_hd__dlclkp_1 hit_gate (.CLK(flag_clk), .GATE(hit_active), .GCLK(hit_clk));

  always_ff @(posedge hit_clk or negedge RST_N) begin
    if (!RST_N) begin
      toggle_seen      <= 1'b0;
      decision_sampled <= 1'b0;
      HIT              <= 1'b0;
    end else begin
      toggle_seen      <= hit_toggle;
      decision_sampled <= decision;
      HIT              <= hit_next;
    end
  end

  // Load the output count where HIT falls
  // The count is final one strobe after the last above decision, and HIT
  // falls at least one CLK40 cycle later, in both ranges.
  sky130_fd_sc_hd__dlclkp_1 load_gate (.CLK(flag_clk), .GATE(HIT & ~hit_next), .GCLK(load_clk));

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
