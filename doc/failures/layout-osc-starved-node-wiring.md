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
