# Start pulse lost with the delay chain split across the core

## What failed
With the P devices of the one-shot delay chain (MDL0P to MDL2P) moved two rows away from their N devices, the layout passed DRC and LVS but the fast bench at tt on the extracted core (signoff sim, fast, tt) measured nothing: STROBE never rose. CLKD_N stayed low after the first CLK40 period, so no start pulse was made.

## Cause
The chain's L 2.5 um, W 0.42 um inverters drive DLY1, DLY2 and CLKD_N through about 5 fF of wiring each on the long trunks, and the rising edges took longer than the 12.5 ns CLK40 half period.

## Fix
The chain's P and N devices sit in adjacent rows again (the end of logic_p and the row above it), and the bench measured a loop again.
