# Output latch set directly by XN and XP

## What failed
To stop the set inverter on the low side from toggling on every idle strobe, the output latch was
tried as a NAND pair set directly by XN and XP (DISC = NAND(XN, DISCB), DISCB = NAND(XP, DISC)).
The latch bench (benches/blocks/disc_latch.sp, copy pointing at the trial netlist, tt) then decided
XN low on every strobe, whatever the sign of the 1 mV input, so DISC never fell
(disc_fall_ns not found, energy 65.7 fJ).

## Cause
The NAND pair loads XN and XP unequally, and which side is loaded depends on the held state. With
DISC high, the gate on XP drives the only output that can still move, so on the common droop of XN
and XP that output starts to rise and couples back into XP through the gate-drain capacitance. The
side that lost the last decision is pushed up, and the latch repeats its previous decision. At
1 mV this hysteresis wins every time.

## Fix
The minimum set inverters and the NOR pair stay, because they load XN and XP equally in both
states. The idle toggling of SETN is paid for: about 8 fF of wiring in the drawn core.
