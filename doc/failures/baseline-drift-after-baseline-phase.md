# Baseline drift after a baseline phase

## What failed
The late_hit and range benches read CSA_OUT just before AZ_IN opens and again about 430 ns (late_hit) or 370 ns (range) later, and refer the difference to the input through the CSA peak per electron. With the reworked CSA and the extracted piaz_disc (whole signoff run):

| bench | tt | ss | ff | limit |
|---|---|---|---|---|
| late_hit, drift, worse range | 143 e- | 131 e- | 110 e- | 50 e- |
| late_hit, decisions in the quiet window | fast range | fast range | fast range | none |
| range, drift, worst run | 105 e- | 140 e- | 76 e- | 40 e- |
| range, runs with a decision in the quiet window | 0 | 2 (slow to fast) | 0 | none |

With the first-cut CSA and the schematic core the same benches gave 36 e- (late hit) and 15 e- (range) at tt, with no false decision.

## Cause
The figures come from four effects. Only the third one is in the CSA. The waveforms below are from copies of both benches at tt with the extracted core and the netlists of the run above, unless a line says otherwise.

Every strobe kicks CSA_OUT. The latch kickback moves the preamplifier input A by about 6 mV, and A drags CSA_OUT along through CAC, because the CSA cannot hold its output at these frequencies. In the slow range CSA_OUT sits 5 mV low while STROBE is high and 4.7 mV high just after STROBE falls. In the fast range it drops 5.3 mV and recovers to 2 mV within 8 ns. The late_hit bench reads its second value at 2830.3 ns, about 4 ns after a strobe rises, and gets 3.5 mV of kick in the fast range (134 e- of the 143 e-). The range bench reads at the arrival of its 2000 e- charge, 7.6 ns after a strobe falls, and gets about 1.4 mV of kick in the slow range.

The Krummenacher loop holds the average of CSA_OUT, kicks included. Once strobing starts, the level between kicks therefore moves by +1.6 to +2.0 mV in the slow range, at tt and at ss, without any charge. This is the level that the latch sees at each strobe, so it is a real threshold shift of 55 to 70 e- that the baseline phase does not store. The fast range moves by -0.3 mV at tt and -1.2 mV at ss.

In the slow range the compensation node COMP has not recovered 2 us after the 20 ke- hit. COMP carries 7.5 nA into one diode unit and the MOS capacitor M26 plus the gates of all eight mirror units, so it settles with a time constant of about 1.3 us (its error falls from 4.2 to 1.9 mV between 1.05 and 2.05 us after the hit). When AZ_IN opens, CSA_OUT is 4.5 mV (155 e-) below the level it settles to, and with strobing off it rises by 1.24 mV (44 e-) over the 430 ns of the bench. In the fast range four diode units carry the current, and the error at the opening is 0.2 mV.

The false decisions are the decision held from before the baseline phase. DISC keeps the 20 ke- decision (or, in the range bench, the decision left from the range change) until the first strobe after the baseline phase, and clears 4.6 ns after that strobe rises at tt and 3.4 to 4.0 ns at ss. Both benches judge DISC from 2 ns after the first strobe of the quiet window. In the slow range a strobe comes 4 ns before the quiet window starts and clears DISC in time. In the fast range the oscillator holds STROBE low for one more cycle after the release, so the stale decision lasts into the window.

These were checked and are not the cause:

- The range change has settled long before the baseline phase: CSA_OUT is within 0.01 mV of its final level from 20 us on.
- The switch charge of AZ_IN kicks CSA_OUT by -34 mV, the Krummenacher loop overshoots by 4.7 mV, and 225 ns after the opening CSA_OUT is back within 0.4 mV, before the quiet window starts.
- The CSA rework is not involved. The first-cut CSA with the extracted core gives 3.06 mV between the opening and the last strobe in the slow range, against 2.93 mV with the reworked CSA.

## Check with corrected reads
Copies of the two benches read CSA_OUT 1 ns before the last strobe ahead of their second read, and judge DISC from the falling edge of the first strobe of the quiet window, where the decision is counted. On the final netlists (55 fast source units, see the note on the Krummenacher phase margin) they give:

