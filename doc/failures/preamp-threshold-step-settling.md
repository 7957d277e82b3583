# Threshold step still settling when strobing starts

## What failed
In the slow-range waveforms at tt, the latch input was at -0.29 V at the first strobe against about -0.39 V settled, so the first strobes after the baseline phase saw a threshold that was still moving. The sequencer released strobing two CLK40 cycles after the Cth step.

## Cause
The Cth step moves input B by about 18 mV, and the preamplifier output follows with a time constant of about 20 ns into Caz, its own loads and the latch input pair. Two cycles (50 ns) is less than three time constants.

## Fix
The settling is measured and the wait is set from it. The disc_settle bench holds CSA_OUT at its baseline, runs the baseline phase, steps TH_EN with VTH at 0.13 V and keeps strobing off, so nothing kicks the latch input. It reports the time from the TH_EN edge until LATP - LATN stays within 2% of its final value.

| netlist | range | tt | ss |
|---|---|---|---|
| first cut | slow | 87 ns (4 cycles) | |
| diode loads at ratio 0.5 | slow | 84 ns (4 cycles) | 77 ns (4 cycles) |
| diode loads at ratio 0.5 | fast | 53 ns (3 cycles) | 49 ns (2 cycles) |

The sequencer must therefore wait at least 4 CLK40 cycles (100 ns) between the threshold step and the release of strobing, counted from the TH_EN edge. The slow range sets that figure.
