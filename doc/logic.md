# PIAZ logic

The channel's logic is two SystemVerilog modules, piaz_seq (the baseline sequencer) and piaz_tot
(the ToT counter, the hit flag and the busy watchdog). `make logic` synthesises them with Yosys to
sky130_fd_sc_hd and maps each cell onto the kit's transistor subcircuit, and the channel benches
simulate those netlists. Every clock gate is the kit's integrated clock gate
(sky130_fd_sc_hd__dlclkp), and no flop runs on a free clock. Synthesis stops on an inferred latch.

## Baseline sequencer

AZ acts only through its synchronised rising edge, which is the second CLK40 rising edge that
sees AZ high. The sequencer's clock gate is reopened by AZ itself, so the synchroniser needs no
free-running flops. From the synchronised edge (edge 0) on, the actions follow in a fixed order.

| CLK40 edge after the synchronised edge | action |
|---|---|
| falling edge after edge 0 | STROBE_EN falls, and no strobe starts after it |
| 1 | a finished hit loads COUNT where HIT falls |
| 2 | spare load edge |
| falling edge after edge 3 | RST_N falls, and piaz_tot is reset (a running hit is dropped) |
| 4 | AZ_IN and AZ_LAT rise, TH_EN falls |

When AZ falls, the sequencer steps on CLK40 rising edges counted from the fall of AZ.

| edge after AZ falls | action |
|---|---|
| 2 | AZ_IN falls (AZ synchronised by two flops) |
| 6 | AZ_LAT falls |
| 7 | TH_EN rises |
| falling edge after edge 7 + SETTLE_CYCLES | RST_N and STROBE_EN rise |

SETTLE_CYCLES is a localparam of piaz_seq, 4 in this design, and may be set from 1 to 8 to let the
threshold step settle at the latch input before the first strobe. The step counter has four bits.
STROBE_EN changes only on falling edges, while CLK40 is low, so the slow-range strobe, which is
CLK40 gated by STROBE_EN in the oscillator, is never cut into a runt. RST_N changes on falling edges
too, half a period away from the rising edges that clock piaz_tot's CLK40 flops, which leaves their
recovery and removal checks a half period each. STROBE is low whenever RST_N changes. Once strobing runs, the
sequencer's clock gate stops its clock until AZ rises again.

The sequencer has no asynchronous reset. Its flops are set by the first AZ, and
spice/piaz_pixel.spice starts the transistor netlists in the state that the power-up procedure of
the datasheet leaves (AZ_IN and AZ_LAT high, TH_EN, STROBE_EN and RST_N low).

## Decision capture

piaz_tot takes each decision at the rising edge of the strobe that follows it. DISC is then held
by the latch's output stage for the whole low phase before that edge, for two reasons:

- a loop strobe falls only after its decision, because the oscillator ends it on the decision flag
- a fixed-width strobe (the 8.2 ns start pulse of the fast range, the 12.5 ns CLK40 strobe of the
  slow range) whose decision ends after its fall is followed by a low phase of at least 12 ns, since
  busy holds only while DISC is high at the end of the start pulse

The gate strobe_gate (a dlclkp_4) is clocked by STROBE and RST_N through one and2. Its latch is
open while STROBE is low, when DISC is steady, and closes at the rise. The counter clock is the
high phase of STROBE, which lasts at least one decision time, rather than the low phase, which is
as short as 0.6 ns near the end of a fast burst. Every flop of the STROBE domain sits on the
one gated clock.

| gate | clock | enable | clocks |
|---|---|---|---|
| strobe_gate (dlclkp_4) | STROBE, held low by RST_N | DISC or busy_strobe | armed, decision, previous, busy_strobe, count, echo |
| flag_gate | CLK40 | RANGE, decision or HIT | watchdog, hit_gate, load_gate |
| hit_gate | flag_gate | decision or HIT | HIT |
| load_gate | flag_gate | HIT and not decision | COUNT |

The first strobe after the reset release only sets armed, because DISC still holds a decision from
before the baseline phase. Each later rise sets decision to DISC. DISC reaches only that flop and
the gate's enable, so the path from DISC is one gate long. The counter, the echo and previous work
on decision at the next rise, the same rise that takes the next decision. An above decision after a
below one starts the count at 1, and each further above decision adds 1 up to 63.

busy_strobe is set by the reset and holds, after each rise, whether decision or previous will be
set after the next one. It keeps the clock running for the strobes that still have to move the
counter, and it leaves the gate's enable one or2 away from a flop, because that enable must settle
within one 320 MHz strobe period at ss.

A decision that is still on its way when STROBE_EN falls is never taken, because no strobe follows
it. piaz_tot therefore needs no STROBE_EN input.

In piaz_tot, STROBE reaches one gate input (1.6 fF in the Liberty file at tt), DISC two (3.1 fF),
BUSY one flop (2.0 fF) and CLK40 one clock gate (4.2 fF). benches/include/logic_load.inc puts the
same loads on decks that run the analog chain without the logic.

