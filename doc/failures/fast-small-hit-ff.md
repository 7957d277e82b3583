# Small fast-range hit missed at ff

## What failed
In the channel_fast_edge bench at ff (extracted piaz_disc), the 3 ke- hit after the baseline phase whose AZ falls 0.6 ns before a clock edge gave no decision and no HIT, while the 20 ke- hit that follows was flagged and counted (40 decisions). At tt and ss both hits were flagged and counted.

## Cause
Not analysed. The threshold pin is set for 1500 e- in the slow range (1578 e- at ff), and the fast range has its own shaping (a faster CSA and twice the preamplifier tail), so its threshold in electrons is not measured by any bench. A fast-range threshold above 3 ke- at ff would explain the miss.

## Fix
None yet. The next step is a fast-range threshold search at ff on the extracted core.
