# Threshold moved by a second layout of the latch rows

## What failed
A second layout of the core (the latch outputs, the decision flag and the first loop stage moved
into the latch rows, the strobe driver beside them, DEC without the STROBE_B term) cut the idle
power to 31.71 uW and gave STROBE a full-swing low phase, but the threshold bench moved far above
the first core. `signoff sim` of the threshold bench (extracted trial cores, VTH 0.055 V, CSA and
bias as the schematics of the tree at the time) gave:

| core | tt | ss | ff |
|---|---|---|---|
| first core, unchanged | 1484.4 e- | | |
| second layout, before the changes below | 1953.1 e- | | |
| with a gap under the LATN trunk | 1890.6 e- | 1765.6 e- | |
| with the latch nets kept off ON and OP | 1953.1 e- | | 2093.8 e- (2000 e- missed) |

## Cause
Not the circuit: the threshold bench on the schematic leaves gave 703.12 e- for both the first and
the second latch and oscillator. Setting the slow-range strobe pull-up back to W 1 in the extracted
netlist left 1953.12 e-. Deleting the 23 coupling capacitors between LATP or LATN and the latch and
oscillator nets from the extracted netlist brought it to 1609.38 e-. Most of the shift therefore
comes from those couplings: STROBE, XN, XP, DEC, SETN, DISCB and DLD1 now reach LATN more than LATP,
and they kick the floating latch inputs while the latch decides. The first core had its own
couplings (XN 1.05 fF and XP 0.69 fF on LATN), which happen to lower its threshold, so part of its
1484 e- comes from the same kind of asymmetry.

## Status
The second layout was withdrawn and the first core restored, because detect_2000e missed at ff.
A next layout must give LATP and LATN equal couplings to every net that moves during a decision,
or shield them (a VSS lane on each side in the channel above the latch pair and no switching
terminal under their trunks).
