# Preamplifier kickback into CSA_OUT through the core wiring

## What failed
After a baseline phase the level of CSA_OUT between strobes moves by 1.6 to 2.0 mV in the slow range (see the note on baseline drift after a baseline phase). That shift is a real change of the threshold. It is much smaller on the schematic core than on the extracted core. On the same CSA netlist at tt, the late_hit and range benches give:

| core netlist | late_hit, slow | late_hit, fast | range, ending slow | range, ending fast |
|---|---|---|---|---|
| schematic core | 50.1 e- | 3.5 e- | 7.4 e- | 3.9 e- |
| extracted core | 101.4 e- | 28.7 e- | 52.6 e- | 43.9 e- |

## Cause
Each strobe moves the latch inputs LATP and LATN in common mode, and Caz passes the move on to the preamplifier outputs OP and ON. The MOS Cgd of MINA and MINB alone carries little of it to the inputs, as the schematic core shows. The drawn core adds wiring capacitance from the kicked nets to the inputs and to CSA_OUT:

| coupling in the extracted core | capacitance |
|---|---|
| A to ON | 3.54 fF |
| LATP to B | 1.19 fF |
| LATN to B | 0.69 fF |
| CSA_OUT to ON | 0.64 fF |
| B to OP, B to ON, A to OP, LATN to A, LATP to A | 0.27, 0.15, 0.11, 0.11, 0.04 fF |

A and CSA_OUT are tied together by CAC, and the CSA cannot hold its output at the strobe frequency, so the charge that these couplings inject moves CSA_OUT, and the Krummenacher loop then holds the average of CSA_OUT with the kicks included.

The following runs (`signoff sim` of late_hit and range with `--schematic`, on copies of the extracted netlist with couplings removed and the HEAD CSA, tt) show the share of each coupling:

| copy of the extracted core | late_hit, slow | late_hit, fast | range, ending slow | range, ending fast |
|---|---|---|---|---|
| as extracted | 101.4 e- | 28.7 e- | 52.6 e- | 43.9 e- |
| A to ON removed | 75.1 e- | 19.5 e- | 29.7 e- | 22.9 e- |
| every coupling of the table removed | 54.8 e- | 14.8 e- | 9.7 e- | 24.7 e- |

With every coupling of the table removed, the slow-range late_hit figure is almost all the COMP recovery of the CSA, and the range figure ending in the slow range is close to the schematic core.

## Fix
The couplings must be removed in the layout of piaz_disc, and no device is needed for it. Route A and B away from ON, OP, LATP and LATN, or shield them with VSS on the layers beside and above, and keep CSA_OUT away from ON. The removed couplings add up to about 6.7 fF. They should be brought under 0.5 fF in total and then checked by extraction, because the runs above remove them completely and so give the best case.

A cascode on the drains of MINA and MINB was considered and not simulated. It would cut only the Cgd path, which the schematic core shows to be small, and it would not remove the wiring from A to ON unless the layout also moves A away from ON. It would also need a new bias line of about 0.9 V that holds at ss. The bias net VCN of piaz_bias is a candidate and adds no current, but its headroom over the tail of the pair was not checked.

## Shielded layout
A shielded version of the second core (see the note "Threshold moved by a second layout of the
latch rows") takes the couplings of the table from 6.7 fF to 0.47 fF:

| coupling | before | shielded |
|---|---|---|
| A to ON | 3.54 fF | 0.20 fF |
| LATP to B, LATN to B | 1.19, 0.69 fF | 0.003, 0 fF |
| CSA_OUT to ON | 0.64 fF | 0 fF |
| B to OP | 0.27 fF | 0.19 fF |
| B to ON, A to OP | 0.15, 0.11 fF | 0.03, 0.04 fF |
| LATN to A, LATP to A | 0.11, 0.04 fF | 0.004, 0 fF |

The following changes were made:

- The capacitor columns are 0.9 um further apart, with a VSS lane on metal 4 and a metal 3 strip
  between neighbouring active columns.
- The input switches sit under the trunks of their nodes.
- A and B have VSS lanes on both sides and cross the drain channel of the input pair on metal 4
  over a VSS plate.
- VSS lanes run beside the A and B tracks and between the drain tracks and the input pair.

What is left of A to ON and B to OP is mostly each input device's own gate-to-drain wiring.
On that core at tt, late_hit gives 29.3 e- in the slow range (limit 50 e-) and range gives a
drift of 13.7 e- (limit 40 e-). The threshold pin had to be set again for this core (see that note).

## Status
The shielded core is now the core in the tree, with the pin at 0.105 V. On it the late_hit bench
gives 27.7, 31.9 and 21.6 e- and the range bench 12.1, 20.4 and 5.5 e- at tt, ss and ff (`signoff
sim signoff/piaz.toml late_hit range`, commit 2d629ea), so both rows are met.
