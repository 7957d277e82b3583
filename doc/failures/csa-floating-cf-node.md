# Operating point lost at the middle node of Cf

## What failed
With Cf built from two MIM units in series, ngspice reported a singular matrix at the node between them, its operating point failed and silently became a transient one. The result had IN at 0.28 V and CSA_OUT at the rail, and .noise and .ac started from that wrong point.

## Cause
The kit models the MIM capacitor as an ideal capacitor, so the node between the two units has no DC path at all.

## Fix
An off nfet_01v8 (W/L 0.42/0.5, gate, source and bulk at VSS) has its drain on the middle node. Its junction and channel leakage define the node at DC, near 0 V, and the operating point now converges to the right solution (IN 0.49 V, CSA_OUT 0.41 V at tt). The device adds about 0.3 fF to the node.

## Pair or one unit
Cf stays two units in series. One unit (about 9.3 fF) would remove CF_MID, but it halves the signal per electron and doubles the time constant of the discharge tail near the baseline, which is 2 Cf over the transconductance of one pair device.

| figure | two units in series | one unit |
|---|---|---|
| Krummenacher crossover, fast range, ff | 8.8 MHz (tail about 18 ns) | 4.5 MHz (tail about 35 ns) |
| Krummenacher margin, fast range, ff | 63 deg | 77 deg |
| fast ToT for 10 ke-, ss | 81.0 ns | 109.9 ns, VTH lowered to 0.065 V |
| CSA signal per electron at the strobe | 30 uV | about 15 uV |

The margins come from the stability testbench and the ToT from the fast testbench, both on copies of the schematic netlists with the current piaz_csa and the first-cut discriminator. With one unit VTH was halved to keep the threshold near its typical setting. The fast ToT then misses its limit of 90 ns by 20 ns. The dispersion testbench was not run with one unit. Every offset that appears as a voltage on CSA_OUT or later (latch, preamplifier, IKRUM mismatch through the pair) doubles in electrons, so the dispersion would approach twice today's 117.9 e- against a limit of 150 e-. This is an estimate, not a run. The threshold pin would also have to move in every testbench.

## Hold of CF_MID
The middle node was checked with 20 ke- at the ff process with a 1.62 V supply, 60 C and cap low, the corner with the largest swing and the most leakage (stability testbench with a 3 us transient, schematic netlists).

| figure | slow range | fast range |
|---|---|---|
| CF_MID before the hit | 0.0 V | 0.0 V |
| CF_MID during the hit | -9.8 to +251 mV | -10.7 to +240 mV |
| CF_MID 2.8 us after the hit | -1.05 mV | -0.01 mV |

The slow-range offset after 2.8 us is 0.44 of the 2.4 mV by which CSA_OUT was still below its baseline, which is the capacitive division of the two units, so no charge lost from the node is seen at this resolution. The drain junction of the off device stays 10 mV from forward bias at most. At this crossing the pulse is clipped by the CSA output stage (see the Krummenacher margin note), which does not involve CF_MID.
