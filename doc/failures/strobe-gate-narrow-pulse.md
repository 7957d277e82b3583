# Counter flops missing short fast-range strobes

## What failed
`signoff sim signoff/piaz.toml channel_fast --corner tt` with a piaz_tot that had two levels of
STROBE clock gates (a first gate for the whole domain, and track and count gates below it) counted
20 of the 21 decisions of the 10 ke- hit. A rerun of the same deck with the counter's nodes saved
showed the count jumping from 15 to 25 at 784 ns, where STROBE fell for about 1 ns. The counter
clock pulse there was 0.4 ns wide, and only some of the counter flops took it.

## Cause
Near the end of a large fast-range hit the loop runs at 280 to 300 MHz, and STROBE is low for
0.6 to 1.4 ns, sometimes dipping only to 0.3 or 0.4 V. The counter clock is the inverted STROBE, so
every gate level between STROBE and the flops narrows that pulse further, and the second level,
which drove eight flops from a dlclkp_1, left too little of it.

## Fix
The STROBE domain has a single clock gate, a sky130_fd_sc_hd__dlclkp_4, and every flop of the domain
(decision, previous, count, hit toggle, echo) sits on its output. The counter and the hit toggle
take their enable in their data path instead. Because the flops share one clock, the delayed copy
of the decision is no longer needed. The idle power is unchanged, because the second-level gates
did not toggle when idle.

## Check
With the single gate, the 10 ke- hit of channel_fast counts 21 of 21 at tt, but the 20 ke- hit
still counted 32 of 34 in a run with the deck's 0.25 ns step: a STROBE dip to 0.44 V gave a counter
clock that reached 1.6 V between two time points 0.25 ns apart, and one counter bit missed it. The
recorded STROBE and DISC of that run, replayed into piaz_tot alone with a 10 ps step, count 34 of
34, and the whole channel_fast deck run with a 0.1 ns step instead passes (function_ok 1, the
10 ke- hit 20 of 20 and the 20 ke- hit 32 of 32). Both channel runs used the same analog netlists.
The first-cut logic, whose counter clock passed one gate only, counted every decision in a 0.25 ns
run with those netlists, so the current netlist needs the 0.1 ns step in the fast-range channel.
`benches/blocks/piaz_logic_fast.sp` now includes a burst whose STROBE is low for only 0.8 ns
(burst C, `count_fast_9_short_low`).

## With the drawn core
With the extracted piaz_disc, a 0.25 ns step also failed at ff for smaller hits: the 10 ke- hit of
channel_fast counted 20 against 19 decisions and the 4 ke- hit of channel_fast_short 5 against 4,
while tt and ss passed (signoff sim of both decks at tt, ss and ff). The same decks at 0.1 ns pass
at ff. Every fast-range channel deck therefore runs at 0.1 ns, which makes them the longest benches
of CI. Whether the extra count is a property of the circuit that a finer step hides, or an
artefact of the coarse step, was not settled; the clock pulse that the counter receives near the
end of a burst is a hazard either way, and a wider STROBE low phase in the oscillator would remove
it.

## Trial in the oscillator
In a trial core (withdrawn for its threshold, see the note "Threshold moved by a second layout of the latch rows") the low phase of
STROBE was timed from the reset of the latch rather than from the falling
strobe. The decision flag DEC is NAND(XN, XP) without the STROBE_B term, so it fell only once the
reset had recharged the low side of the latch, and the low phase then runs through the DLD1 rise,
the starved DEC_D fall and the STROBE rise. MSB_NS, the source that starves the low phase, was cut
from W 10 to W 6, and MSA_NS (high phase) raised to W 12 to keep the loop above 160 MHz at ss.
The pull-up pair of the driver was reordered (MSOP2 on BD_N next to STROBE), and MSB_P was W 0.84.

The kit's minimum clock pulse widths at ss (sky130_fd_sc_hd__ss_n40C_1v60, 0.01 ns transition) are
0.34 ns high and 0.55 ns low for dfrtp_1 and 0.29 ns for the dlclkp_4 clock, and the STROBE low
phase becomes the high pulse of the counter clock. The goal is therefore a STROBE low phase below
10% of VDD for at least 0.55 ns in every period.

benches/blocks/disc_strobe_low.sp (a 20 ke- fast-range hit through the analog chain with piaz_tot
as the load, run with `signoff sim` on a configuration that lists it) measures every low phase of
the burst.

| run (trial core, extracted) | tt | ss | ff |
|---|---|---|---|
| fast bench, signoff/piaz_disc.toml: loop frequency | 271.1 MHz | 180.1 MHz | 295.5 MHz |
| fast bench, signoff/piaz_disc.toml: ToT | 75.84 ns | 74.9 ns | 75.06 ns |
| channel_fast_edge, 20 ke-: low phases at half VDD | | | 0.95 to 1.79 ns |
| channel_fast_edge, 20 ke-: below 10% of VDD, highest floor | | | 0.55 to 1.08 ns, 3 mV |
| channel_fast_edge, 20 ke-: decisions and COUNT | | | 38 and 38 |

In disc_strobe_low at ff the trial core gave 0.70 ns below 10% and 1.22 ns at half VDD at the
least, with a highest floor of 2 mV over 35 low phases. The first core, which is in the tree, gave
0.50 ns, 0.97 ns and 4 mV over 41 low phases in the same bench, so in this bench without the whole
pixel it swings fully too, but its shortest low phase is under the 0.55 ns goal. tt and ss were not
run on the final trial core, and channel_fast and channel_fast_short were not rerun with a 0.25 ns
step.

