# PMOS mirror ratio off with fingered devices

## What failed
The 4.5 uA source of the folded cascode, drawn as W 9 um with nf 3 against a 1 um master, gave 2.2 uA, and with nf 9 still only 3.5 uA.

## Cause
At W/L 1/2 the kit's pfet_01v8 has a lower threshold than at W 3 um per finger, and the multi-finger device is modelled with a different effective width. A ratio by total width therefore does not hold between a single narrow master and a fingered output.

## Fix
Every mirror output is made of the master's own unit (W/L 1/2 for PMOS, W/L 1/4 for NMOS), repeated with mult or as separate instances. The source now gives 4.45 uA and the output branch 0.48 uA at tt.
