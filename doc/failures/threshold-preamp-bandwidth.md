# Threshold higher than the static capacitor ratio

## What failed
With VTH at 0.145 V, the slow-range threshold measured in the discriminator testbench is 2660 e- at tt (2520 e- at ss, 2560 e- at ff) instead of 1500 e-. The pulse scale is 24.5 uV/e- at CSA_OUT (35 uV/e- times 0.7 of shaping at the strobe), with the latch-input peak aligned to a CLK40 edge.

## Cause
The static threshold is right: the Cth step moves input B by 24.4 mV, and the coupling from CSA_OUT to input A is 0.67, which gives 36 mV or about 1490 e- at CSA_OUT. But near threshold a slow-range pulse rises for 25 ns and falls in about 23 ns, while the preamplifier output, loaded by Caz and the latch input pair, settles with 15 to 20 ns. It also starts from about -390 mV of differential output, where the tail current limits the slew. The latch input therefore sees about 60% of the static signal.

## Fix
VTH is lowered to set the threshold. With the bench pulse of the discriminator alone, 0.080 V gave 1525 e- at tt. In the whole chain, with the real CSA pulse at its in-time phase, the threshold bench gives 1194, 1402 and 1610 e- at 0.10, 0.12 and 0.14 V at tt, so the pin is set to 0.13 V for 1500 e-. A faster preamplifier within the 1.5 uA tail would need a smaller load on its outputs, mainly a smaller latch input pair, which the offset target does not allow.
