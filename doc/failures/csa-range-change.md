# Baseline excursion on a RANGE change

## What failed
With the IKRUM range switch in piaz_bias (the reference current switched between two NMOS stacks), a RANGE change moved CSA_OUT by 350 mV towards fast and 190 mV towards slow. Separately, the start-up took up to 60 us at tt, because the IKRUM reference node followed VDD up through its filter capacitor to VDD and the tail stayed off for about 30 us.

## Cause
The compensation mirror in piaz_csa switches at once, while the tail current followed the IKRUM reference node, which has several hundred fF of gate capacitance. For a few microseconds the loop was unbalanced by up to 45 nA. Switching the units in their sources then kicked the gate nodes through the gate capacitance of the units that turned on.

## Fix
The tail is made of four IKRUM units in piaz_csa, three of them switched at the drain by RANGE, and the compensation diode and mirror units are switched at the drain in the same way. The bias holds VBK for one unit (15 nA) with a four-unit diode fed by 62 nA and no filter capacitor, so RANGE is no longer used inside piaz_bias. After a change the baseline is within 22 mV after 1 us and within 5 mV after 5 us, with 0 or 5 nA of leakage, and the start-up takes 34 us at tt. The switch charge still gives a short spike of 0.1 to 0.4 V on CSA_OUT at the change.

## With the fast-range source and load units
The 22 source units and 20 load units that RANGE adds to the fast range hold their drain nodes at VDD and VSS while they are off, so their charge reaches FOLD and LOAD when they switch in. The range block testbench at tt (schematic netlists) gives:

| figure | 0 nA | 5 nA |
|---|---|---|
| spike on CSA_OUT, slow to fast | 1.09 V | 1.05 V |
| spike on CSA_OUT, fast to slow | 41 mV | 110 mV |
| error 1 us after slow to fast | 6.1 mV | 5.0 mV |
| error 5 us after slow to fast | -0.1 mV | -0.1 mV |
| error 1 us after fast to slow | 19.7 mV | 76.8 mV |
| error 5 us after fast to slow | -1.9 mV | -1.8 mV |

The spike towards the fast range is larger than before (0.1 to 0.2 V), and the settling after 5 us is as good or better. A RANGE change is made outside data taking, one orbit before the next baseline phase, so neither spike reaches a stored baseline.
