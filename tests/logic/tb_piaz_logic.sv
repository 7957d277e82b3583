// Logic testbench
`timescale 1ns/1ps
module tb_piaz_logic #(
  parameter int SETTLE_CYCLES = 2,
  parameter int WATCH_CYCLES = 3
);

  logic       clk40 = 0;
  logic       az = 0;
  logic       range_fast = 0;
  logic       disc = 0;
  logic       busy = 0;
  logic       burst = 0;
  logic       burst_strobe = 0;
  logic       start_strobe = 0;
  wire        az_in, az_lat, th_en, strobe_en, rst_n;
  wire        hit, busy_clr;
  wire  [5:0] count;
  wire        strobe;
  integer     failures = 0;
  integer     clock_edges = 0;
  logic       healthy = 0;
  integer     busy_clr_in_burst = 0;

  piaz_seq seq (.CLK40(clk40), .AZ(az), .AZ_IN(az_in), .AZ_LAT(az_lat), .TH_EN(th_en),
                .STROBE_EN(strobe_en), .RST_N(rst_n));
  piaz_tot tot (.CLK40(clk40), .STROBE(strobe), .DISC(disc), .BUSY(busy), .RANGE(range_fast),
                .RST_N(rst_n), .HIT(hit), .COUNT(count), .BUSY_CLR(busy_clr));

  integer     unknown_after_reset = 0;
  string      vcd_file;
  logic       was_reset = 0;

  always #12.5 clk40 = ~clk40;

  // Watch for unknown outputs once the first baseline phase has run
  // AZ acts through its synchroniser, so the logic is cleared a few cycles
  // after AZ rises and is known when AZ falls.
  always @(negedge az) was_reset = 1;
  always @(negedge clk40)
    if (was_reset && (^{az_in, az_lat, th_en, strobe_en, rst_n, hit, count, busy_clr}) === 1'bx)
    begin
      if (unknown_after_reset == 0)
        $display("FAIL unknown output at %0t: az_in %b az_lat %b th_en %b strobe_en %b rst_n %b hit %b count %b busy_clr %b",
                 $time, az_in, az_lat, th_en, strobe_en, rst_n, hit, count, busy_clr);
      unknown_after_reset = unknown_after_reset + 1;
    end
  always @(posedge clk40) clock_edges = clock_edges + 1;

  // Count BUSY_CLR pulses while a healthy burst runs
  always @(posedge busy_clr)
    if (healthy) begin
      busy_clr_in_burst = busy_clr_in_burst + 1;
      $display("FAIL busy_clr in a healthy burst at %0t", $time);
    end

  // Stop a run that hangs
  initial begin
    #20000;
    failures = failures + 1;
    $display("FAIL timeout at %0t", $time);
    $display("failures = %0d", failures);
    $fatal(1, "logic testbench timed out");
  end

  // Strobe model: CLK40 in the slow range, start pulses and bursts in the fast range
  assign #0.3 strobe = !strobe_en ? 1'b0 :
                       !range_fast ? clk40 :
                       burst ? burst_strobe : start_strobe;
  always @(posedge clk40)
    if (range_fast && !busy) begin
      start_strobe = 1;
      #1.5 start_strobe = 0;
    end

  task automatic check(input string name, input integer got, input integer want);
    if (got !== want) begin
      failures = failures + 1;
      $display("FAIL %s: got %0d, expected %0d at %0t", name, got, want, $time);
    end else
      $display("ok   %s = %0d", name, got);
  endtask

  // Run a baseline phase with AZ falling at a given phase of CLK40
  task automatic baseline(input real phase);
    integer edge_az;
    integer edge_in, edge_lat, edge_th, edge_en;
    @(posedge clk40);
    #(phase) az = 1;
    #260;
    check("reset count", count, 0);
    check("reset hit", hit, 0);
    check("reset busy_clr", busy_clr, 0);
    check("reset strobe_en", strobe_en, 0);
    az = 0;
    edge_az = clock_edges;
    @(negedge az_in) edge_in = clock_edges;
    @(negedge az_lat) edge_lat = clock_edges;
    @(posedge th_en) edge_th = clock_edges;
    @(posedge strobe_en) edge_en = clock_edges;
    check("rst_n with strobe_en", rst_n, 1);
    check("az_in after az", edge_in - edge_az, 2);
    check("az_lat after az_in", edge_lat - edge_in, 4);
    check("th_en after az_lat", edge_th - edge_lat, 1);
    check("strobe_en after th_en", edge_en - edge_th, SETTLE_CYCLES);
  endtask

  // Baseline phase with DISC left high from before it
  // The first strobe after the release brings a below decision, and no hit
  // may follow from the stale one.
  task automatic stale_baseline(input real phase);
    integer hit_rises;
    hit_rises = 0;
    fork
      begin
        #(phase + 2) disc = 1;
        @(posedge strobe_en);
        @(posedge strobe);
        #0.4 disc = 0;
      end
      baseline(phase);
    join
    fork
      begin forever @(posedge hit) hit_rises = hit_rises + 1; end
      begin repeat (6) @(posedge clk40); end
    join_any
    disable fork;
    check("hits after a stale decision", hit_rises, 0);
    check("count after a stale decision", count, 0);
  endtask

  // Slow range hit: DISC high for a number of strobes
  task automatic slow_hit(input integer decisions);
    integer edge_first, edge_rise, edge_fall;
    @(posedge strobe);
    edge_first = clock_edges;
    fork
      begin
        @(posedge hit) edge_rise = clock_edges;
      end
      begin
        #0.4 disc = 1;
        repeat (decisions) @(posedge strobe);
        #0.4 disc = 0;
      end
    join
    @(negedge hit) edge_fall = clock_edges;
    #1;
    check("slow hit delay", edge_rise - edge_first, 2);
    check("slow hit length", edge_fall - edge_rise, decisions);
    check("slow count", count, decisions > 63 ? 63 : decisions);
  endtask

  // Fast range burst of above decisions at a strobe period
  // BUSY_CLR must stay low from busy rising until busy has passed its
  // synchroniser after the burst.
  task automatic fast_hit(input integer decisions, input real period);
    integer pulses_before;
    @(posedge clk40);
    pulses_before = busy_clr_in_burst;
    healthy = 1;
    busy = 1;
    burst = 1;
    repeat (decisions) begin
      #0.2 burst_strobe = 1;
      #0.6 disc = 1;
      #(period / 2 - 0.8) burst_strobe = 0;
      #(period / 2 - 0.2);
    end
    #0.2 burst_strobe = 1;
    #0.6 disc = 0;
    #(period / 2 - 0.8) burst_strobe = 0;
    busy = 0;
    burst = 0;
    @(negedge hit);
    repeat (3) @(posedge clk40);
    #1;
    healthy = 0;
    check("fast count", count, decisions > 63 ? 63 : decisions);
    check("busy_clr in burst", busy_clr_in_burst - pulses_before, 0);
  endtask

  // Fast range burst whose below decision lands just before a CLK40 edge
  // Busy clears just after that edge, so no start strobe follows until the
  // next one, where HIT falls and COUNT loads.
  task automatic fast_hit_at_edge(input integer decisions);
    real period;
    period = 24.7 / (decisions + 0.5);
    @(posedge clk40);
    healthy = 1;
    busy = 1;
    burst = 1;
    repeat (decisions) begin
      #0.2 burst_strobe = 1;
      #0.6 disc = 1;
      #(period / 2 - 0.8) burst_strobe = 0;
      #(period / 2 - 0.2);
    end
    #0.2 burst_strobe = 1;
    #0.6 disc = 0;
    #(period / 2 - 0.8) burst_strobe = 0;
    @(posedge clk40);
    #0.5;
    busy = 0;
    burst = 0;
    @(negedge hit);
    repeat (3) @(posedge clk40);
    #1;
    healthy = 0;
    check("fast count at a clock edge", count, decisions);
  endtask

  // Fast range burst that stalls with busy set
  // After the last above decision the watchdog may still see one echo and
  // flip once more, so BUSY_CLR rises within two waits and one cycle.
  task automatic stalled_burst(input integer decisions, input real period);
    integer edge_stall, edge_clear;
    @(posedge clk40);
    busy = 1;
    burst = 1;
    repeat (decisions) begin
      #0.2 burst_strobe = 1;
      #0.6 disc = 1;
      #(period / 2 - 0.8) burst_strobe = 0;
      #(period / 2 - 0.2);
    end
    edge_stall = clock_edges;
    fork
      begin @(posedge busy_clr); end
      begin repeat (2 * WATCH_CYCLES + 4) @(posedge clk40); end
    join_any
    disable fork;
    edge_clear = clock_edges;
    check("busy_clr on a stalled burst", busy_clr, 1);
    if (edge_clear - edge_stall > 2 * WATCH_CYCLES + 1) begin
      failures = failures + 1;
      $display("FAIL busy_clr %0d cycles after the stall, expected at most %0d",
               edge_clear - edge_stall, 2 * WATCH_CYCLES + 1);
    end else
      $display("ok   busy_clr %0d cycles after the stall", edge_clear - edge_stall);
    busy = 0;
    burst = 0;
    disc = 0;
    repeat (6) @(posedge clk40);
  endtask

  initial begin
    integer edge_lost;
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      $dumpfile(vcd_file);
      $dumpvars(0, tb_piaz_logic);
    end

    baseline(3.0);
    repeat (4) @(posedge clk40);
    slow_hit(8);
    repeat (3) @(posedge clk40);
    slow_hit(1);
    slow_hit(70);
    repeat (3) @(posedge clk40);
    stale_baseline(7.0);
    slow_hit(2);
    repeat (3) @(posedge clk40);

    range_fast = 1;
    baseline(20.0);
    repeat (4) @(posedge clk40);
    fast_hit(12, 4.0);
    repeat (3) @(posedge clk40);
    fast_hit(3, 3.1);
    repeat (3) @(posedge clk40);
    fast_hit(80, 3.1);
    repeat (3) @(posedge clk40);
    fast_hit_at_edge(6);
    repeat (3) @(posedge clk40);
    stale_baseline(11.0);
    repeat (2) @(posedge clk40);
    fast_hit(4, 4.0);
    repeat (3) @(posedge clk40);

    // Lose the first decision: busy stays set with no strobe
    // BUSY passes two synchroniser flops, then the epoch flips and the wait
    // runs out.
    @(posedge clk40);
    #1;
    busy = 1;
    burst = 1;
    edge_lost = clock_edges;
    fork
      begin @(posedge busy_clr); end
      begin repeat (WATCH_CYCLES + 6) @(posedge clk40); end
    join_any
    disable fork;
    check("busy_clr on a lost decision", busy_clr, 1);
    check("busy_clr cycles after busy", clock_edges - edge_lost, WATCH_CYCLES + 3);
    @(posedge clk40);
    #1 check("busy_clr one cycle", busy_clr, 0);
    busy = 0;
    burst = 0;
    repeat (6) @(posedge clk40);

    // Stall a running burst
    stalled_burst(20, 3.1);
    fast_hit(5, 3.1);
    repeat (3) @(posedge clk40);

    check("unknown outputs after reset", unknown_after_reset, 0);
    $display("unknown_after_reset = %0d", unknown_after_reset);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "logic testbench failed");
    $finish;
  end

endmodule
