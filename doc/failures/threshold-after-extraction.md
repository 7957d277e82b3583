# Threshold moved by the extracted core

## What failed
With the extracted piaz_disc in the channel, the threshold bench found 2531 e- at tt with the pin at 0.13 V, against 1484 e- on the schematic, so 2000 e- was no longer detected at tt and ss. At ff the 1000 e- row also read a hit, because the window opened 5 ns after strobing started, before the first decision of the slower extracted latch had replaced DISC's power-up state.

## Cause
Extraction adds about 14 to 15 fF to each preamplifier input (A, B), 26 to 27 fF to its outputs (ON, OP) and 14 to 16 fF to the latch inputs. The input wiring divides both the signal through CAC and the threshold step through Cth, and the output wiring slows the preamplifier, so less of the slow-range pulse reaches the latch at the strobe than of the settled threshold step. The threshold is no longer proportional to VTH: 2531 e- at 0.13 V and 1797 e- at 0.077 V put about 730 e- at 0 V by straight-line extrapolation, which was not simulated.

## Fix
The pin is set again for 1500 e- at tt on the extracted core: 0.055 V gives 1484, 1453 and 1578 e- at tt, ss and ff (threshold bench, extracted piaz_disc). The threshold and dispersion benches judge DISC from 15 ns after strobing starts. A shorter route for A, B, ON and OP would restore the signal and the linearity in VTH, and is left for the next layout pass.

## Later finding
Part of the offset at 0 V is not the division by the input wiring but the unequal coupling of
switching latch and oscillator nets onto LATP and LATN in this core. A shielded layout whose latch
inputs see every switching net within 0.03 fF of each other gave 859 e- at tt with the pin at
0.055 V and needed 0.105 V for 1516 e- (note "Threshold moved by a second layout of the latch
rows"). The 0.055 V setting therefore holds only for the core drawn now, and must be set again
whenever the latch rows are redrawn.
