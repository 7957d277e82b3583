# Small fast-range hit missed at ff

## What failed
In the channel_fast_edge bench at ff (extracted piaz_disc), the 3 ke- hit after the baseline phase whose AZ falls 0.6 ns before a clock edge gave no decision and no HIT, while the 20 ke- hit that follows was flagged and counted (40 decisions). At tt and ss both hits were flagged and counted. `signoff sim signoff/piaz.toml channel_fast_edge --corner ff` at commit 90ec28a gave function_ok 0 again, with no decision in the 3 ke- window.

## Cause
The 3 ke- hit is under the fast-range threshold at ff, which is 3586 e- at the phase of this deck (see the failure note "Fast-range threshold at ff"). The baseline phase near the clock edge plays no part. A trial copy of the deck with AZ falling 12.9 ns after the edge moves every sequencer phase one CLK40 cycle later (AZ_IN falls at 350.6 ns instead of 325.6 ns), and the latch input during the hit is the same to 0.01 mV.

Two effects add up. The deck's charge arrives 45 ns before the CLK40 edge at 850 ns, but in the fast range the latch input peaks 28 to 29 ns after the charge, so the start strobe at 850 ns sees the tail of the pulse. And at ff the latch needs more than the 7.05 ns of the start strobe to decide an input of a few tens of millivolts. A trial copy of the deck that also saves the latch input (LATP - LATN) and DEC, the latch's decision-made output, shows it:

| time | CLK40 | STROBE | LATP - LATN | DEC | DISC |
|---|---|---|---|---|---|
| 800 ns, before the charge | low | low | -90 mV | low | low |
| 818.9 ns, CSA_OUT peak (+89 mV) | low | low | -14 mV | low | low |
| 821.1 ns | low | low | 0 mV | low | low |
| 826.24 ns | high (edge at 825 ns) | rises | +28 mV | low | low |
| 833.0 ns | high | high, start pulse | +68 mV | 0.69 V | low |
| 833.31 ns | high | falls, start pulse over | +66 mV | 1.0 V, reset | low |
| 851.24 ns | high (edge at 850 ns) | rises | +7 mV | low | low |
| 858.31 ns | high | falls, start pulse over | -4 mV | never above 0.05 V | low |

With strobing disabled, the latch input for 3 ke- peaks at +38 mV 29.3 ns after the charge and is down to +3.6 mV 45 ns after it. Each start pulse sets busy, and busy clears when the pulse ends, so the loop never starts.

## Fix
The fix belongs to the latch's input common mode, as the failure note "Fast-range threshold at ff" describes. With the latch side of Caz reset to 0.80 V instead of VCM in a trial copy of the extracted core (an ideal source, trial only), the whole channel_fast_edge deck at ff passes: the 3 ke- hit gives 7 decisions and COUNT 7, the 20 ke- hit 45 decisions and COUNT 45, with no decision in the quiet window (scripts/measure/channel.tcl on the trial run).

The fast-range decks should also place the charge so that the latch input peaks at the CLK40 edge, which is 29 ns after the charge in the fast range, not 45 ns. That alone moves the fast-range threshold at ff from 3586 to 3352 e-, which is not enough for 3 ke-.

Denser VCM diodes were tried in piaz_bias (see "VCM falls at ff"). `signoff sim` of this deck
at ff on the extracted core of commit 95c74aa gives:

| VCM diode | 3 ke- hit | 20 ke- hit | quiet window | function_ok |
|---|---|---|---|---|
| L 16 um | not run on this core (no decision at commit 90ec28a, above) | | | |
| L 16 + 4 um | no decision | 45 decisions, COUNT 45 | no decision | 0 |
| L 16 + 8 um (tried) | 2 decisions, COUNT 2 | 46 decisions, COUNT 46 | no decision | 1 |

Neither is adopted: L 16 + 8 um lengthens tot_fast at tt from 89.04 to 92.14 ns, over the
specification's 90 ns, and L 16 + 4 um still misses the deck. This deck stays unmet at ff, and two decisions for 3 ke- with
L 16 + 8 um show how little margin VCM alone gives. The remaining margin belongs to the core (see
"Fast-range threshold at ff").
