# PIAZ logic

The channel's logic is two SystemVerilog modules, piaz_seq (the baseline sequencer) and piaz_tot
(the ToT counter, the hit flag and the busy watchdog). `make logic` synthesises them with Yosys to
sky130_fd_sc_hd and maps each cell onto the kit's transistor subcircuit, and the channel benches
simulate those netlists. Every clock gate is the kit's integrated clock gate
(sky130_fd_sc_hd__dlclkp). Synthesis stops on an inferred latch.

## Baseline sequencer

AZ resets the sequencer and the logic asynchronously. After AZ falls, the sequencer steps on CLK40
rising edges as shown below, counting edges from the fall of AZ.

| edge | event |
|---|---|
| 2 | AZ_IN falls (AZ synchronised by two flops) |
| 6 | AZ_LAT falls |
| 7 | TH_EN rises |
| 7 + SETTLE_CYCLES | STROBE_EN and RST_N rise together |

SETTLE_CYCLES is a localparam of piaz_seq, 4 in this design, and may be set from 1 to 8 to let the
threshold step settle at the latch input before the first strobe. The step counter has four bits.
Once STROBE_EN is high, the sequencer's own clock gate stops its clock until AZ rises again.

## Counter and hit flag

DISC is captured after each falling edge of STROBE, while the latch's output stage holds it. The
counter, the hit tracking and the hit flag work on that copy one strobe later. In piaz_tot, STROBE
reaches one gate input (the nor2b_1 that holds the clock low through the reset, 2.4 fF in the
Liberty file), DISC two (4.4 fF) and CLK40 one clock gate (4.2 fF).

| gate | clock | enable | clocks |
|---|---|---|---|
| strobe_gate (dlclkp_4) | inverted STROBE, held low by RST_N | DISC (after the reset release), decision or previous | decision, previous, count, hit toggle, echo |
| flag_gate | CLK40 | RANGE or hit activity | watchdog, hit_gate, load_gate |
| hit_gate | flag_gate | hit activity | toggle_seen, decision_sampled, HIT |
| load_gate | flag_gate | HIT falling | COUNT |

In the slow range with no hit, only strobe_gate and flag_gate toggle. The STROBE domain has one
gate level and a strong gate, because the fast-range strobe can fall for less than 1 ns and every
further gate level narrows that pulse. The counter and the hit toggle change only when decision is
set. COUNT is loaded from the counter where HIT falls, in both ranges.

DISC enters strobe_gate's enable only through RST_N delayed by a sky130_fd_sc_hd__dlygate4sd3_1
(about 0.5 ns at tt). The reset release raises the gate's clock while STROBE is low, and the latch
must close on a zero there, not on a decision left over from before the baseline phase. The timing
flow cannot check this, because both paths start at RST_N.

## Busy watchdog

In the fast range, a lost decision would leave busy set and block every CLK40 start. While busy is
set, the watchdog flips an epoch bit, and the next above decision writes it back as the echo. If
the echo has not come back through its two-flop synchroniser within WATCH_CYCLES (3) cycles,
BUSY_CLR is raised for one cycle. While busy is low, the epoch follows the echo.

| case | BUSY_CLR |
|---|---|
| healthy burst of any length | never |
| lost first decision | WATCH_CYCLES + 3 cycles after busy rises |
| burst that stalls | at most 2 x WATCH_CYCLES + 1 cycles after the last above decision |

## Idle power

`benches/blocks/power_breakdown.sp` runs the channel of the power bench, idle in the slow range
after its baseline phase, with one supply source per block, and prints each block's average power
over the same 20 cycles. Run it from `benches/blocks` with `ngspice -b power_breakdown.sp`.
The figures below are at tt, with the analog netlists of the first cut in both columns, so that
only the logic differs.

| block | first-cut logic (uW) | current logic (uW) |
|---|---|---|
| piaz_bias | 5.30 | 5.30 |
| piaz_csa | 7.95 | 7.95 |
| piaz_inj | 0.00 | 0.00 |
| piaz_disc | 12.80 | 12.09 |
| piaz_seq | 0.53 | 0.53 |
| piaz_tot | 3.31 | 1.77 |
| IREF pin | 1.80 | 1.80 |
| total | 31.69 | 29.45 |

piaz_disc gains because STROBE, which its oscillator drives, now reaches one gate input of
piaz_tot instead of five. Note that the CLK40 input capacitance is charged by the bench's clock
source and does not appear in any block.

## Tests

`make logic-sim` runs tests/logic/tb_piaz_logic.sv on the RTL and on the gate netlists with the
kit's functional models, and on the RTL with SETTLE_CYCLES set to 1 and to 8. The testbench
checks the sequence, the counts in both ranges (saturation included), BUSY_CLR in healthy, lost
and stalled bursts, a decision left high through a baseline phase, and that no output is unknown
after the first reset. It stops with a non-zero exit on any failure or after 20 us.
`benches/blocks/piaz_logic_slow.sp` and `piaz_logic_fast.sp` run the same kinds of case on the
transistor netlists at tt.
