# BUSY_CLR inside a healthy fast burst

## What failed
The logic testbench (tests/logic/tb_piaz_logic.sv) now counts every BUSY_CLR pulse while a healthy
fast-range burst runs, from busy rising until busy has passed its synchroniser after the burst. On
the first-cut RTL of piaz_tot, a burst of 80 above decisions every 3.1 ns (248 ns) gave three
BUSY_CLR pulses, at 4038, 4113 and 4188 ns. Each of them clears busy in silicon and cuts the burst.

## Cause
The watchdog flips its epoch and expects the echo, written by the next above decision, back within
two CLK40 cycles. The echo needs those two cycles to pass its own synchroniser, so the comparison
two cycles after a flip still sees the old echo and raises BUSY_CLR. Only bursts longer than two
cycles show it, and the earlier bursts of the testbench were shorter.

## Fix
The wait is WATCH_CYCLES (3) cycles of CLK40, counted by a two-bit counter. A flip made at one edge
is echoed by a decision before the next edge and seen after two synchroniser stages, at the third
edge. A stalled loop is still cleared, at most 2 x WATCH_CYCLES + 1 cycles after its last above
decision. While busy is low, the epoch follows the echo, so that every burst starts with an
answered flip and a lost first decision is cleared exactly WATCH_CYCLES + 3 cycles after busy rises.

## Check
`make logic-sim` on the RTL and on the gate netlists: no BUSY_CLR in any healthy burst, BUSY_CLR 6
cycles after busy on a lost first decision, and 7 cycles after the last decision of a stalled
burst. The first-cut RTL fails the same testbench. At transistor level,
`benches/blocks/piaz_logic_fast.sp` at tt gives BUSY_CLR 150 ns after busy and 25 ns wide, with none
before the lost decision.
