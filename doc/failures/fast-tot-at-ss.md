# Fast-range ToT over the limit at ss

## What failed
The fast bench gives a ToT of 80.8 ns at tt, 90.6 ns at ss and 77.4 ns at ff for 10 ke-, the worst
of five charge arrivals over one loop period, against at most 90 ns. The plan expected about 60 ns.

## Cause
The plan counted 8500 e- discharged at IKRUM/2 = 30 nA, which is 45 ns. The Krummenacher discharge
slows near the baseline, where its pair is no longer fully steered, so the CSA pulse of 10 ke- is
about 76 ns wide at 20 mV. The preamplifier settles with 15 to 20 ns and stretches the end of the
pulse further at the latch input, and at ss the loop period of 5.3 ns adds up to one period of
quantisation at the end.

## Open
A faster preamplifier needs less load on its outputs (a smaller latch input pair, which the offset
target forbids) or more tail current (the supply power is 31.7 uW against 32 uW). A larger IKRUM in
the fast range is outside the architecture. The row stays on the pending list with its figure.
