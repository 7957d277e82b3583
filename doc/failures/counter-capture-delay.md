# Counter capture delayed after the strobe's fall

## What failed
To keep a late decision from splitting the counter from DISC, piaz_tot first captured DISC on the
fall of STROBE delayed by a sky130_fd_sc_hd__dlygate4sd1_1 (about 0.34 ns at tt, 0.24 ns at ff and
0.76 ns at ss from the kit's tables). The OpenROAD flow of the logic then gave a setup slack of
-0.932 ns at its fast corner, on the path from DISC to the enable of the STROBE-domain clock gate.

## Cause
On the extracted core at ff a start-strobe decision ends 0.84 ns after the 8.2 ns start strobe
falls (fast bench at ff, run 5), so DISC can still move after the delayed capture. A longer delay
does not fit either, because near the end of a fast burst STROBE is low for only 0.6 to 1.4 ns and
sometimes dips to 0.3 V, and a slow delay cell swallows such a pulse. The delay cell also raised
the idle power by about 1.1 uW (33.91 against 32.77 uW at tt).

## Fix
piaz_tot captures each decision on the next rise of STROBE, after DISC has been held through the
whole low phase (doc/logic.md). The counter clock is then STROBE's high phase, which lasts at
least one decision, rather than its short low phase.
