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
With the lvt cascode, FOLD follows VCP plus the lvt threshold, while VCP comes from a pfet_01v8 diode. At the crossing of the ff process with a 1.62 V supply (60 C, cap low), FOLD sits at 0.80 V in the slow range and 0.97 V in the fast range. With the schematic netlists of that time, a 20 ke- pulse reached 0.58 V instead of about 0.69 V in the slow range and clipped near 0.59 V absolute in the fast range.

This clipping is not seen with the extracted core as the load. The stability testbench's circuit at that crossing, with a 20 ke- pulse, gives the heights below, and FOLD is still at 0.80 and 0.97 V. M3's gate bias still does not track the lvt threshold, but the pulse stays in range, so M3 and VCP are left as they are.

| 20 ke- pulse height | tt | ff, 1.62 V, 60 C, cap and res low |
|---|---|---|
| slow range | 580 mV | 571 mV (0.92 V absolute) |
| fast range, 22 fast source units | | 544 mV (0.90 V absolute) |
| fast range, 55 fast source units | 582 mV | 576 mV (0.95 V absolute) |

## With the drawn core as the load
The whole signoff run with the extracted piaz_disc on CSA_OUT gave 62.5 deg at tt, 66.3 deg at ss and 58.5 deg at ff in the fast range, against 63.9 deg at ff with the schematic core. The extracted wiring on CSA_OUT and on the preamplifier input adds to the load that the loop sees. At ff the amplifier closed through Cf crossed over at 23.0 MHz and the Krummenacher loop at 8.3 MHz, a ratio of 2.8, and that closed amplifier alone took about 20 deg from the Krummenacher loop at its crossover.

With the fold node fixed, more input current now makes the amplifier faster, so the fast range gets 55 source units (M40, 27.5 uA) instead of 22. The input device carries 27 to 29 uA in the fast range at the three corners, and the slow range is unchanged because M41 is off there. By the unit count the fast range draws about 16.5 uA more from VDD (about 33 uW at 1.98 V). M41 stays 2 um wide and drops about 0.1 V at this current, which leaves the units their current. A 6 um switch lowered the drop to 30 to 50 mV but cost 3.6 deg on the amplifier loop and 0.2 deg on the Krummenacher loop at ff.

The longer filter time constant that the extra gates gave VBP_F slowed the start-up at ss, so M28 is now 11 um long (see the note on the start-up with the fast source units).

Stability testbench on the extracted piaz_disc with M40 at 55 units and M28 at 11 um (`signoff sim signoff/piaz.toml stability`):

| figure | tt | ss | ff |
|---|---|---|---|
| Krummenacher, fast range | 68.6 deg | 71.8 deg | 64.3 deg |
| Krummenacher, slow range | 66.1 deg | 71.4 deg | 65.9 deg |
| amplifier through Cf, fast range | 81.2 deg | 82.0 deg | 83.2 deg |
| crossover of the amplifier through Cf, fast range | 38.1 MHz | 43.5 MHz | 34.7 MHz |
| Krummenacher crossover, fast range | 8.1 MHz | 7.5 MHz | 10.4 MHz |
| undershoot after 10 ke-, fast range | 10.7 mV | 9.3 mV | 12.2 mV |
| undershoot after 10 ke-, slow range | 8.8 mV | 7.1 mV | 10.0 mV |

The Krummenacher crossover rises with the current, so the fast discharge gets shorter, while the CSA peak for 10 ke- in the fast range rises from 256 to 292 mV at tt (less ballistic deficit). The fast testbench gives a fast ToT of 82.2, 78.7 and 84.7 ns and an oscillator at 254, 174 and 280 MHz at tt, ss and ff.

## Attempts
Each was run at ff on a trimmed copy of the stability testbench (the Krummenacher cases and the fast amplifier case), with the extracted core and 22 fast source units unless noted. The copy reads about 0.2 deg above the full testbench.

| change | Krummenacher, fast range, ff |
|---|---|
| none | 58.8 deg |
| 33 fast source units | 61.7 deg |
| 44 fast source units | 63.3 deg |
| 55 fast source units (kept) | 64.5 deg |
| input device W 12 um instead of 8 um | 58.6 deg |
| pair W/L 0.84/1 instead of 0.42/1 | 59.8 deg |
| MOS capacitor on COMP doubled | 59.3 deg |
| 44 units, MOS capacitor on COMP halved | 62.7 deg |
| 44 units, MOS capacitor on COMP a quarter | 61.7 deg |
| 44 units, MOS capacitor on COMP removed | 59.3 deg (slow range 62.9 deg at tt) |

A wider input device adds as much to the input capacitance as it adds to the transconductance. The capacitor on COMP keeps the compensation path out of the crossover region, and it cannot shrink without losing margin in both ranges.
