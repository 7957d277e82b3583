# Fast-range COUNT loaded before the hit was closed

## What failed
`benches/blocks/piaz_logic_fast.sp` at tt printed `count_fast_12 = 0` for a burst of 12 above
decisions, with the piaz_tot netlist whose CLK40 gates had just been merged (the hit flag flops one
clock gate further from CLK40). The second burst still counted 3.

## Cause
In the fast range COUNT was loaded from last_count, a copy that the track flops took at the first
strobe after the below decision. When the below decision lands just before a CLK40 edge and busy
clears just after it, the oscillator gives no start strobe at that edge. The hit flag flops already
see the below decision, so HIT falls one cycle later and COUNT is loaded before any strobe has
updated last_count. The first cut had the same race and passed only because its hit flag flops
sampled DISC's copy a little earlier.

## Fix
COUNT is loaded from the counter itself in both ranges, and last_count is gone. The count is final
one strobe after the last above decision, and HIT falls at least one CLK40 cycle after that. A new
hit cannot change the counter before the load, because its first count comes one strobe after its
first above decision, a few ns after the CLK40 edge that loads COUNT.

## Check
The testbench case `fast_hit_at_edge(6)` puts the below decision 0.3 ns before a CLK40 edge and
clears busy 0.5 ns after it. The first-cut RTL gives COUNT 63 (the previous hit) and the new RTL 6,
on the RTL and on the gate netlists. `piaz_logic_fast.sp` at tt gives 12 and 3.
