// Logic sign-off testbench around the channel model
`timescale 1ns/1ps
module tb_logic_bench;

  logic       clk40 = 1'b0;
  logic       az = 1'b1;
  logic       range_fast = 1'b0;
  logic       qin = 1'b0;
  real        qin_e = 0.0;
  real        vth = 0.105;
  real        decide_ns = -1.0;
  wire        hit, disc, strobe, busy;
  wire  [5:0] count;

  integer     failures = 0;
  integer     unknown_after_reset = 0;
  integer     decisions = 0;
  integer     hit_rises = 0;
  integer     busy_clears = 0;
  logic       was_reset = 1'b0;
  logic       first_strobe = 1'b1;
  logic       saw_one = 1'b0;
  logic       saw_saturated = 1'b0;
  string      vcd_file;

  piaz_model dut (.CLK40(clk40), .AZ(az), .RANGE(range_fast), .QIN(qin), .QIN_E(qin_e), .VTH(vth),
                  .DECIDE_NS(decide_ns), .HIT(hit), .COUNT(count), .DISC(disc), .STROBE(strobe),
                  .BUSY(busy));

  // Run CLK40 with its rising edges at multiples of 25 ns
  initial forever begin
    #12.5 clk40 = 1'b0;
    #12.5 clk40 = 1'b1;
  end

  // Count above decisions where the counter takes them
  // Each rise of STROBE takes DISC as the strobe before it left it. The first
  // strobe after strobing starts finds a decision from before the baseline
  // phase and is left out.
  always @(posedge dut.strobe_en) first_strobe = 1'b1;
  always @(posedge strobe) begin
    if (!first_strobe && disc === 1'b1) decisions = decisions + 1;
    first_strobe = 1'b0;
  end

  always @(posedge hit) hit_rises = hit_rises + 1;
  always @(posedge dut.busy_clr) busy_clears = busy_clears + 1;

  // Watch for unknown outputs once the first baseline phase has ended
  always @(negedge az) was_reset = 1'b1;
  always @(negedge clk40)
    if (was_reset && (^{hit, count, dut.az_in, dut.az_lat, dut.th_en, dut.strobe_en, dut.rst_n,
                        dut.busy_clr}) === 1'bx) begin
      if (unknown_after_reset == 0)
        $display("FAIL unknown output at %0t: hit %b count %b az_in %b az_lat %b th_en %b strobe_en %b rst_n %b busy_clr %b",
                 $time, hit, count, dut.az_in, dut.az_lat, dut.th_en, dut.strobe_en, dut.rst_n, dut.busy_clr);
      unknown_after_reset = unknown_after_reset + 1;
    end

  // Stop a run that hangs
  initial begin
    #200000;
    $display("FAIL timeout at %0t", $time);
    $display("failures = %0d", failures + 1);
    $display("unknown_after_reset = %0d", unknown_after_reset);
    $fatal(1, "logic bench timed out");
  end

  task automatic check(input string name, input integer got, input integer want);
    if (got !== want) begin
      failures = failures + 1;
      $display("FAIL %s: got %0d, expected %0d at %0t", name, got, want, $time);
    end else
      $display("ok   %s = %0d", name, got);
  endtask

  task automatic inject(input real electrons);
    qin_e = electrons;
    qin = 1'b1;
    #1 qin = 1'b0;
  endtask

  // Wait for an event with a limit in ns; returns 1 if it came
  task automatic wait_hit_edge(input logic level, input real limit, output logic came);
    came = 1'b0;
    fork
      begin
        wait (hit === level);
        came = 1'b1;
      end
      #(limit);
    join_any
    disable fork;
  endtask

  // Quiet window: no decision and no hit without charge
  task automatic quiet(input string name, input real length);
    integer rises_before;
    rises_before = hit_rises;
    decisions = 0;
    #(length);
    check({name, ": decisions in the quiet window"}, decisions, 0);
    check({name, ": hits in the quiet window"}, hit_rises - rises_before, 0);
  endtask

  // Baseline phase with AZ falling a given time after a CLK40 rising edge, then a quiet window
  task automatic baseline(input string name, input real phase);
    az = 1'b1;
    #260;
    @(posedge clk40);
    #(phase) az = 1'b0;
    wait (dut.strobe_en === 1'b1);
    quiet(name, 400.0);
  endtask

  // One hit: COUNT read at HIT's fall plus the clock-to-output delay, held for a period
  task automatic one_hit(input string name, input real electrons, output integer taken,
                         output realtime fall);
    logic   came;
    integer read;
    @(posedge clk40);
    #5;
    decisions = 0;
    inject(electrons);
    wait_hit_edge(1'b1, 1000.0, came);
    if (!came) begin
      failures = failures + 1;
      $display("FAIL %s: no hit for %0.0f e- at %0t", name, electrons, $time);
      taken = 0;
      fall = $realtime;
      return;
    end
    wait_hit_edge(1'b0, 4000.0, came);
    fall = $realtime;
    #2 read = count;
    taken = decisions;
    if (!came) begin
      failures = failures + 1;
      $display("FAIL %s: HIT does not fall at %0t", name, $time);
    end
    check({name, ": COUNT against the decisions"}, read, taken > 63 ? 63 : taken);
    #23 check({name, ": COUNT one period later"}, count, read);
    if (taken == 1) saw_one = 1'b1;
    if (taken > 63) saw_saturated = 1'b1;
    $display("     %s: %0.0f e-, %0d decisions, COUNT %0d", name, electrons, taken, read);
  endtask

  // Hit with AZ rising a given time after its load edge (the CLK40 edge where HIT falls)
  task automatic hit_at_az(input string name, input real electrons, input realtime load_after,
                           input integer reference, input real offset);
    integer  read;
    realtime start;
    @(posedge clk40);
    #5;
    start = $realtime;
    decisions = 0;
    inject(electrons);
    fork
      begin
        #(start + load_after + offset - $realtime);
        az = 1'b1;
      end
      begin
        wait (hit === 1'b1);
        wait (hit === 1'b0);
        #2 read = count;
        check({name, ": COUNT against the decisions"}, read, decisions > 63 ? 63 : decisions);
        check({name, ": decisions against the run without AZ"}, decisions, reference);
        #23 check({name, ": COUNT one period later"}, count, read);
      end
    join
    wait (az === 1'b1);
    baseline({name, ", next baseline"}, 7.0);
  endtask

  // Hit still running when AZ rises: dropped by the reset, COUNT cleared
  task automatic hit_dropped(input string name, input real electrons, input real az_after);
    integer rises_before;
    @(posedge clk40);
    #5;
    rises_before = hit_rises;
    inject(electrons);
    #(az_after) az = 1'b1;
    #200;
    check({name, ": hits"}, hit_rises - rises_before, 1);
    check({name, ": HIT after the reset"}, hit, 0);
    check({name, ": COUNT after the reset"}, count, 0);
    baseline({name, ", next baseline"}, 3.0);
  endtask

  // Lost decision: a loop strobe that never decides leaves busy set until the watchdog clears it
  // Only the first loop strobe is slowed, because a start pulse that has not decided at its end
  // clears busy by itself. Busy is checked while that strobe is still high.
  task automatic lost_decision(input string name);
    integer clears_before;
    integer taken;
    realtime fall;
    clears_before = busy_clears;
    @(posedge clk40);
    #5 inject(10000.0);
    @(posedge disc);
    decide_ns = 400.0;
    @(posedge strobe);
    decide_ns = -1.0;
    #300;
    check({name, ": BUSY_CLR pulses"}, busy_clears - clears_before > 0, 1);
    check({name, ": busy cleared"}, busy, 0);
    decide_ns = -1.0;
    #1500;
    baseline({name, ", next baseline"}, 12.9);
    one_hit({name, ", next hit"}, 10000.0, taken, fall);
  endtask

  // Decisions that end at, just before and just after the fall of a fixed-width strobe
  task automatic late_decisions(input string name, input real strobe_ns);
    integer taken;
    realtime fall;
    decide_ns = strobe_ns - 0.1;
    one_hit({name, ", decision 0.1 ns before the fall"}, 10000.0, taken, fall);
    #1500;
    decide_ns = strobe_ns;
    one_hit({name, ", decision at the fall"}, 10000.0, taken, fall);
    #1500;
    decide_ns = strobe_ns + 0.1;
    one_hit({name, ", decision 0.1 ns after the fall"}, 10000.0, taken, fall);
    decide_ns = -1.0;
    #1500;
  endtask

  // Both ranges: hits, AZ phases, AZ at the load edge, late decisions
  task automatic run_range(input logic fast, input real small_e, input real large_e,
                           input real running_e, input real running_az);
    string   label;
    integer  taken;
    integer  reference;
    realtime fall;
    realtime start;
    range_fast = fast;
    label = fast ? "fast" : "slow";

    baseline({label, " baseline 0.7 ns after an edge"}, 0.7);
    one_hit({label, " small hit"}, small_e, taken, fall);
    #1500;
    one_hit({label, " 4 ke- hit"}, 4000.0, taken, fall);
    #1500;
    one_hit({label, " 10 ke- hit"}, 10000.0, taken, fall);
    #1500;
    one_hit({label, " large hit"}, large_e, taken, fall);
    #3000;
    baseline({label, " baseline 12.9 ns after an edge"}, 12.9);
    baseline({label, " baseline 24.4 ns after an edge"}, 24.4);

    // Find the load edge of a 10 ke- hit, then raise AZ around it
    @(posedge clk40);
    #5;
    start = $realtime;
    decisions = 0;
    inject(10000.0);
    wait (hit === 1'b1);
    wait (hit === 1'b0);
    reference = decisions;
    fall = $realtime;
    #1500;
    baseline({label, " baseline before AZ at the load edge"}, 7.0);
    hit_at_az({label, " AZ one period before the load edge"}, 10000.0,
              25.0 * $floor(fall / 25.0) - start, reference, -25.05);
    hit_at_az({label, " AZ on the load edge"}, 10000.0, 25.0 * $floor(fall / 25.0) - start, reference, -0.05);
    hit_at_az({label, " AZ just after the load edge"}, 10000.0, 25.0 * $floor(fall / 25.0) - start, reference, 0.05);
    hit_at_az({label, " AZ one period after the load edge"}, 10000.0,
              25.0 * $floor(fall / 25.0) - start, reference, 24.95);
    hit_dropped({label, " running hit at AZ"}, running_e, running_az);
    late_decisions({label, " late decisions"}, fast ? 8.2 : 12.5);
  endtask

  initial begin
    if ($value$plusargs("vcd=%s", vcd_file)) begin
      $dumpfile(vcd_file);
      $dumpvars(0, tb_logic_bench);
    end

    #300;
    run_range(1'b0, 2800.0, 120000.0, 10000.0, 100.0);
    run_range(1'b1, 3600.0, 60000.0, 60000.0, 50.0);
    lost_decision("fast lost decision");
    check("a hit of one decision seen", saw_one, 1);
    check("a saturated hit seen", saw_saturated, 1);

    $display("unknown_after_reset = %0d", unknown_after_reset);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
