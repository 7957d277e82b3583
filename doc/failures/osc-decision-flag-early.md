# Fast loop resetting the latch before the output latch is set

## What failed
With the decision flag taken straight from XN and XP (DEC = NAND(XN, XP), pull-ups W 0.84, pull-downs
W 0.42) and faster starved stages (MSA_NS W 12, MSB_P W 0.84), `signoff sim` of the fast bench at ff
on a trial extraction failed in its post script: DISC did not fall after its rise in the first
run. The loop kept strobing at about 200 MHz to the end of the run. A probe run of the same deck
showed the latch input at -100 mV (clearly below) from 490 ns on, XP only reaching 1.3 V before the
reset, and SETN never switching.

## Cause
Both pull-ups of the flag gate are on while XN and XP droop together at the start of a strobe, and
at W 0.84 they beat the series pull-downs near 1.3 V. DEC then rose before the latch had regenerated,
so the loop reset the latch (about 0.85 ns later at ff) before either set inverter switched, and
DISC kept its old value. The first cut had the same gate and the same race, but a slower loop hid it.

## Fix in the trial core
The trial core, later withdrawn for its threshold (note "Threshold moved by a second layout of the latch rows"), had the flag
gate skewed the other way: pull-ups W 0.42, pull-downs W 0.84. It then tripped only when
one side is well below the trip point of the set inverters, never on the common droop. In the
latch bench DEC rises with DISC (tt 0.68 and 0.69 ns, ss 0.89 and 0.92 ns), and the fast bench at
ff gives 268.4 MHz and a ToT of 72.3 ns on the trial extraction.
