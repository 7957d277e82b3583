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

  logic       decision;
  logic       previous;
  logic       count_enable;
  logic       track_enable;
  logic       count_clk;
  logic       track_clk;
  logic [5:0] count;
  logic [5:0] last_count;
  logic       hit_toggle;
  logic       echo;

  logic       hit_clk;
  logic       load_clk;
  logic       watch_clk;
  logic       toggle_seen;
  logic       decision_sampled;
  logic       new_hit;
  logic       hit_next;
  logic       busy_meta;
  logic       busy_sync;
  logic       echo_meta;
  logic       echo_sync;
  logic       epoch;
  logic       stale;

  // Capture the held decision on the falling edge of STROBE
  // DISC goes straight to one flop, because near threshold it settles late
  // in the strobe. Everything else works on this copy one strobe later.
  always_ff @(negedge STROBE or negedge RST_N) begin
    if (!RST_N)
      decision <= 1'b0;
    else
      decision <= DISC;
  end

  // Gate the falling edge of STROBE
  // The enables are latched while STROBE is high and held while it is low.
  // STROBE stays low through the baseline phase, so the latches are cleared
  // by the reset rather than left at their power-up state.
  always_latch begin
    if (!RST_N) begin
      count_enable <= 1'b0;
      track_enable <= 1'b0;
    end else if (STROBE) begin
      count_enable <= decision;
      track_enable <= decision | previous;
    end
  end

  assign count_clk = ~STROBE & count_enable;
  assign track_clk = ~STROBE & track_enable;

  // Count above decisions
  // The first above decision after a below one starts a new hit at 1.
  always_ff @(posedge count_clk or negedge RST_N) begin
    if (!RST_N) begin
      count      <= 6'd0;
      hit_toggle <= 1'b0;
      echo       <= 1'b0;
    end else begin
      if (!previous)
        count <= 6'd1;
      else if (count != 6'd63)
        count <= count + 6'd1;
      if (!previous)
        hit_toggle <= ~hit_toggle;
      echo <= epoch;
    end
  end

  // Track the hit and keep the count of the last finished one
  always_ff @(posedge track_clk or negedge RST_N) begin
    if (!RST_N) begin
      previous   <= 1'b0;
      last_count <= 6'd0;
    end else begin
      previous <= decision;
      if (!decision)
        last_count <= count;
    end
  end

  // Derive the hit flag on CLK40
  // In the slow range STROBE is CLK40, so the decision is sampled directly.
  // In the fast range a new hit is flagged through the toggle, which changes
  // a few ns after the CLK40 edge that started the burst, and the end of the
  // burst, which is asynchronous, passes through a second flop.
  assign new_hit  = hit_toggle ^ toggle_seen;
  assign hit_next = RANGE ? new_hit | decision_sampled : decision;

  sky130_fd_sc_hd__dlclkp_1 hit_gate (
    .CLK(CLK40), .GATE(new_hit | decision | decision_sampled | HIT), .GCLK(hit_clk));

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
  sky130_fd_sc_hd__dlclkp_1 load_gate (.CLK(CLK40), .GATE(HIT & ~hit_next), .GCLK(load_clk));

  always_ff @(posedge load_clk or negedge RST_N) begin
    if (!RST_N)
      COUNT <= 6'd0;
    else
      COUNT <= RANGE ? last_count : count;
  end

  // Watch for a lost decision in the fast range
  // Each epoch flip must come back through an above decision within two
  // cycles while busy is set, otherwise busy is cleared for one cycle.
  sky130_fd_sc_hd__dlclkp_1 watch_gate (.CLK(CLK40), .GATE(RANGE), .GCLK(watch_clk));

  always_ff @(posedge watch_clk or negedge RST_N) begin
    if (!RST_N) begin
      busy_meta <= 1'b0;
      busy_sync <= 1'b0;
      echo_meta <= 1'b0;
      echo_sync <= 1'b0;
      epoch     <= 1'b0;
      stale     <= 1'b0;
      BUSY_CLR  <= 1'b0;
    end else begin
      busy_meta <= BUSY;
      busy_sync <= busy_meta;
      echo_meta <= echo;
      echo_sync <= echo_meta;
      BUSY_CLR  <= 1'b0;
      if (!busy_sync) begin
        stale <= 1'b0;
      end else if (echo_sync == epoch) begin
        epoch <= ~epoch;
        stale <= 1'b0;
      end else if (stale) begin
        BUSY_CLR <= 1'b1;
        stale    <= 1'b0;
      end else begin
        stale <= 1'b1;
      end
    end
  end

endmodule
