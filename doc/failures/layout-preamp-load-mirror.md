# Mirrored preamplifier loads broke the fast range

## What failed
To shorten the ON and OP wiring, the PMOS loads were mirrored (OP side on the left, ON side on the right, with MTHIP moved to the left end of its row). DRC and LVS passed and the wiring on ON fell from 36.7 fF to 27.4 fF, but `signoff run signoff/piaz_disc.toml` on the extracted core failed the oscillator row: at tt the loop ran at 146 MHz with 45 STROBE edges in a 65 ns ToT, at ss fast.tot_ns grew to 116.5 ns, and at ff DISC never fell after its first rise.

## Cause
Not found. The extra STROBE edges at tt and the stuck decision at ff point at the preamplifier outputs or the latch inputs, whose couplings changed with the new order, but no probe run was made.

## Fix
The loads were put back in their first order (ON side on the left). The ON and OP wiring was shortened instead by exchanging the two Caz columns of the capacitor array, so that each preamplifier output leaves the array on the side of its own loads.
