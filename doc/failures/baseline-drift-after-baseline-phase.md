# Baseline drift after a baseline phase

## What failed
The late_hit and range benches read CSA_OUT just before AZ_IN opens and again just before their test charge, about 330 ns later, and refer the difference to the input through the CSA peak per electron. With the reworked CSA and the extracted piaz_disc (whole signoff run):

| bench | tt | ss | ff | limit |
|---|---|---|---|---|
| late_hit, drift, worse range | 143 e- | 131 e- | 110 e- | 50 e- |
| late_hit, decisions in the quiet window | fast range | fast range | fast range | none |
| range, drift, worst run | 105 e- | 140 e- | 76 e- | 40 e- |
| range, runs with a decision in the quiet window | 0 | 2 (slow to fast) | 0 | none |

With the first-cut CSA and the schematic core the same benches gave 36 e- (late hit) and 15 e- (range) at tt, with no false decision.

## Cause
Not found. The drift appears in the range bench too, where the last charge and the range change lie one orbit before the baseline phase, so it is not the tail of the late hit alone. The CSA's baseline differs by range and corner (0.35 to 0.49 V), and the output stage changed with the rework (low-Vt cascode, RANGE-switched units).

## Fix
None yet. The next step is a CSA_OUT waveform around AZ_IN opening in both ranges, with and without the extracted core.
