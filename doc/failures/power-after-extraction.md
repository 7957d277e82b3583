# Idle power over its limit with the drawn core

## What failed
The power bench gave 38.48 uW at tt with the extracted piaz_disc in the channel, against at most 32 uW (whole signoff run, slow range, 40 MHz strobe, no hits). The fast range, printed beside it, drew 100.6 uW.

## Cause
Before drawing, the per-block breakdown (benches/blocks/power_breakdown.sp, schematic netlists, tt) gave 31.69 uW, and clocking piaz_tot's STROBE domain through one kit clock gate brought it to 29.45 uW. The CSA rework added 0.16 uW in the slow range. The drawn core adds 426 fF of extracted wiring, and at 1.8 V and 40 MHz every 10 fF that switches once a cycle costs 1.3 uW, so about 70 fF of switched wiring (STROBE across the 103 um core, the latch's internal nodes, the glue-logic row) accounts for the rest. The breakdown was not rerun on the extracted core, so the split among those nets is an estimate.

## Fix
Not mended. A compact core (the plan's 30 x 30 um, with the MIM array over the devices) shortens the switched nets; the row stays on the pending list until a drawn core meets it.
