# Krummenacher loop phase margin low in the fast range

## What failed
With the first cut of piaz_csa the stability testbench gave the Krummenacher loop 42.9 deg at tt, 45.3 deg at ss and 35.0 deg at ff in the fast range (IKRUM 60 nA), against at least 60 deg. With the discriminator itself as the load on CSA_OUT and the injection cell on IN, the same netlist gives 40.9, 41.8 and 34.6 deg. A 10 ke- pulse in the fast range left CSA_OUT 45.7 mV below its baseline for some 50 ns at tt.

## Cause
The Krummenacher crossover is half the transconductance of one pair device over Cf (7 to 9 MHz at 30 nA), and the same ratio sets the exponential tail of the discharge near the baseline, so it cannot be lowered without lengthening the fast ToT. The loop needs the amplifier closed through Cf to be several times faster than that. Three things held the amplifier back.

- FOLD sat 0.16 to 0.29 V below VDD in the slow range, and 0.10 to 0.22 V in the fast range once extra source units were added, because the pfet_01v8 cascode M3 needs about 1 V of gate-source voltage. The 0.5 uA source units were at the edge of triode and loaded FOLD with about 35 uS in the fast range, against 15 uS from M3. Most of the input device's signal current went into the source units, so more input current did not make the loop faster. An .ac run with the ff models showed the loop gain through Cf at 8 MHz rising by 3% when the input device's gm rose by 55%.
- The pair devices (lvt, L 2 um) put a pole near 10 MHz on the tail node, which the loop crosses at 7 MHz.
- CSA_OUT carried about 35 fF. An extra 10 fF there added 8 deg of lag at 8 MHz in the closed amplifier, 10 fF on FOLD added 0.3 deg.

A short pair (L 0.5 um) also lost its headroom. Its source then sat only 20 to 50 mV above IN and COMP, so M9 went into triode and the slow range found a second operating point with CSA_OUT at VSS with the ff models.

## Fix
- M3 is a pfet_01v8_lvt (W/L 1/0.5), which brings FOLD 0.5 to 0.85 V below VDD at the three corners in both ranges.
- In the fast range 22 more source units (M40, 11 uA) and 20 more load units (M41 to M43) are switched in at the drain by RANGE. The input device then carries about 12 uA (three times the slow range) and the output branch 2 to 3.5 uA, which moves the FOLD pole well above the crossover.
- The pair is lvt W/L 0.42/1, a compromise between its tail pole and its headroom over IN and COMP.
- The NMOS load cascode M4 is 2 um wide instead of 4 um.

## Result
The stability testbench, with piaz_disc on CSA_OUT and the corner's supply, on the schematic netlists:

| loop | tt | ss | ff |
|---|---|---|---|
| amplifier through Cf, worse range | 84.5 deg | 84.3 deg | 87.6 deg |
| Krummenacher, slow range | 71.2 deg | 75.3 deg | 71.8 deg |
| Krummenacher, fast range | 67.2 deg | 70.3 deg | 63.9 deg |
| undershoot after 10 ke-, slow range | 7.2 mV | 6.6 mV | 6.8 mV |
| undershoot after 10 ke-, fast range | 11.7 mV | 9.9 mV | 14.2 mV |

The slow range keeps its currents. The fast range draws about 11 uA more from VDD.

## Open
With the lvt cascode, FOLD follows VCP plus the lvt threshold, while VCP comes from a pfet_01v8 diode. At the crossing of the ff process with a 1.62 V supply (60 C, cap low), FOLD sits at 0.80 V in the slow range and 0.97 V in the fast range. A 20 ke- pulse then reaches 0.58 V instead of about 0.69 V in the slow range and clips near 0.59 V absolute in the fast range. A gate bias for M3 that tracks the lvt threshold would fix this. The crossing is not a sign-off corner, and it stays on the list of crossings to close.

## With the drawn core as the load
The whole signoff run with the extracted piaz_disc on CSA_OUT gives 62.5 deg at tt, 66.3 deg at ss and 58.5 deg at ff in the fast range, against 63.9 deg at ff with the schematic core. The extracted wiring on CSA_OUT and on the preamplifier input adds to the load that the loop sees. At the crossings, ff devices with 1.62 V and 60 C and ss devices with res and cap low give 58.8 and 56.0 deg (doc/crossings.md). The row stays on the pending list.