| copy | tt | ss | ff |
|---|---|---|---|
| late_hit, drift, slow range | 101 e- | 108 e- | 80 e- |
| late_hit, drift, fast range | 29 e- | 54 e- | 20 e- |
| late_hit, decisions in the quiet window | 0 | 0 | 0 |
| range, drift, ending in the fast range | 44 e- | 47 e- | 26 e- |
| range, drift, ending in the slow range | 53 e- | 71 e- | 40 e- |
| range, runs with a decision in the quiet window | 0 | 0 | 0 |

The slow range stays over the limit, because the strobe-kick shift (about 57 e- at tt) and the COMP recovery (about 44 e- at tt) are both real. With the faster amplifier in the fast range, the level between kicks moves by -0.74 mV at tt instead of -0.29 mV, so the fast-range figures grew by about 15 e- with the kicks unchanged.

The COMP recovery can be seen on the CSA alone with benches/blocks/csa_recovery.sp (tt, schematic netlists, a 37 fF load in place of the core). It gives CSA_OUT 4.6 mV low and COMP 2.0 mV low 2 us after a 20 ke- hit in the slow range, a drift of 44 e- over the next 430 ns, and 0.02 mV and 0.6 e- in the fast range.

## Attempts
Removing the MOS capacitor on COMP, or switching it in with RANGE, makes COMP settle with 0.46 us in the slow range. At AZ_IN opening CSA_OUT is then 1.1 mV low instead of 4.5 mV, and it drifts 0.64 mV instead of 1.24 mV over the window (late hit, tt, strobing off). The undershoot after 10 ke- in the slow range grows from 8.7 to 18.3 mV, the slow-range Krummenacher margin falls to 62.9 deg at tt, and with the capacitor removed the fast-range margin falls to 59.3 deg at ff. Neither version was kept.

The drift in the bench window is the error left at the opening times the share of it that settles within 430 ns, so it peaks when the time constant of COMP is near the window. A smaller filter capacitor makes it worse before it makes it better. The CSA recovery bench (tt, copies of the CSA netlist, slow range) gives:

| COMP filter capacitance in the slow range | drift over 430 ns |
|---|---|
| M26, 6 x 6 um (as built) | 43.6 e- |
| M26 halved | 48.4 e- |
| M26 a quarter | 43.0 e- |
| M26 out | 26.1 e- |
| M26 and a second 6 x 12 um | 18.6 e- |
| M26 and a second 9 x 12 um | 13.0 e- (13.9 e- at ss) |

A larger capacitor makes a large hit move COMP less, so the drift falls, and the undershoot after 10 ke- falls as well. The cost is start-up, because COMP charges from the supply ramp through 7.5 nA. With the 9 x 12 um capacitor the start-up bench gave 67.9 us at tt and 78.8 us at ss against 80 us, which leaves no margin, so the 6 x 12 um capacitor is used.

## Fix
The fix has two parts.

- piaz_csa adds M44, a 12 x 6 um MOS capacitor on COMP, which RANGE_N switches in through M45 in the slow range only. The fast range keeps the COMP of the first version.
- The layout of piaz_disc removes the wiring couplings from the kicked nets to A, B and CSA_OUT (see the note on preamplifier kickback into CSA_OUT).

The runs below use the new piaz_csa netlist and a copy of the extracted core with those couplings removed (`signoff sim` with `--schematic`). They are the best case for the layout, which must be checked by extraction once it is drawn.

| bench | tt | ss | ff | limit |
|---|---|---|---|---|
| late_hit, slow range | 31.0 e- | 35.3 e- | 25.1 e- | 50 e- |
| late_hit, fast range | 14.8 e- | 37.4 e- | 12.4 e- | 50 e- |
| range, ending in the fast range | 24.7 e- | 31.7 e- | 14.9 e- | 40 e- |
| range, ending in the slow range | 9.9 e- | 15.0 e- | 7.1 e- | 40 e- |
| decisions in the quiet window | 0 | 0 | 0 | none |
| krummenacher_stability (stability) | 68.8 deg | 72.8 deg | 65.4 deg | at least 60 deg |
| csa_stability (stability) | 78.7 deg | 79.7 deg | 80.5 deg | at least 60 deg |
| undershoot after 10 ke-, slow range (stability) | 4.0 mV | 3.3 mV | 4.8 mV | |
| startup (startup) | 56.7 us | 65.6 us | 50.0 us | at most 80 us |

The fast range at ss keeps about 37 e- of kick that does not come from the couplings in the table, so it has the smallest margin. The threshold, noise and power benches were not run with this change.
