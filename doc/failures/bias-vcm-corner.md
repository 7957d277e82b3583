# VCM falls at ff

## Design
piaz_bias makes VCM, the reset level of the preamplifier inputs (A, B) and of the latch side of
Caz (OUTP, OUTN), from the gate of a diode-connected NMOS, M31 (nfet_01v8, W 0.42 um, L 16 um),
fed by M30 from VBP (89 nA at tt). Denser diodes were tried as two devices in series with their
gates at VCM, M31 (L 16 um) over a second one of L 4 or 8 um, because W 0.42 um with L 20 um or more
in one device fails the model check at ss (see "Model check fails for W 0.42 um, L 20 um at ss").
None of them is in the schematic.

You can read the level and the supply current of the cell with `benches/blocks/bias_vcm.sp`,
listed in a configuration that includes `signoff/piaz.toml`, by
`signoff sim CONFIG bias_vcm --corner tt,ss,ff`.

| VCM diode | tt | ss | ff | piaz_bias supply current at tt |
|---|---|---|---|---|
| one device, L 16 um (before) | 0.710 V | 0.777 V | 0.666 V | 2946.3 nA |
| L 16 + 4 um (tried) | 0.738 V | 0.806 V | 0.694 V | 2946.3 nA |
| L 16 + 8 um (tried) | 0.761 V | 0.830 V | 0.716 V | 2946.3 nA |

The figures are from that bench (IREF 1 uA, IPRE and IOSC loaded by diodes) at the sign-off
corners. A denser diode costs no current, because M30 still sets it. The deck set its own 1.8 V
supply when these levels were taken, which held for the whole run, so the ss and ff columns are at
1.8 V instead of 1.62 and 1.98 V; it now takes the corner's supply. The fast and threshold figures
below come from the sign-off benches at the corner's supply.

## What failed
VCM follows the NMOS threshold, so it is lowest at ff. With the latch side of Caz reset to 0.666 V,
switch charge and the strobe's kick bring the lvt input pair of the latch to about 0.52 V of common
mode while it evaluates, and it decides too slowly inside the fast-range start strobe (see
"Fast-range threshold at ff"). The 3 ke- hit of the channel_fast_edge deck then gives no decision
at ff.

## Cause
A diode in moderate inversion at 89 nA follows its threshold, which at ff is lower by the process
and by 33 K of temperature. At ss the same diode is 67 mV higher than at tt.

## Attempts with a denser diode
A diode of L 16 + 4 um raises VCM by 28 mV at ff and 29 mV at ss. The level is limited from above by the
fast-range rows, not by the preamplifier. A faster latch shortens the loop period, so the loop
frequency at ff rises with VCM, and a lower fast-range threshold lengthens the ToT of the 10 ke-
hit, whose tot_fast at tt is already near 90 ns.

| run, extracted piaz_disc of commit 95c74aa | L 16 um (in the schematic) | L 16 + 4 um (tried) | L 16 + 8 um (tried) |
|---|---|---|---|
| fast-range threshold at ff, charge in time (fast_threshold, tpk 29 ns) | 3539 e- | 2777 e- | 2426 e- |
| function_fast_edge at ff (channel_fast_edge) | not run | fail, no decision for 3 ke- | pass, 2 decisions for 3 ke- |
| tot_fast at tt, ss, ff (fast) | 89.04, 92.18, 73.4 ns | 89.72, 90.56, 84.3 ns | 92.14, 89.38, 84.8 ns |
| osc_frequency at tt, ss, ff (fast) | 252.1, 176.5, 272.9 MHz | 261.3, 181.5, 290.5 MHz | 272.4, 184.7, 306.6 MHz |
| slow-range threshold at tt, ss, ff (threshold, VTH 0.055 V) | | 1484, 1484, 1516 e- | 1453, 1484, 1484 e- |
| enc at tt, ss, ff (noise) | | 134.0, 108.0, 141.0 e- | 134.8, 106.5, 140.0 e- |

On this core tot_fast misses the specification's 90 ns at ss with the diode of the schematic, and
every diode leaves it near 90 ns at tt and ss. L 16 + 8 um passes the channel_fast_edge deck at ff
but takes tot_fast at tt from 89.04 to 92.14 ns. L 16 + 4 um keeps tt under the limit but still
misses the deck at ff and tot_fast at ss, and it moves tot_fast at ff from 73.4 to 84.3 ns and the
loop at ff from 272.9 to 290.5 MHz, so it was not adopted either. The slow-range threshold and the
ENC do not move with either diode. The 3 ke- hit at ff needs its margin from the core (see
"Fast-range threshold at ff").

An earlier layout of the core, which was later withdrawn (start strobe 5.65 ns at ff), showed the
same limit. There the loop ran at 288 MHz at ff before the change, 309 MHz with L 16 + 4 um and
360 MHz with a VCM of 0.79 V at ff, against at most 320 MHz.

## Attempts that did not work
| attempt | result |
|---|---|
| PMOS diode over NMOS diode from VDD to VSS, no feed (W 1 um, L 20 um over three L 16 um) | 0.720 V at tt but 0.590 V at ss and 0.839 V at ff, and its current runs from 1.8 nA at ss to 98 nA at ff |
| NMOS diode of L 16 + 16 um, with four pfet_01v8 of W 1 um, L 20 um in series from VDD as a second diode that conducts only at high supply | 0.801 V at tt, 0.867 V at ss and 0.797 V at ff for 2.7 nA more at tt, but 360.3 MHz at ff in the fast bench (withdrawn layout) |
| NMOS diode of L 16 + 8 um | channel_fast_edge passes at ff, but tot_fast is 92.14 ns at tt |
| an ideal VCM source at ff (trial only, withdrawn layout) | the fast-range threshold is 3023, 3070, 3117 and 3211 e- for 0.72, 0.80, 0.90 and 1.00 V, so a higher VCM stops helping above about 0.72 V |
