# Loop frequency far below its row on the first extracted core

## What failed
On the first drawn core, `signoff run signoff/piaz_disc.toml` gave fast.osc_mhz of 75.3 MHz at tt, 50.5 MHz at ss and 91.1 MHz at ff on the extracted netlist, against 160 to 320 MHz. fast.tot_ns was 101.2 ns at tt.

## Cause
The two starved nodes of the loop (DLD1 and DEC_D) carried 23.8 fF and 19.8 fF of wiring, against about 12 fF of intended gate load each. Their trunks had been pushed to the core edge, and the devices on each node sat in three rows far apart. A copy of the tt deck with only the wiring on DLD1 and DEC_D removed ran at 248 MHz instead of 139 MHz (first arrival only), and with every loop node cleared at 299 MHz.

## Fix
The starved pair, its gate loads and the strobe driver pull-downs share one row (logic_n) under their PMOS devices (logic_p), which brought the wiring to about 9.7 fF on DLD1 and 8.4 fF on DEC_D. The remaining wiring is taken into the design. MLD1 and MLD2 are cut from W 1.4 L 1 to W 0.42 L 0.5, and the starving sources MSA_NS and MSB_NS are widened from W 4.2 to W 10 (L 2).

An intermediate step (MLD W 0.42 L 1, starving sources W 8) passed the row at 162.3 MHz at ss, but fast.tot_ns was 94 to 96 ns at every corner. Exchanging the two Caz columns of the capacitor array, so that each preamplifier output leaves the array beside its own loads, cut the wiring on ON from 36.7 fF to 26 fF and brought fast.tot_ns to 85 ns, but it also lowered the loop to 154 MHz at ss. The final sizes restore the margin.

The final figures come from the whole `signoff run signoff/piaz_disc.toml` on the finished core, substrate ring included (fast bench, extracted piaz_disc, worst of the eight arrival times).

| corner | fast.osc_mhz | fast.tot_ns |
|---|---|---|
| tt | 252.8 | 81.96 |
| ss | 175.1 | 82.26 |
| ff | 273.8 | 85.75 |

## Trial second layout
The row that held the starved pair is 10.4 um tall because of the single-finger W 10 sources, and
every latch and strobe net crosses it. In a trial second layout (withdrawn, see the note "Threshold moved by a second layout of the latch rows") the sources sat in a row of their own
at the top of the core (MSA_NS W 12, MSB_NS W 6), the first loop stage (MSA_N0, MSA_N1, MSA_P0) sat
in the latch rows beside the decision flag, and the driver and the delay stages shared the two rows
above the latch. DLD1 carried about 14 fF and DEC_D about 6 fF of wiring, SA_S about 21 fF and SB_S
about 12 fF. Trial extractions on the way showed how sensitive the loop is to these nets: with DLD1
and DEC_D at 6 and 5 fF the loop ran at 335 MHz at ff, and with DLD1 at 13 fF and MSA_NS W 10 it ran
at 155.8 MHz at ss (fast bench, extracted trial cores).
