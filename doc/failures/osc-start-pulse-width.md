# Fast loop lost after a slow first decision

## What failed
In the fast bench at tt, with 10 ke- arriving so that the signal crosses the threshold near a CLK40
edge, the first strobe gave an above decision but no loop strobe followed. The loop started again
only at the next CLK40 edge, 25 ns later, so DISC stayed high across a gap with no strobes and the
ToT grew by up to 25 ns. In the channel bench the 4 ke- hit of the fast range counted a single
decision and the 3 ke- hit none.

## Cause
The busy flag holds only while DISC is high once the start pulse has ended. The start one-shot was
about 1 ns wide, and a first decision at small overdrive took 1.4 ns, so busy fell before DISC rose
and the loop stopped. A small hit near threshold gives exactly such slow first decisions.

## Fix
The delay chain of the one-shot has L = 2.5 um instead of 1 um, which makes the start pulse about
2.5 ns, longer than a slow first decision. The loop then runs from the first edge: 20 to 21
decisions for 10 ke- at tt in the fast bench, and the 3 ke- hit of the channel bench is counted and
flagged at tt, ss and ff. The watchdog in piaz_tot still clears busy if a decision is lost for
another reason.