## Hit flag and count

HIT is decision sampled on CLK40 rising edges. The decision falls only at a strobe fired by a CLK40
edge (a slow strobe, or the start pulse after a burst's below decision), a strobe delay after that
edge. In the fast range it rises at the first loop strobe, about 10 ns into the cycle of the start
pulse. Both are far from the sampling edge, so one flop is enough.

| range | HIT rises | HIT falls and COUNT loads |
|---|---|---|
| slow | at the 2nd CLK40 edge after the strobe of the first above decision | at the 2nd CLK40 edge after the strobe of the below decision |
| fast | at the 1st CLK40 edge after the start pulse of the first above decision (the 2nd if that decision ended after the start pulse's fall) | at the CLK40 edge after the start pulse that follows the burst's below decision |

In the slow range HIT is therefore high for exactly as many CLK40 periods as there were above
decisions. The count takes its last step at the strobe that clears decision, a strobe delay after
the CLK40 edge that precedes the load edge.

COUNT is valid from the fall of HIT plus the clock-to-output delay (2 ns is allowed) for at least
one CLK40 period, and it holds until the next hit loads it or until the reset that follows a
baseline phase clears it.

## Hits around a baseline phase

A hit is finished when its below decision has been taken, that is, when a strobe has started after
that decision and no later than the synchronised edge of AZ. A finished hit loads COUNT at edge 1
at the latest, two edges before the reset. A hit whose below decision has not been taken by the
last strobe is still running. Its HIT stays high until the reset at edge 3, where HIT falls and
COUNT is cleared to 0. The column logic should therefore discard a HIT that falls at the reset
after a baseline phase.

A finished slow-range hit whose below decision came at the strobe one CLK40 period before the
rise of AZ (for example the first 10 ke- hit of the channel bench at ss, below decision at 1025 ns,
AZ rising at 1050.0 ns) is taken by the strobe at 1050 ns and loads its count.

## Busy watchdog

In the fast range, a lost decision would leave busy set and block every CLK40 start. While busy is
set, the watchdog flips an epoch bit, and the next above decision taken writes it back as the echo.
If the echo has not come back through its two-flop synchroniser within WATCH_CYCLES (3) cycles,
BUSY_CLR is raised for one cycle. While busy is low, the epoch follows the echo. Taking decisions
one strobe later and counting one strobe after that delays the echo by about two loop periods
(7 ns), which the wait easily covers.

| case | BUSY_CLR |
|---|---|
| healthy burst of any length | never |
| lost first decision | WATCH_CYCLES + 3 cycles after busy rises |
| burst that stalls | at most 2 x WATCH_CYCLES + 1 cycles after the last above decision |

## Idle power

`benches/blocks/power_breakdown.sp` runs the channel of the power bench, idle in the slow range
after its baseline phase, with one supply source per block, and prints each block's average power
over the same 20 cycles. Run it from `benches/blocks` with `ngspice -b power_breakdown.sp`.
The table below was measured at tt before the rise capture, with the analog netlists of the first
cut in both columns. The rise capture has not been run through this breakdown. The whole-channel
power bench gives the current figure.

| block | first-cut logic (uW) | logic before the rise capture (uW) |
|---|---|---|
| piaz_bias | 5.30 | 5.30 |
| piaz_csa | 7.95 | 7.95 |
| piaz_inj | 0.00 | 0.00 |
| piaz_disc | 12.80 | 12.09 |
| piaz_seq | 0.53 | 0.53 |
| piaz_tot | 3.31 | 1.77 |
| IREF pin | 1.80 | 1.80 |
| total | 31.69 | 29.45 |

Note that the CLK40 input capacitance is charged by the bench's clock source and does not appear in
any block.

## Tests

`make logic-sim` runs tests/logic/tb_piaz_logic.sv on the RTL and on the gate netlists with the
kit's functional models, and on the RTL with SETTLE_CYCLES set to 1 and to 8. The testbench
checks the sequence, the counts in both ranges (saturation included), BUSY_CLR in healthy, lost
and stalled bursts, a decision left high through a baseline phase, and that no output is unknown
after the first reset. It stops with a non-zero exit on any failure or after 20 us.

`tclsh tests/logic/logic_bench.tcl` runs tests/logic/tb_logic_bench.sv around the real-number model
on the RTL and on the gate netlists. It counts decisions where the counter takes them, and covers
hits of 1 to more than 63 decisions in both ranges, AZ falling at five phases of CLK40, AZ rising
25 ns before, on, just after and 25 ns after the load edge (each followed by a quiet window), a
running hit dropped at AZ, a lost decision, and decisions ending 0.1 ns before, at and 0.1 ns after
the fall of a fixed-width strobe. It prints `failures = N` and `unknown_after_reset = N` and exits
non-zero if a compile or simulation fails.

`benches/blocks/piaz_logic_slow.sp` and `piaz_logic_fast.sp` run the same kinds of case on the
transistor netlists at tt.
