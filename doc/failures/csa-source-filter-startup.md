# Start-up slowed by the fast source units

## What failed
With 55 fast-range source units (M40) instead of 22, the startup testbench took 89.6 us at ss against at most 80 us (58.1 us before). It runs in the slow range, where M40 carries no current.

## Cause
Every source unit, M2 and M40, has its gate on VBP_F, the node that the MOS resistor M28 and the MOS capacitor M29 filter. In the slow range M41 is off and the drains of M40 sit at VDD, so their channels stay inverted and each unit loads VBP_F with its whole gate capacitance. The 33 extra units (66 um2 of gate) nearly doubled the capacitance of the filter, and its time constant at ss grew with it. CSA_OUT follows VBP_F until the filter has settled.

## Fix
M28 is 11 um long instead of 20 um, which restores the time constant of the filter with the larger capacitance. The filter still sits well below the shaping frequencies, and its noise density there falls as the capacitance grows. Startup testbench at ss, on a copy of the run with the schematic netlists:

| netlist | settle time at ss |
|---|---|
| 22 fast units, M28 L 20 um | 59.5 us |
| 55 fast units, M28 L 20 um | 89.6 us |
| 55 fast units, M28 L 11 um | 53.9 us |

On the final netlists the startup testbench gives 34.3 us at tt, 52.7 us at ss and 30.8 us at ff. The noise testbench gives an ENC of 135.9, 113.1 and 143.9 e- (136.3, 113.2 and 144.5 e- before).
