# Latch kickback into the floating latch input

## What was seen
In the slow range at tt, LATP - LATN jumps by 0.12 to 0.15 V towards zero each time STROBE rises while the latch input sits far from balance (about -0.39 V just after the threshold step). It returns while STROBE is low and is still moving slightly at the next strobe. The concern was a decision-dependent residue that shifts the threshold after an above decision against after a below one.

## Measurement
The disc_hysteresis bench ramps CSA_OUT slowly up through the threshold and back down (6 uV/ns, 0.15 mV or about 6 e- a strobe), so each decision near the threshold follows one of the same sign. The hysteresis is the difference of the two crossing levels, referred to the input through 24.5 uV/e-, the signal per electron at CSA_OUT at the strobe.

| netlist | tt | ss |
|---|---|---|
| first cut (cross-coupled loads at 0.82, wire estimates) | 14 e- | 2 e- |
| diode loads at ratio 0.5, no wire estimates | 13 e- | 8 e- |

Near the threshold the kick is only 1 to 8 mV at the latch input, with about 1 mV left at the next strobe, because both input devices are then in the same state. The large kick is a gate-charge change of the unbalanced input pair when the tail turns on, so it appears only far from the threshold and always points towards zero. It therefore does not set a hysteresis, and no neutralising capacitors were added. The figures are at the resolution of the ramp (about 6 e-), well under the 150 e- that would call for a fix at the source.

The ramp measures the quasi-static case. A hit that arrives within a few strobes of a large previous one was not simulated.
