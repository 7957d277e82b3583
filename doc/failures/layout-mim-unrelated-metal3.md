# MIM array too dense for Magic's capm rule

## What failed
The first capacitor array placed the 2 x 2 um units at 4.6 um by 2.84 um. Magic's full DRC on build/layout/piaz_disc.gds reported 716 capm.11 errors (capm closer than 1.34 um to metal 3 of another net), between neighbouring units on different bottom plates and between the active units and the dummy ring.

## Cause
The 2.84 um row pitch leaves 0.64 um from one unit's capm to the next unit's metal 3 plate. The spacing is legal only where the two plates are one shape on one net.

## Fix
Columns are 5.0 um apart and rows 3.54 um apart wherever the bottom net changes (dummy ring to active block, CAC to the Cth dummy, Cth to the CAC dummy). Rows on one bottom net stay at 2.84 um with their metal 3 plates joined. The exits stop 2.55 um above the top dummy row for the same reason. Magic then reported no error.
