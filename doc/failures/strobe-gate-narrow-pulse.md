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
