# Fast-range count wrong in the run behind make

## What failed
On a clean clone, `make` took 259 s on two cores and printed "decisions 20, COUNT 22: FAIL" for the
fast range at typical, while the slow range passed.

## Cause
benches/demo.sp ran both ranges at a 0.25 ns step with the logic as kit transistor netlists. Near
the end of a large fast-range hit the STROBE low phase is under 1 ns, and the fast-range channel
decks had already been moved to 0.1 ns for that reason (the note on short fast-range strobes).
A copy at 0.1 ns gave 21 decisions and COUNT 21.

## Fix
The deck runs at 0.1 ns, and its logic runs in Icarus through d_cosim
(spice/piaz_pixel_icarus.spice), so both ranges at 0.1 ns finish in about 30 s each. `make` on this
tree printed COUNT 11 (slow) and 21 (fast), both passing, in 26 s of wall time on 8 cores.
