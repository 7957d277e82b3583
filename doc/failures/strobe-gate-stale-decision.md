# Stale decision counted at the reset release

## What failed
To save the idle power of the decision flop, DISC was moved into the enable of the STROBE clock
gate, whose clock is the inverted STROBE ANDed with RST_N. A testbench case that leaves DISC
high through a baseline phase, as the output latch can when AZ rises after an above decision, gave
a hit of one decision and COUNT 1 after the fast-range baseline phase (RTL testbench, `got 1,
expected 0` at 6038 ns). The slow range passed, because STROBE rises right after the release there.

## Cause
RST_N rises while STROBE is low, so the gate's clock rises and its latch closes on whatever DISC
holds. A stale above decision then clocks the decision flop on the release itself, and the next
strobe counts it.

## Fix
DISC enters the gate's enable through an AND with RST_N delayed by a sky130_fd_sc_hd__dlygate4sd3_1
(about 0.5 ns at tt against one gate delay for the clock), so the latch closes on a zero at the
release. Afterwards the delayed reset is high and does not toggle, so it costs no idle power. The
flow cannot time this, because both paths start at RST_N, so it rests on the delay cell being
slower than the nor2b at every corner.

## Check
`stale_baseline` in the logic testbench, in both ranges, on the RTL and on the gate netlists: no
hit and COUNT 0. The same case is in `benches/blocks/piaz_logic_slow.sp` and
`piaz_logic_fast.sp` (`hit_after_stale_decision`), where the fast range holds STROBE low for one
cycle after the release as the oscillator does.
