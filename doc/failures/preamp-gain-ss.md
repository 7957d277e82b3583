# Preamplifier gain low at the slow corner

## What failed
The first preamplifier (regular-Vt input pair W/L 1/0.5, tail W/L 1/4, cross-coupled to diode width ratio 0.75) reached a gain of 9.9 at tt but only 5.9 at ss, 1.62 V and -30 C, against the minimum of 9.

## Cause
At ss the input pair needs about 0.65 V of gate-source voltage at 0.75 uA, so with the inputs at VCM the tail node sat near 70 mV. The long, narrow tail device was in triode, the tail current fell and the pair lost transconductance.

## Fix
The input pair is nfet_01v8_lvt, and the tail mirror is W/L 2/2, so the tail stays in saturation. The cross-coupled load is 0.46 um against 0.56 um of diode load (ratio 0.82), which gives a gain of 11 at ss, 16 at tt and 17 at ff with no hysteresis in a slow up and down ramp.

## Later
The 0.82 ratio made the gain follow mismatch and slowed the output, so the loads were changed to a ratio of 0.5 with long-channel units. The gain is now about 10 at tt and ss (see the note on the preamplifier's cross-coupled ratio).
