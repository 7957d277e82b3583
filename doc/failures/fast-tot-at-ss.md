# Fast-range ToT over the limit at ss

## What failed
The fast testbench gave a ToT of 80.8 ns at tt, 90.6 ns at ss and 77.4 ns at ff for 10 ke-, the worst
of five charge arrivals over one loop period, against at most 90 ns. The plan expected about 60 ns.

## Cause
The plan counted 8500 e- discharged at IKRUM/2 = 30 nA, which is 45 ns. The Krummenacher discharge
slows near the baseline, where its pair is no longer fully steered, so the CSA pulse of 10 ke- was
about 76 ns wide at 20 mV. The preamplifier settles with 15 to 20 ns and stretches the end of the
pulse further at the latch input, and at ss the loop period of 5.3 ns adds up to one period of
quantisation at the end. In the fast range the CSA also undershot its baseline by about 45 mV after
the pulse, because its Krummenacher loop had 35 to 43 deg of phase margin.

## Fix on the CSA side
The fast-range changes of piaz_csa for the Krummenacher margin (extra input and output current
switched by RANGE, an lvt cascode that keeps the source units saturated, a shorter pair) make the
amplifier follow the discharge closely and remove most of the undershoot. In the leakage block
testbench at tt the fast-range pulse of 1500 e- now peaks after 11 ns instead of 24 ns and is
23 ns wide at 20 mV instead of 36 ns.

The fast testbench with this CSA alone, the first-cut preamplifier, latch and oscillator and the
corner's supply gives:

| corner | ToT for 10 ke- | count |
|---|---|---|
| tt | 75.7 ns | 18 to 19 |
| ss | 81.0 ns | 13 to 14 |
| ff | 72.4 ns | 19 to 20 |

## Open
The doubled preamplifier tail in the fast range is a separate change, and the row is judged again
with both.
