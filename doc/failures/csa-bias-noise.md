# Bias noise through the 9x mirror

## What failed
The first noise run gave 7.4 mV rms at CSA_OUT at tt, about 200 e- against a budget of 140 e-.

## Cause
The 4.5 uA source of the folded cascode mirrors a 0.5 uA master by 9, so the noise of the master and of the two NMOS units that feed it reaches the folding node with a power gain of 81. Together they were about 60% of the output noise.

## Fix
The source's gate is filtered inside piaz_csa by a pfet_01v8_lvt resistor (W/L 0.42/20, bulk on the bias side, a few MOhm) and a 200 fF MOS capacitor, a corner near 100 kHz. The output noise fell to 4.1 mV rms (134 e- with 30.4 uV/e- at the peak) and the input device became the largest contributor. With the later low-Vt input device it is 3.7 mV rms (121 e-) at tt, 119 e- at ss and 128 e- at ff, integrated from 10 kHz to 1 GHz at CSA_OUT.
