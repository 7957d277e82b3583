# Aiming a start-pulse decision at the pulse's fall

## What failed
The race bench (scripts/measure/race.tcl) must run the whole channel on the kit's transistor logic
with a decision that ends within 0.5 ns of the fall of a fixed-width start pulse. Such a decision
lies in a narrow window: on the analog chain at tt a 4 ke- charge whose arrival moves by 0.04 ns
moves the decision's end from 0.10 ns before the fall to 0.06 ns after it. The channel with its
transistor logic costs about 300 CPU s a run, so the arrival is found on a cheaper deck first. The
first three ways of doing so did not carry over to the channel:

1. Bisecting the charge near the fast-range threshold on the analog chain with the phases of
   benches/include/phases.inc (benches/blocks/start_race.sp, since removed): 1772.46 e- gave a
   decision 0.011 ns before the fall at tt, and the channel at the same charge decided 1.23 ns
   before it. At ss the decisions jumped from 2.85 ns before the fall to none between two charges
   1 e- apart.
2. Bisecting the arrival of 4 ke- on the same chain: the channel decided in the next pulse at the
   chain's boundary at tt (20.57 ns after the reference pulse's fall), and 0.93 ns before the fall
   at ff where the chain gave 0.009 ns.
3. The same bisection with the logic in Icarus (spice/piaz_pixel_icarus.spice) gave the chain's
   figures to within 0.01 ns, so the logic's sequence was not the difference. Besides, d_cosim does
   not start Icarus again on a reset, so a second run in one ngspice session began with DISC high.

## Cause
Saving the latch inputs of both decks at tt showed the same differential signal (-113.01 against
-113.02 mV at 493 ns) but a common mode 19 mV higher in the channel. The sequencer has no reset and
comes out of the operating point in any state: in that channel run AZ_IN and AZ_LAT opened 0.05 ns
after the start and TH_EN and STROBE_EN rose, until the first AZ cleared them at 125.8 ns. The deck
then held AZ for only 162.9 ns, under the pin's 250 ns minimum, so the baseline phase that followed
lasted 75 ns and left the stored common mode about 10 mV from where it settles (the difference fell
from 13 to 10 mV between 150 and 199 ns). The latch regenerates at a different speed at that common
mode, which moved the decision's end by about 0.5 ns at tt. Loading the chain's DISC, STROBE, BUSY
and CLK40 with the counter's first kit cells instead of capacitors moved it by 0.03 ns.

## Fix
benches/race.sp holds AZ for 262.9 ns. The bench bisects coarsely on the analog chain with the
logic's sequence, runs the channel once, then bisects finely on the chain with the logic's outputs
replayed as that run wrote them, start-up included, and aims the next channel runs by the fine
chain's law of decision end against distance from the boundary (doc in the script's header). Each
chain run is a process of its own.

## What stays open
At ss no arrival brings the decision near the fall. On the analog chain the latest decision in the
reference pulse ended 1.91 ns before the fall, and arrivals closer to the boundary than about 1 fs
gave the same run; on the replaying chain it ended 3.36 ns before the fall with the next arrival,
0.004 ns later, deciding in the next pulse. A charge bisection at a fixed arrival on the analog
chain found a decision 0.16 ns after the fall at 3999.88 e-, with runs 0.01 e- apart alternating
between 0.79 ns before and 0.16 ns after the fall, far finer than any chain can aim the channel.
At ss the latch thus either decides within about 3.4 ns of the pulse's rise or not at all, to the
resolution of these runs, and the race_at_fall row stays unmet there (signoff/pending).
