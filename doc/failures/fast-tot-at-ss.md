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

## Preamplifier recovery on the drawn core
With the charge sent in time (the latch input peaking at the CLK40 edge) the fast testbench gave
89.04, 92.18 and 73.4 ns at tt, ss and ff on the first drawn core, and 98.47 ns at tt on the
shielded core with the pin at 0.105 V. Probes of the first arrival at tt (first drawn core) show
where the time goes:

| event | time |
|---|---|
| DISC rises, start strobe after the CLK40 edge at 400.25 ns | 408.35 ns |
| preamplifier input (A - B) falls through zero | 452.65 ns |
| preamplifier output (OP - ON) falls through zero | 491.25 ns |
| DISC falls | 497.35 ns |

The CSA is back below the threshold 45 ns after DISC rises, but the preamplifier output lags it
by 38.6 ns. A 10 ke- hit drives the pair fully to one side, the diode loads swing OP - ON to
590 mV, and the output returns at the rate of the tail current into the 80 to 100 fF of each
output node. The ToT of the slowest arrivals is therefore set by the preamplifier's slew, not
by the Krummenacher discharge.

Note also that the eight arrivals fall into two groups. When the CLK40 edge comes before the latch
input has crossed zero, the hit is caught one CLK40 period later and the ToT is 18 to 20 ns
shorter. The row is set by the arrivals that are caught at the first edge.

## Fix
piaz_bias adds six IPRE units in the fast range (M32 to M37 with their cascode M38, switched
by M39 on RANGE), so the preamplifier tail carries three times its slow-range current. Trial
copies of the bias cell with the extra units always on (fast testbench, worst of eight arrivals,
pin at 0.105 V unless noted) gave:

| core, IPRE in the fast range | tt | ss | ff | loop frequency at tt, ss, ff |
|---|---|---|---|---|
| first core, pin 0.055 V, as before | 89.04 ns | 92.18 ns | 73.4 ns | 252.1, 176.5, 272.9 MHz |
| first core, pin 0.055 V, twice | 86.37 ns | 81.28 ns | 83.96 ns | 274.3, 178.3, 300.8 MHz |
| first core, pin 0.055 V, three times | 81.0 ns | 74.28 ns | 74.57 ns | 277.8, 169.2, 327.1 MHz |
| shielded core, as before | 98.47 ns | | | 258.4 MHz at tt |
| shielded core, twice | 90.68 ns | 80.65 ns | 89.13 ns | 277.9, 172.8, 298.3 MHz |
| shielded core, eight thirds | 86.5 ns | 77.17 ns | 89.16 ns | 281.7, 166.2, 304.9 MHz |
| shielded core, three times | 84.82 ns | 78.29 ns | 84.49 ns | 282.1, 162.2, 305.7 MHz |

The faster preamplifier also gives the latch a larger input sooner, which raises the loop
frequency at ff and lowers the fast-range threshold there: the fast_threshold block bench at ff
(tpk 29 ns, shielded core) gave 2496 e- with twice the current and 2332 e- with three times.
Three times was taken with the shielded core. It leaves 2.2 MHz of margin on the loop frequency at
ss (162.2 MHz against at least 160 MHz), the smallest margin of the fast range, and it adds about
16 uW to the fast-range idle power.

## Result
The switched units first used an NMOS switch on RANGE, which barely conducts at ss with IPRE near
0.9 V (tot_fast 91.78 ns at ss). With a PMOS switch on RANGE_N the fast testbench gives 85.6, 73.15
and 90.38 ns at tt, ss and ff, and loop frequencies of 281.7, 164.2 and 305 MHz (`signoff sim
signoff/piaz.toml fast`, commit 2d629ea). The row misses at ff by 0.38 ns. In the worst arrival
one loop strobe near the end of the burst stays high from 480.0 to 492.8 ns, 12.7 ns against
about 5 ns for the others, because the latch input is close to zero at that strobe and the latch
regenerates slowly at ff (see "Fast-range threshold at ff"). The other seven arrivals give 60.8
to 82.7 ns.
