# Loop frequency over the limit once the wire estimates left the core

## What failed
The leaf schematics of the core lost their wire-load capacitors, because extraction gives them and LVS refuses ideal elements. With the glue logic as sky130_fd_sc_hd cells, the fast bench then gave 407.4 MHz at ff and 230.4 MHz at ss against 160 to 320 MHz. It had given 309.6 and 187 MHz with the estimates. Putting 17 fF back on STROBE, 2 fF on DISC and 2 fF on BUSY outside the core (a copy of the fast bench deck at ff) still gave 407.1 MHz.

## Cause
The loop nodes are small (the DEC node, the two starved nodes and the latch regeneration nodes), so the 1 to 4 fF estimates on each of them were a large part of the loop delay.

## Fix
The gate loads of the starved pair (MLD1, MLD2) are W 1.4 L 1 instead of W 1 L 1. With the STROBE, DISC and BUSY estimates placed outside the core, in copies of the fast bench deck:

| MLD width | ss | ff |
|---|---|---|
| 1 um | | 407.1 MHz |
| 2 um | | 221.7 MHz |
| 1.4 um | 178.5 MHz | 311.7 MHz |

## Open
The margin is 12% at ss and 3% at ff. Layout will add wiring capacitance, which helps at ff and costs at ss, so the extracted figure at ss must be checked. The spread from ss to ff (1.75 in frequency) leaves little room inside the 2:1 window. More of the period in the starved stages, or a starving current that tracks the corners less, would narrow it.
