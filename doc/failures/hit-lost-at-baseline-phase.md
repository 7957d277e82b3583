# Slow-range hit lost at the start of a baseline phase

## What failed
With the shielded core the channel deck fails its first hit window at ss (`signoff sim
signoff/piaz.toml channel --corner ss`, commit 2d629ea, extracted core, other blocks as
schematics):

| hit (10 ke-) | DISC high | decisions | HIT falls | COUNT | next AZ rises |
|---|---|---|---|---|---|
| first | 730.1 to 1029.6 ns | 12 | 1051.2 ns | 0 | 1050.0 ns |
| second | 1780.1 to 2079.4 ns | 12 | 2101.4 ns | 12 | 2150.0 ns |

The first core gave 11 decisions for both hits at ss (DISC 730.4 to 1005.6 ns in the CI run of
58a9d24), and the shielded core gives 11 at tt and ff.

## Cause
HIT falls and COUNT is loaded on the CLK40 edge after the first below decision. For the first hit
that edge is at 1050.2 ns, and the deck raises AZ at 1050.0 ns. AZ clears the sequencer's run flag
asynchronously, and run is the reset of piaz_tot, so the counter and the output register are
cleared at that edge and the count of 12 is never loaded. This is how the logic is meant to treat a
hit that has not ended when a baseline phase starts, but the deck leaves the first hit only 300 ns
after its peak, which a 12-decision hit fills. The second hit has 350 ns and passes.

The extra decision at ss comes from the core. The shielded core's threshold at ss is higher
(1640.6 e- against 1453 e-), so the CSA pulse falls below it earlier. Still, the strobe at 1000.9 ns decides above, where the
first core decided below. That points to a slower return of the preamplifier
output in the slow range with the shielded wiring. This was not probed.

## Status
Mended in the logic. AZ now acts only through its synchronised edge in piaz_seq: strobing stops,
a finished hit loads its count, the logic is reset and the switches move, in that order
(doc/logic.md). The deck is kept as it was. On this tree the first hit at ss gives 12 decisions,
its below decision at 1025 ns is taken at 1050 ns, HIT falls at 1076.4 ns and COUNT reads 12
(signoff sim of the channel bench at ss, logic in Icarus).
