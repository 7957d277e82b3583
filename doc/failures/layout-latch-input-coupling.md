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
A next layout had to give LATP and LATN equal couplings to every net that moves during a decision,
or shield them (a VSS lane on each side in the channel above the latch pair and no switching
terminal under their trunks). The shielded version below does both and is now the core in the tree.

## Shielded version of the second layout
The second layout was redrawn with VSS shields around the floating inputs. It was first kept out of the
tree, for the reason given at the end of this section, and is now the core in the tree.

- LATN leaves its trunk on the lowest lane of the channel under the latch, between the VSS lane
  and a VSS shield lane, and rises over MDUML0 between two VSS risers. LATP rises from the array
  between MDUML1 and MXNN. No gate stub of the latch logic crosses either track.
- In the channel above the latch, LATP and LATN take lanes 1 and 3 with VSS on lanes 0, 2 and 4.
- Each input trunk has a VSS lane on metal 3 on both sides from the array up to its last track.
- The DISCB trunk moved to the right of the row so that its track no longer crosses LATP. The XP
  and DISC tracks now cross both LATP and LATN once, which keeps them equal.

On the extracted layout, the couplings of LATP and LATN to every net that moves in a decision are
within 0.03 fF of each other, except the input quad's own drains (LATP to DRP 0.189 fF against
LATN to DRN 0.154 fF, and LATP to DRN 0.047 fF against LATN to DRP 0.073 fF). The layout passed
the sign-off of the core (DRC in KLayout and Magic, LVS, extraction, the fast bench, the crossed
latch pair fault).

The threshold bench on the shielded core gave:

| pin VTH | tt | ss | ff |
|---|---|---|---|
| 0.055 V | 859.4 e- | 890.6 e- | 734.4 e- |
| 0.105 V | 1515.6 e- | 1671.9 e- | 1296.9 e- |

With the pin at 0.055 V, 1000 e- is detected at every corner. The shielded core comes back close
to the schematic leaves (703 e-), so the 0.055 V setting of the note "Threshold moved by the
extracted core" depended on the coupling asymmetry of the first core. With this core the pin must
be set again, and 0.105 V meets both rows at all three corners. The threshold is also very
sensitive to what remains: an earlier cut of the same layout, whose XP and DISC couplings to LATP
and LATN differed from this one by only 0.02 to 0.06 fF, gave 578 e- at tt with the pin at 0.055 V.

The fast range moves the same way. With the shielded core, the fast bench gave tot_fast 112.3,
109.4 and 110.5 ns at tt, ss and ff (limit 90 ns) with the pin at 0.055 V, against 65.7 ns at tt
for the second layout without shields on the same blocks. With the pin at 0.105 V it gave 94.4 ns
at tt. This points to a lower fast-range threshold as well, which was not measured.
The oscillator stays in range (258.3, 171.2 and 269.2 MHz at tt, ss and ff in the core's
own sign-off). The idle power also rose, to 33.18 uW at tt against 32.60 uW for the second layout
without shields on the same blocks. The extra wiring on XP (0.8 fF) and XN (1.0 fF) accounts for
about 0.2 uW of the difference, and the rest was not traced. Before the shielded core can replace
the first one, the pin setting and the fast-range threshold must be set again, and the idle power
must come down.

The shielded core replaced the first one, with the pin at 0.105 V and the fast-range
preamplifier current tripled in piaz_bias, which brings the fast range back (note "Fast-range ToT
over the limit at ss"). With both changes the threshold bench gives 1515.6, 1640.6 and 1296.9 e-
at tt, ss and ff (`signoff sim signoff/piaz.toml threshold` on commit 2d629ea, extracted shielded core, the other
blocks as schematics).
